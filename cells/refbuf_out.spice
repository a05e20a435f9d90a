* ==============================================================================
* refbuf_out.spice    fast local loops and decoupling of VREFP and VREFN
* ==============================================================================
* Each pin has a common-source output inside a five-transistor error
* amplifier whose mirror is bridged by an rppd (16 kohm on VREFP, 13 kohm on
* VREFN): the resistor sets the inner node's gain and pole, so the loop
* recovers a bit trial's kick quickly without ringing into 7.5 pF. Narrow
* bars keep the inner node's capacitance low. The array always draws charge out of
* VREFP and into VREFN, so VREFP has the strong pull-up and VREFN the strong
* pull-down; the span string carries the quiescent current of both. The
* error amplifiers sense the pins through SENSEP and SENSEN, tied to the
* pins in the top cell, so a bench can break each loop outside the cell.

.subckt refbuf_out VDD VSS TP TN VREFP VREFN SENSEP SENSEN MID IBP IBN PBO

* ------------------------------------------------------------------------------
* Bias, 10 uA in on each of IBP and IBN
* ------------------------------------------------------------------------------
xdbp    IBP   IBP   VSS   VSS  sg13_hv_nmos  w=2u     l=2u     ng=1
xdbn    IBN   IBN   VSS   VSS  sg13_hv_nmos  w=2u     l=2u     ng=1
xmbn    PBO   IBN   VSS   VSS  sg13_hv_nmos  w=2u     l=2u     ng=1
xdpb    PBO   PBO   VDD   VDD  sg13_hv_pmos  w=4u     l=2u     ng=1

* ------------------------------------------------------------------------------
* VREFP loop: NMOS pair, PMOS mirror, PMOS pull-up
* ------------------------------------------------------------------------------
* tail, 200 uA
xtp     tailp IBP   VSS   VSS  sg13_hv_nmos  w=40u    l=2u     ng=8
* pair, 100 uA each; wide for gm, the white noise floor of the span
xpa     dp    SENSEP tailp VSS  sg13_hv_nmos  w=120u   l=0.45u  ng=12
xpb     gp    TP    tailp VSS  sg13_hv_nmos  w=120u   l=0.45u  ng=12
* mirror at the pull-up's density; narrow, so it adds little noise, and in
* fingers of the replica's width, so the two have the same threshold
xmdp    dp    dp    VDD   VDD  sg13_hv_pmos  w=4u     l=0.4u   ng=4
xmmp    gp    dp    VDD   VDD  sg13_hv_pmos  w=4u     l=0.4u   ng=4
* inner-node resistor, four bars of the replica's one in parallel
xr1pa   gp    dp    VDD   rppd  w=0.5u  l=125u  b=0
xr1pb   gp    dp    VDD   rppd  w=0.5u  l=125u  b=0
xr1pc   gp    dp    VDD   rppd  w=0.5u  l=125u  b=0
xr1pd   gp    dp    VDD   rppd  w=0.5u  l=125u  b=0
* pull-up, 175 uA idle, 1.75x the mirror: the string and the dummy network
xop     VREFP gp    VDD   VDD  sg13_hv_pmos  w=7u     l=0.4u   ng=4

* ------------------------------------------------------------------------------
* VREFN loop: PMOS pair, NMOS mirror, NMOS pull-down
* ------------------------------------------------------------------------------
xtn     tailn PBO   VDD   VDD  sg13_hv_pmos  w=80u    l=2u     ng=8
xna     dn    SENSEN tailn VDD  sg13_hv_pmos  w=240u   l=0.4u   ng=24
xnb     gn    TN    tailn VDD  sg13_hv_pmos  w=240u   l=0.4u   ng=24
xmdn    dn    dn    VSS   VSS  sg13_hv_nmos  w=2u     l=0.45u  ng=4
xmmn    gn    dn    VSS   VSS  sg13_hv_nmos  w=2u     l=0.45u  ng=4
* inner-node resistor, as on VREFP
xr1na   gn    dn    VSS   rppd  w=0.5u  l=100u  b=0
xr1nb   gn    dn    VSS   rppd  w=0.5u  l=100u  b=0
xr1nc   gn    dn    VSS   rppd  w=0.5u  l=100u  b=0
xr1nd   gn    dn    VSS   rppd  w=0.5u  l=100u  b=0
xon     VREFN gn    VSS   VSS  sg13_hv_nmos  w=3u     l=0.45u  ng=4

* ------------------------------------------------------------------------------
* Span string, 5.6 kohm, centre tap for the common-mode sense
* ------------------------------------------------------------------------------
xrsp    VREFP MID   VSS   rppd  w=2u  l=21.5u  b=0
xrsn    MID   VREFN VSS   rppd  w=2u  l=21.5u  b=0

* dummy of the outer loop's span network on the replica, four times its
* current, so that VREFP carries four times what the replica's pin does
xrdp    VREFP VSS   VSS   rppd  w=1u  l=314u  b=0

* ------------------------------------------------------------------------------
* Decoupling, 7.5 pF per pin
* ------------------------------------------------------------------------------
* A smaller Cd gives a larger kick but a faster decay, and the decay wins:
* 15 pF left 4.8 mV at the worst decision, 7.5 pF 1.05 mV
* (doc/failures/10-refbuf-kick.rst).
* bottom plates on VSS, the quieter node for their substrate parasitic
xcdp    VREFP VSS   cap_cmim  w=70.7u  l=70.7u
xcdn    VREFN VSS   cap_cmim  w=70.7u  l=70.7u

.ends refbuf_out
