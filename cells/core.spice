* ==============================================================================
* core.spice    amplifier core, the drawn cell
* ==============================================================================
* Fast-mode currents are given. Speed is switched at the bias diodes: in
* slow mode SPDB closes three more diode units beside each master, so every
* mirror of the core carries a quarter of its fast-mode current. SUMP steers
* the branch that drives OUTN, so the core inverts from SUMP to OUTP.

.subckt core VDD VSS SUMP SUMN OUTP OUTN SENSEP SENSEN SPD SPDB VBN VBNP VCN VBNC

* ------------------------------------------------------------------------------
* Bias distribution
* ------------------------------------------------------------------------------
* VBN master, 10 uA into one unit or four. The cascode holds the diode's
* drain at the fold-node level, so the folded sinks copy it at their own
* drain voltage and the CMFB needs no offset to make up their deficit.
xdnc   VBN   VCN   dnc   VSS  sg13_hv_nmos  w=9.9u   l=0.5u   ng=2
xdn1   dnc   VBN   VSS   VSS  sg13_hv_nmos  w=7.8u   l=2u     ng=3
xdn1x  dn1x  VBN   VSS   VSS  sg13_hv_nmos  w=23.4u  l=2u     ng=9
xsw1   dnc   SPDB  dn1x  VSS  sg13_hv_nmos  w=2u     l=0.45u  ng=1

* VBP master, 20 uA into the PMOS diode
xdn2   VBNP  VBNP  VSS   VSS  sg13_hv_nmos  w=2.6u   l=2u     ng=1
xdn2x  dn2x  VBNP  VSS   VSS  sg13_hv_nmos  w=7.8u   l=2u     ng=3
xsw2   VBNP  SPDB  dn2x  VSS  sg13_hv_nmos  w=2u     l=0.45u  ng=1
xmn2   vbp   VBNP  VSS   VSS  sg13_hv_nmos  w=5.2u   l=2u     ng=2
xdp2   vbp   vbp   VDD   VDD  sg13_hv_pmos  w=15.6u  l=1u     ng=2

* VCN, cascode replica over a triode device. Slow mode adds three replica
* units, to keep the cascodes' density, and a smaller triode unit, so the
* fold nodes drop with the sinks' saturation voltage (0.38 V fast and
* 0.33 V slow at tt).
xcnt1  VCN   VCN   cny   VSS  sg13_hv_nmos  w=9.9u   l=0.5u   ng=1
xcnt2  cnx   VCN   cny   VSS  sg13_hv_nmos  w=29.7u  l=0.5u   ng=3
xsw3   VCN   SPDB  cnx   VSS  sg13_hv_nmos  w=2u     l=0.45u  ng=1
xcnb   cny   VCN   VSS   VSS  sg13_hv_nmos  w=4.5u   l=7u     ng=1
xsw5   cny   SPDB  cnb2  VSS  sg13_hv_nmos  w=2u     l=0.45u  ng=1
* slow-mode triode unit between the VBN master's margin at ss_cold and
* the cascodes' at ff_hot
xcnb2  cnb2  VCN   VSS   VSS  sg13_hv_nmos  w=3.15u  l=7u     ng=1

* VCP, 10 uA pulled from a PMOS replica stack, 5 uA in slow mode, which
* keeps the branch sources' drain voltage close to its fast-mode level
xdn4   VBNC  VBNC  VSS   VSS  sg13_hv_nmos  w=2.6u   l=2u     ng=1
xdn4x  dn4x  VBNC  VSS   VSS  sg13_hv_nmos  w=2.6u   l=2u     ng=1
xsw4   VBNC  SPDB  dn4x  VSS  sg13_hv_nmos  w=2u     l=0.45u  ng=1
xmn4   vcp   VBNC  VSS   VSS  sg13_hv_nmos  w=2.6u   l=2u     ng=1
xcpt   vcp   vcp   cpy   VDD  sg13_hv_pmos  w=5u     l=0.5u   ng=1
xcpb   cpy   vcp   VDD   VDD  sg13_hv_pmos  w=2.9u   l=2u     ng=1

* ------------------------------------------------------------------------------
* First stage
* ------------------------------------------------------------------------------
* tail, 280 uA, 14x the VBP diode: 1.4 times the slew current of a 200 uA
* tail for full-scale steps and overrange returns at ss_cold; 28 units, so
* each of its four rows holds seven whole units
xmt    tail  vbp   VDD   VDD  sg13_hv_pmos  w=218.4u l=1u     ng=28

* input pair, 140 uA each, body on the tail; narrowed from 150 um so that
* its gm grows far less than its current and the fast loop stays under
* 40 MHz at ff_cold
xm1    foldn SUMP  tail  tail sg13_hv_pmos  w=120u   l=0.45u  ng=10
xm2    foldp SUMN  tail  tail sg13_hv_pmos  w=120u   l=0.45u  ng=10

