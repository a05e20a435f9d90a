* ==============================================================================
* refbuf_ref.spice    outer loop: span from VREF, centre at VDD/2
* ==============================================================================
* The outer loop sets the local loops' targets TP and TN. A fully
* differential folded cascode compares the replica's pins RP and RN against
* the buffered VREF through an rppd ratio of 17/24 units, so RP - RN =
* 0.7083 VREF whatever the common mode, and its CMFB holds the replica
* string's tap at VDD/2. The ground-side input resistor returns to VSS, the
* ground of the bandgap that makes VREF.

.subckt refbuf_ref VDD VSS VREF RP RN RMID TP TN IBR IBC

* ------------------------------------------------------------------------------
* Bias, 10 uA in on each of IBR and IBC
* ------------------------------------------------------------------------------
* The cascode holds the IBR diode's drain at the fold nodes' level, so the
* fixed fold sinks copy it at their own drain voltage and the CMFB makes up
* little systematic error.
xknr    IBR   IBC   rdn   VSS  sg13_hv_nmos  w=4u    l=1u     ng=1
xdnr    rdn   IBR   VSS   VSS  sg13_hv_nmos  w=4u    l=4u     ng=1
xmnp    pbr   IBR   VSS   VSS  sg13_hv_nmos  w=4u    l=4u     ng=1
xdpr    pbr   pbr   VDD   VDD  sg13_hv_pmos  w=16u    l=2u     ng=4

* cascode gates: IBC through a long NMOS diode, mirrored into a long PMOS
* diode, each about one saturation voltage beyond the devices it biases
xdcn    IBC   IBC   VSS   VSS  sg13_hv_nmos  w=1u    l=4u     ng=1
xmcp    vcp   IBR   VSS   VSS  sg13_hv_nmos  w=4u    l=4u     ng=1
xdcp    vcp   vcp   VDD   VDD  sg13_hv_pmos  w=2u    l=2.5u   ng=1

* ------------------------------------------------------------------------------
* VREF buffer, two stages, 10 uA each
* ------------------------------------------------------------------------------
xbt     bt    pbr   VDD   VDD  sg13_hv_pmos  w=16u    l=2u     ng=4
xba     ba    vb    bt    VDD  sg13_hv_pmos  w=20u    l=2u     ng=2
xbb     bo1   VREF  bt    VDD  sg13_hv_pmos  w=20u    l=2u     ng=2
xbma    ba    ba    VSS   VSS  sg13_hv_nmos  w=2u    l=2u     ng=1
xbmb    bo1   ba    VSS   VSS  sg13_hv_nmos  w=2u    l=2u     ng=1
xbo     vb    bo1   VSS   VSS  sg13_hv_nmos  w=4u    l=2u     ng=1
xbl     vb    pbr   VDD   VDD  sg13_hv_pmos  w=16u    l=2u     ng=4
xbc     bo1   bz    cap_cmim  w=20u  l=20u
xbz     bz    vb    VSS   rppd  w=0.5u  l=30u  b=0

