* ==============================================================================
* bias.spice    beta-multiplier bias with self-disabling start-up
* ==============================================================================
.subckt bias VDD VSS VBN VBNP VCN VBNC

* ------------------------------------------------------------------------------
* PMOS mirror, 2.5 uA per loop branch
* ------------------------------------------------------------------------------
xmpa    xa   y    VDD  VDD  sg13_hv_pmos  w=10u  l=2u  ng=2
xmpca   y    z    xa   VDD  sg13_hv_pmos  w=5u   l=1u  ng=1
xmpb    xb   y    VDD  VDD  sg13_hv_pmos  w=10u  l=2u  ng=2
xmpcb   p    z    xb   VDD  sg13_hv_pmos  w=5u   l=1u  ng=1

* cascode gate drops, 200 kohm (PMOS side) and 175 kohm (NMOS side)
* The 0.5 V and 0.44 V across them set the drain voltage of the mirror below
* it, and it follows the overdrive because the current goes as 1/R.
* The upper resistor body sits on VDD so its substrate capacitance does not
* pull the PMOS gates away from the supply at high frequency.
xrcp    y    z    VDD  rppd  w=0.5u  l=38.3u  b=9
xrcn    p    q    VSS  rppd  w=0.5u  l=33.5u  b=9

* gate line decoupling to VDD, 1.4 pF each
xcy     y    VDD  cap_cmim  w=30u  l=30u
xcz     z    VDD  cap_cmim  w=30u  l=30u

* ------------------------------------------------------------------------------
* NMOS pair, 4:1
* ------------------------------------------------------------------------------
xmnca   z    p    wa   VSS  sg13_hv_nmos  w=2u   l=1u  ng=1
xmna1   wa   q    sa   VSS  sg13_hv_nmos  w=2u   l=2u  ng=1
xmna2   wa   q    sa   VSS  sg13_hv_nmos  w=2u   l=2u  ng=1
xmna3   wa   q    sa   VSS  sg13_hv_nmos  w=2u   l=2u  ng=1
xmna4   wa   q    sa   VSS  sg13_hv_nmos  w=2u   l=2u  ng=1
xmncb   q    p    wb   VSS  sg13_hv_nmos  w=2u   l=1u  ng=1
xmref   wb   q    VSS  VSS  sg13_hv_nmos  w=2u   l=2u  ng=1

* loop resistor, 42 kohm
xrs     sa   VSS  VSS  rppd  w=2u  l=39u  b=7

* ------------------------------------------------------------------------------
* start-up
* ------------------------------------------------------------------------------
* The capacitor holds the sense node at ground while VDD ramps, so the kick
* device is on from the first volts. The loop then charges the node to VDD
* through xmsense and the kick device is left with no gate drive.
xmkick  p      sense  VDD  VDD  sg13_hv_pmos  w=0.5u  l=10u   ng=1
xmsense sense  y      VDD  VDD  sg13_hv_pmos  w=4u    l=2u    ng=1
xcsense sense  VSS    cap_cmim  w=15u  l=15u

* off-state bleed, leakage only
xmbleed sense  VSS    VSS  VSS  sg13_hv_nmos  w=0.5u  l=0.45u ng=1

* ------------------------------------------------------------------------------
* outputs, 10 uA each
* ------------------------------------------------------------------------------
xmo1    xo1  y    VDD  VDD  sg13_hv_pmos  w=40u  l=2u  ng=8
xmc1    VBN  z    xo1  VDD  sg13_hv_pmos  w=20u  l=1u  ng=4
xmo2    xo2  y    VDD  VDD  sg13_hv_pmos  w=40u  l=2u  ng=8
xmc2    VBNP  z    xo2  VDD  sg13_hv_pmos  w=20u  l=1u  ng=4
xmo3    xo3  y    VDD  VDD  sg13_hv_pmos  w=40u  l=2u  ng=8
xmc3    VCN  z    xo3  VDD  sg13_hv_pmos  w=20u  l=1u  ng=4
xmo4    xo4  y    VDD  VDD  sg13_hv_pmos  w=40u  l=2u  ng=8
xmc4    VBNC  z    xo4  VDD  sg13_hv_pmos  w=20u  l=1u  ng=4

.ends bias