* folded sinks, 280 uA: 100 uA fixed below the branch source, 180 uA
* (6x the vbc diode) from the CMFB, which tracks the PMOS currents over the
* corners where the fixed part does not; 0.6 um keeps the vbc pole far
* above the common-mode loop; even unit counts, so the drawn halves hold
* whole units of the schematic's width
xmsfn  foldn VBN   VSS   VSS  sg13_hv_nmos  w=80.08u l=2u     ng=14
xmscn  foldn vbc   VSS   VSS  sg13_hv_nmos  w=31.2u  l=0.6u   ng=12
xmsfp  foldp VBN   VSS   VSS  sg13_hv_nmos  w=80.08u l=2u     ng=14
xmscp  foldp vbc   VSS   VSS  sg13_hv_nmos  w=31.2u  l=0.6u   ng=12

* NMOS cascodes, 140 uA, drains at the lower output-gate nodes; 1.5x the
* width of the 100 uA cascode keeps its saturation voltage; 12 wider units
* rather than 18, whose drawing coupled gnp to foldp 6 % more than gnn to
* foldn (4.2 % with 12)
xmncn  gnn   VCN   foldn VSS  sg13_hv_nmos  w=148.5u l=0.5u   ng=12
xmncp  gnp   VCN   foldp VSS  sg13_hv_nmos  w=148.5u l=0.5u   ng=12

* branch sources, 140 uA (half the tail), so slewing is symmetric
xmbn   srcn  vbp   VDD   VDD  sg13_hv_pmos  w=109.2u l=1u     ng=14
xmbp   srcp  vbp   VDD   VDD  sg13_hv_pmos  w=109.2u l=1u     ng=14

* PMOS cascodes, 140 uA; 1.5x the 100 uA cascode's width
xmpcn  gpn   vcp   srcn  VDD  sg13_hv_pmos  w=75u    l=0.5u   ng=6
xmpcp  gpp   vcp   srcp  VDD  sg13_hv_pmos  w=75u    l=0.5u   ng=6

* floating class-AB control, 70 uA each device at rest, 3.5x its stack
xmfpn  gnn   vsp   gpn   gpn  sg13_hv_pmos  w=14u    l=0.4u   ng=1
xmfnn  gpn   vsn   gnn   VSS  sg13_hv_nmos  w=7u     l=0.45u  ng=1
xmfpp  gnp   vsp   gpp   gpp  sg13_hv_pmos  w=14u    l=0.4u   ng=1
xmfnp  gpp   vsn   gnp   VSS  sg13_hv_nmos  w=7u     l=0.45u  ng=1

* ------------------------------------------------------------------------------
* Output stage
* ------------------------------------------------------------------------------
* common-source outputs, 420 uA at rest, 21x the stacks; the NMOS is
* 0.65 um long, as its stack, which raises the lower output-gate node and
* gives the NMOS cascodes their headroom in slow mode at ff_hot
xmop   OUTP  gpp   VDD   VDD  sg13_hv_pmos  w=96u    l=0.5u   ng=12
xmon   OUTP  gnp   VSS   VSS  sg13_hv_nmos  w=64u    l=0.65u  ng=8
xmop2  OUTN  gpn   VDD   VDD  sg13_hv_pmos  w=96u    l=0.5u   ng=12
xmon2  OUTN  gnn   VSS   VSS  sg13_hv_nmos  w=64u    l=0.65u  ng=8

* PMOS stack, 20 uA: output replica over floating-PMOS replica
xms1   sp1   sp1   VDD   VDD  sg13_hv_pmos  w=4.55u  l=0.5u   ng=1
xms2   vsp   vsp   sp1   sp1  sg13_hv_pmos  w=4u     l=0.4u   ng=1
xmsb   vsp   VBN   VSS   VSS  sg13_hv_nmos  w=15.6u  l=2u     ng=6

* NMOS stack, 20 uA
xms3   sn1   sn1   VSS   VSS  sg13_hv_nmos  w=3.05u  l=0.65u  ng=1
xms4   vsn   vsn   sn1   VSS  sg13_hv_nmos  w=2u     l=0.45u  ng=1
xmst   vsn   vbp   VDD   VDD  sg13_hv_pmos  w=15.6u  l=1u     ng=2

* ------------------------------------------------------------------------------
* Common-mode feedback
* ------------------------------------------------------------------------------
* An NMOS pair, so outputs stuck at VDD turn the vbc sinks fully off.
* vbc rises when the output common mode falls.