* ------------------------------------------------------------------------------
* Span ratio, 8 kohm rppd units: 24 to each summing node, 17 to each pin
* ------------------------------------------------------------------------------
* Units rather than long bars, so contact resistance scales with the ratio
* and each side's ratio matches to the unit's sigma.
xria1    vb    ria1  VSS  rppd  w=2u  l=58.4u  b=0
xria2    ria1  ria2  VSS  rppd  w=2u  l=58.4u  b=0
xria3    ria2  ria3  VSS  rppd  w=2u  l=58.4u  b=0
xria4    ria3  ria4  VSS  rppd  w=2u  l=58.4u  b=0
xria5    ria4  ria5  VSS  rppd  w=2u  l=58.4u  b=0
xria6    ria5  ria6  VSS  rppd  w=2u  l=58.4u  b=0
xria7    ria6  ria7  VSS  rppd  w=2u  l=58.4u  b=0
xria8    ria7  ria8  VSS  rppd  w=2u  l=58.4u  b=0
xria9    ria8  ria9  VSS  rppd  w=2u  l=58.4u  b=0
xria10   ria9  ria10 VSS  rppd  w=2u  l=58.4u  b=0
xria11   ria10 ria11 VSS  rppd  w=2u  l=58.4u  b=0
xria12   ria11 ria12 VSS  rppd  w=2u  l=58.4u  b=0
xria13   ria12 ria13 VSS  rppd  w=2u  l=58.4u  b=0
xria14   ria13 ria14 VSS  rppd  w=2u  l=58.4u  b=0
xria15   ria14 ria15 VSS  rppd  w=2u  l=58.4u  b=0
xria16   ria15 ria16 VSS  rppd  w=2u  l=58.4u  b=0
xria17   ria16 ria17 VSS  rppd  w=2u  l=58.4u  b=0
xria18   ria17 ria18 VSS  rppd  w=2u  l=58.4u  b=0
xria19   ria18 ria19 VSS  rppd  w=2u  l=58.4u  b=0
xria20   ria19 ria20 VSS  rppd  w=2u  l=58.4u  b=0
xria21   ria20 ria21 VSS  rppd  w=2u  l=58.4u  b=0
xria22   ria21 ria22 VSS  rppd  w=2u  l=58.4u  b=0
xria23   ria22 ria23 VSS  rppd  w=2u  l=58.4u  b=0
xria24   ria23 sa    VSS  rppd  w=2u  l=58.4u  b=0
xrfa1    sa    rfa1  VSS  rppd  w=2u  l=58.4u  b=0
xrfa2    rfa1  rfa2  VSS  rppd  w=2u  l=58.4u  b=0
xrfa3    rfa2  rfa3  VSS  rppd  w=2u  l=58.4u  b=0
xrfa4    rfa3  rfa4  VSS  rppd  w=2u  l=58.4u  b=0
xrfa5    rfa4  rfa5  VSS  rppd  w=2u  l=58.4u  b=0
xrfa6    rfa5  rfa6  VSS  rppd  w=2u  l=58.4u  b=0
xrfa7    rfa6  rfa7  VSS  rppd  w=2u  l=58.4u  b=0
xrfa8    rfa7  rfa8  VSS  rppd  w=2u  l=58.4u  b=0
xrfa9    rfa8  rfa9  VSS  rppd  w=2u  l=58.4u  b=0
xrfa10   rfa9  rfa10 VSS  rppd  w=2u  l=58.4u  b=0
xrfa11   rfa10 rfa11 VSS  rppd  w=2u  l=58.4u  b=0
xrfa12   rfa11 rfa12 VSS  rppd  w=2u  l=58.4u  b=0
xrfa13   rfa12 rfa13 VSS  rppd  w=2u  l=58.4u  b=0
xrfa14   rfa13 rfa14 VSS  rppd  w=2u  l=58.4u  b=0
xrfa15   rfa14 rfa15 VSS  rppd  w=2u  l=58.4u  b=0
xrfa16   rfa15 rfa16 VSS  rppd  w=2u  l=58.4u  b=0
xrfa17   rfa16 RN    VSS  rppd  w=2u  l=58.4u  b=0
xrib1    VSS   rib1  VSS  rppd  w=2u  l=58.4u  b=0
xrib2    rib1  rib2  VSS  rppd  w=2u  l=58.4u  b=0
xrib3    rib2  rib3  VSS  rppd  w=2u  l=58.4u  b=0
xrib4    rib3  rib4  VSS  rppd  w=2u  l=58.4u  b=0
xrib5    rib4  rib5  VSS  rppd  w=2u  l=58.4u  b=0
xrib6    rib5  rib6  VSS  rppd  w=2u  l=58.4u  b=0
xrib7    rib6  rib7  VSS  rppd  w=2u  l=58.4u  b=0
xrib8    rib7  rib8  VSS  rppd  w=2u  l=58.4u  b=0
xrib9    rib8  rib9  VSS  rppd  w=2u  l=58.4u  b=0
xrib10   rib9  rib10 VSS  rppd  w=2u  l=58.4u  b=0
xrib11   rib10 rib11 VSS  rppd  w=2u  l=58.4u  b=0
xrib12   rib11 rib12 VSS  rppd  w=2u  l=58.4u  b=0
xrib13   rib12 rib13 VSS  rppd  w=2u  l=58.4u  b=0
xrib14   rib13 rib14 VSS  rppd  w=2u  l=58.4u  b=0
xrib15   rib14 rib15 VSS  rppd  w=2u  l=58.4u  b=0
xrib16   rib15 rib16 VSS  rppd  w=2u  l=58.4u  b=0
xrib17   rib16 rib17 VSS  rppd  w=2u  l=58.4u  b=0
xrib18   rib17 rib18 VSS  rppd  w=2u  l=58.4u  b=0
xrib19   rib18 rib19 VSS  rppd  w=2u  l=58.4u  b=0
xrib20   rib19 rib20 VSS  rppd  w=2u  l=58.4u  b=0
xrib21   rib20 rib21 VSS  rppd  w=2u  l=58.4u  b=0
xrib22   rib21 rib22 VSS  rppd  w=2u  l=58.4u  b=0
xrib23   rib22 rib23 VSS  rppd  w=2u  l=58.4u  b=0
xrib24   rib23 sb    VSS  rppd  w=2u  l=58.4u  b=0
xrfb1    sb    rfb1  VSS  rppd  w=2u  l=58.4u  b=0
xrfb2    rfb1  rfb2  VSS  rppd  w=2u  l=58.4u  b=0
xrfb3    rfb2  rfb3  VSS  rppd  w=2u  l=58.4u  b=0
xrfb4    rfb3  rfb4  VSS  rppd  w=2u  l=58.4u  b=0
xrfb5    rfb4  rfb5  VSS  rppd  w=2u  l=58.4u  b=0
xrfb6    rfb5  rfb6  VSS  rppd  w=2u  l=58.4u  b=0
xrfb7    rfb6  rfb7  VSS  rppd  w=2u  l=58.4u  b=0
xrfb8    rfb7  rfb8  VSS  rppd  w=2u  l=58.4u  b=0
xrfb9    rfb8  rfb9  VSS  rppd  w=2u  l=58.4u  b=0
xrfb10   rfb9  rfb10 VSS  rppd  w=2u  l=58.4u  b=0
xrfb11   rfb10 rfb11 VSS  rppd  w=2u  l=58.4u  b=0
xrfb12   rfb11 rfb12 VSS  rppd  w=2u  l=58.4u  b=0
xrfb13   rfb12 rfb13 VSS  rppd  w=2u  l=58.4u  b=0
xrfb14   rfb13 rfb14 VSS  rppd  w=2u  l=58.4u  b=0
xrfb15   rfb14 rfb15 VSS  rppd  w=2u  l=58.4u  b=0
xrfb16   rfb15 rfb16 VSS  rppd  w=2u  l=58.4u  b=0
xrfb17   rfb16 RP    VSS  rppd  w=2u  l=58.4u  b=0

