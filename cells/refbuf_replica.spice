* ==============================================================================
* refbuf_replica.spice    quarter-scale replica of the output loops
* ==============================================================================
* The outer loop regulates these pins, never VREFP and VREFN themselves. A
* loop that regulated the loaded pins would hold their average, kicks
* included, and so lift the span at every decision by the mean droop (about
* 2 mV at 5 MS/s). Every device is a quarter of its twin in refbuf_out, the
* string is four times longer, and the pins carry no array, so each pin sits at its target plus the same offset as
* its twin.

.subckt refbuf_replica VDD VSS TP TN RP RN RMID IBP PBO

* ------------------------------------------------------------------------------
* RP loop
* ------------------------------------------------------------------------------
xtp     tailp IBP   VSS   VSS  sg13_hv_nmos  w=10u    l=2u     ng=2
xpa     dp    RP    tailp VSS  sg13_hv_nmos  w=30u    l=0.45u  ng=3
xpb     gp    TP    tailp VSS  sg13_hv_nmos  w=30u    l=0.45u  ng=3
xmdp    dp    dp    VDD   VDD  sg13_hv_pmos  w=1u     l=0.4u   ng=1
xmmp    gp    dp    VDD   VDD  sg13_hv_pmos  w=1u     l=0.4u   ng=1
xr1p    gp    dp    VDD   rppd  w=0.5u  l=125u  b=0
xop     RP    gp    VDD   VDD  sg13_hv_pmos  w=1.75u  l=0.4u   ng=1

* ------------------------------------------------------------------------------
* RN loop
* ------------------------------------------------------------------------------
xtn     tailn PBO   VDD   VDD  sg13_hv_pmos  w=20u    l=2u     ng=2
xna     dn    RN    tailn VDD  sg13_hv_pmos  w=60u    l=0.4u   ng=6
xnb     gn    TN    tailn VDD  sg13_hv_pmos  w=60u    l=0.4u   ng=6
xmdn    dn    dn    VSS   VSS  sg13_hv_nmos  w=0.5u   l=0.45u  ng=1
xmmn    gn    dn    VSS   VSS  sg13_hv_nmos  w=0.5u   l=0.45u  ng=1
xr1n    gn    dn    VSS   rppd  w=0.5u  l=100u  b=0
xon     RN    gn    VSS   VSS  sg13_hv_nmos  w=0.75u  l=0.45u  ng=1

* ------------------------------------------------------------------------------
* Replica string, four of the main string's bars in series on each half,
* so that the quarter current holds over the span and the corners
* ------------------------------------------------------------------------------
xrsp1   RP    rsp1  VSS   rppd  w=2u  l=21.5u  b=0
xrsp2   rsp1  rsp2  VSS   rppd  w=2u  l=21.5u  b=0
xrsp3   rsp2  rsp3  VSS   rppd  w=2u  l=21.5u  b=0
xrsp4   rsp3  RMID  VSS   rppd  w=2u  l=21.5u  b=0
xrsn1   RMID  rsn1  VSS   rppd  w=2u  l=21.5u  b=0
xrsn2   rsn1  rsn2  VSS   rppd  w=2u  l=21.5u  b=0
xrsn3   rsn2  rsn3  VSS   rppd  w=2u  l=21.5u  b=0
xrsn4   rsn3  RN    VSS   rppd  w=2u  l=21.5u  b=0

.ends refbuf_replica