* sense resistors, 30 kohm each, bypassed by 300 fF so the pair's gate
* and wiring capacitance add no pole to the common-mode loop
xrsp   SENSEP vcms VSS  rppd  w=0.5u  l=59u   b=0
xrsn   SENSEN vcms VSS  rppd  w=0.5u  l=59u   b=0
xcsp   vcms  SENSEP  cap_cmim  w=14u  l=14u
xcsn   vcms  SENSEN  cap_cmim  w=14u  l=14u

* VDD/2 reference, 2 x 150 kohm, held at VDD/2 above 1 MHz by 0.49 pF to
* each supply; the layout couples the pair's sources to vref, which made
* the reference follow the common-mode signal near the loop's crossover
xrd1   VDD   vref  VSS  rppd  w=0.5u  l=295u  b=0
xrd2   vref  VSS   VSS  rppd  w=0.5u  l=295u  b=0
xcrp   vref  VDD   cap_cmim  w=18u  l=18u
xcrn   vref  VSS   cap_cmim  w=18u  l=18u

* error pair, 30 uA each; 3.3 kohm degeneration sets the common-mode loop
* near 70 % of the differential loop's bandwidth in slow mode with the 6x
* sinks: 2.7 kohm left 2 deg less slow-mode margin at ff_cold, and more
* raises the output common-mode error at ff_hot (8.4 mV at 3.3 kohm)
xmc1   dump  vcms  dg1   VSS  sg13_hv_nmos  w=40u    l=1u     ng=8
xmc2   mirr  vref  dg2   VSS  sg13_hv_nmos  w=40u    l=1u     ng=8
xrg1   dg1   ctail VSS  rppd  w=0.5u  l=12.5u  b=0
xrg2   dg2   ctail VSS  rppd  w=0.5u  l=12.5u  b=0
xmct   ctail VBN   VSS   VSS  sg13_hv_nmos  w=46.8u  l=2u     ng=18

* loads, and the 1:1 mirror into the vbc diode; the sinks take 6x, and
* the diode is 0.6 um long as they are
xmpl1  dump  dump  VDD   VDD  sg13_hv_pmos  w=11.6u  l=1u     ng=1
xmpl2  mirr  mirr  VDD   VDD  sg13_hv_pmos  w=11.6u  l=1u     ng=1
xmco   vbc   mirr  VDD   VDD  sg13_hv_pmos  w=11.6u  l=1u     ng=1
xdcc   vbc   VCN   vbcd  VSS  sg13_hv_nmos  w=29.7u  l=0.5u   ng=3
xmdc   vbcd  vbc   VSS   VSS  sg13_hv_nmos  w=5.2u   l=0.6u   ng=2

* ------------------------------------------------------------------------------
* Miller compensation
* ------------------------------------------------------------------------------
* 1.64 pF to each output gate through 320 ohm nulling, bottom plates on
* the outputs; with the narrowed pair the size sets a 25 to 39 MHz fast
* loop over the corners, which keeps noise_fast under its limit at ff_hot
xccpp  ycpp  OUTP  cap_cmim  w=32u    l=32u
xrzpp  ycpp  gpp   VSS  rppd  w=2u  l=2.2u  b=0
xccnp  ycnp  OUTP  cap_cmim  w=32u    l=32u
xrznp  ycnp  gnp   VSS  rppd  w=2u  l=2.2u  b=0
xccpn  ycpn  OUTN  cap_cmim  w=32u    l=32u
xrzpn  ycpn  gpn   VSS  rppd  w=2u  l=2.2u  b=0
xccnn  ycnn  OUTN  cap_cmim  w=32u    l=32u
xrznn  ycnn  gnn   VSS  rppd  w=2u  l=2.2u  b=0

* slow-mode extra, 0.87 pF per side. In fast mode its output-side plate is
* tied to its gate-side plate through a weak device, so it never floats
* and an overlap of the two switches costs nothing.
xcxp   ycnp  xsp   cap_cmim  w=24u    l=24u
xtgnp  OUTP  SPDB  xsp   VSS  sg13_hv_nmos  w=10u    l=0.45u  ng=2
xtgpp  OUTP  SPD   xsp   VDD  sg13_hv_pmos  w=20u    l=0.4u   ng=2
xtiep  xsp   SPD   ycnp  VSS  sg13_hv_nmos  w=0.5u   l=4u     ng=1
xcxn   ycnn  xsn   cap_cmim  w=24u    l=24u
xtgnn  OUTN  SPDB  xsn   VSS  sg13_hv_nmos  w=10u    l=0.45u  ng=2
xtgpn  OUTN  SPD   xsn   VDD  sg13_hv_pmos  w=20u    l=0.4u   ng=2
xtien  xsn   SPD   ycnn  VSS  sg13_hv_nmos  w=0.5u   l=4u     ng=1

.ends core