* ------------------------------------------------------------------------------
* Folded cascode, 40 uA pair, long devices for low flicker noise
* ------------------------------------------------------------------------------
xft     ft    pbr   VDD   VDD  sg13_hv_pmos  w=64u    l=2u     ng=16
xfa     fa    sa    ft    VDD  sg13_hv_pmos  w=40u    l=8u     ng=4
xfb     fb    sb    ft    VDD  sg13_hv_pmos  w=40u    l=8u     ng=4
* fold sinks, 20 uA fixed and 20 uA from the CMFB, one to one, so the
* CMFB pair's whole gm acts on the output common mode
xsfa    fa    IBR   VSS   VSS  sg13_hv_nmos  w=16u    l=8u     ng=2
xsfb    fb    IBR   VSS   VSS  sg13_hv_nmos  w=16u    l=8u     ng=2
xsca    fa    vcm   VSS   VSS  sg13_hv_nmos  w=8u    l=4u     ng=2
xscb    fb    vcm   VSS   VSS  sg13_hv_nmos  w=8u    l=4u     ng=2
xnca    TN    IBC   fa    VSS  sg13_hv_nmos  w=8u    l=1u     ng=2
xncb    TP    IBC   fb    VSS  sg13_hv_nmos  w=8u    l=1u     ng=2
* PMOS cascoded sources, 20 uA
xsa     pa    pbr   VDD   VDD  sg13_hv_pmos  w=32u    l=2u     ng=8
xsb     pb    pbr   VDD   VDD  sg13_hv_pmos  w=32u    l=2u     ng=8
xpca    TN    vcp   pa    VDD  sg13_hv_pmos  w=8u    l=1u     ng=2
xpcb    TP    vcp   pb    VDD  sg13_hv_pmos  w=8u    l=1u     ng=2
* dominant poles: the differential capacitor sets the span loop's and holds
* the targets against the pairs' kick-back, which is differential too; the
* capacitors to VSS set the common-mode loop's
xctd    TP    TN    cap_cmim  w=82u  l=82u
xcta    TN    VSS   cap_cmim  w=36u  l=36u
xctb    TP    VSS   cap_cmim  w=36u  l=36u

* ------------------------------------------------------------------------------
* CMFB: replica string tap against VDD/2, 40 uA
* ------------------------------------------------------------------------------
xrh1    VDD   vh    VSS   rppd  w=0.5u  l=295u  b=0
xrh2    vh    VSS   VSS   rppd  w=0.5u  l=295u  b=0
xch1    vh    VDD   cap_cmim  w=18u  l=18u
xch2    vh    VSS   cap_cmim  w=18u  l=18u
xct     ct    pbr   VDD   VDD  sg13_hv_pmos  w=64u    l=2u     ng=16
xca     vcm   vh    ct    VDD  sg13_hv_pmos  w=40u    l=0.5u   ng=4
xcb     cd    RMID  ct    VDD  sg13_hv_pmos  w=40u    l=0.5u   ng=4
xcda    vcm   vcm   VSS   VSS  sg13_hv_nmos  w=4u    l=2u     ng=2
xcdb    cd    cd    VSS   VSS  sg13_hv_nmos  w=4u    l=2u     ng=2

.ends refbuf_ref
