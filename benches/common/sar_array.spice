* ==============================================================================
* sar_array.spice    one side of the 10-bit SAR array as a load
* ==============================================================================

* ------------------------------------------------------------------------------
* One side of the charge-redistribution array
* ------------------------------------------------------------------------------
* Each weight's plate goes to REFP through a PMOS (UPn low), to REFN through
* an NMOS (DNn high) and to IN through a transmission gate while TRK is high.
* SMP ties the comparator node CMP to CM during the track phase and must open
* before TRK (bottom-plate sampling). The dummy LSB (UPD, DND) completes the
* 2 pF and stays at one reference during a conversion.
*
* Each cap_cmim is square and sized so that its area and perimeter terms
* (1.5 fF/um2, 40 aF/um) together give the binary weight of a 1.953 fF unit,
* since area alone would leave the MSB 1.4 LSB off the middle of the array.
* The LSB and the dummy cannot go below the 1.14 um minimum width and are
* 2.13 fF each, which moves any bit transition by at most 0.18 LSB.
*
* Switch widths are 12 um (NMOS) and 50 um (PMOS) per pF of weight, at least
* 0.5 um, so on-resistance times weight is about 0.2 ns at tt: a plate settles
* to a quarter LSB in under 2 ns, and the switches add little charge of their
* own to the references.
.subckt sar_array IN CMP CM REFP REFN VDD VSS TRK TRKB SMP SMPB
+ UP9 UP8 UP7 UP6 UP5 UP4 UP3 UP2 UP1 UP0 UPD
+ DN9 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0 DND

* weights, top plate on the comparator node
xc9   CMP p9  cap_cmim w=25.767u l=25.767u
xc8   CMP p8  cap_cmim w=18.204u l=18.204u
xc7   CMP p7  cap_cmim w=12.857u l=12.857u
xc6   CMP p6  cap_cmim w=9.076u  l=9.076u
xc5   CMP p5  cap_cmim w=6.402u  l=6.402u
xc4   CMP p4  cap_cmim w=4.511u  l=4.511u
xc3   CMP p3  cap_cmim w=3.175u  l=3.175u
xc2   CMP p2  cap_cmim w=2.229u  l=2.229u
xc1   CMP p1  cap_cmim w=1.561u  l=1.561u
xc0   CMP p0  cap_cmim w=1.14u   l=1.14u
xcd   CMP pd  cap_cmim w=1.14u   l=1.14u

* switches to REFP
xu9   p9  UP9  REFP VDD sg13_hv_pmos w=50u    l=0.4u ng=4
xu8   p8  UP8  REFP VDD sg13_hv_pmos w=25u    l=0.4u ng=2
xu7   p7  UP7  REFP VDD sg13_hv_pmos w=12.5u  l=0.4u ng=1
xu6   p6  UP6  REFP VDD sg13_hv_pmos w=6.25u  l=0.4u ng=1
xu5   p5  UP5  REFP VDD sg13_hv_pmos w=3.12u  l=0.4u ng=1
xu4   p4  UP4  REFP VDD sg13_hv_pmos w=1.56u  l=0.4u ng=1
xu3   p3  UP3  REFP VDD sg13_hv_pmos w=0.78u  l=0.4u ng=1
xu2   p2  UP2  REFP VDD sg13_hv_pmos w=0.5u   l=0.4u ng=1
xu1   p1  UP1  REFP VDD sg13_hv_pmos w=0.5u   l=0.4u ng=1
xu0   p0  UP0  REFP VDD sg13_hv_pmos w=0.5u   l=0.4u ng=1
xud   pd  UPD  REFP VDD sg13_hv_pmos w=0.5u   l=0.4u ng=1

* switches to REFN
xd9   p9  DN9  REFN VSS sg13_hv_nmos w=12u    l=0.45u ng=1
xd8   p8  DN8  REFN VSS sg13_hv_nmos w=6u     l=0.45u ng=1
xd7   p7  DN7  REFN VSS sg13_hv_nmos w=3u     l=0.45u ng=1
xd6   p6  DN6  REFN VSS sg13_hv_nmos w=1.5u   l=0.45u ng=1
xd5   p5  DN5  REFN VSS sg13_hv_nmos w=0.75u  l=0.45u ng=1
xd4   p4  DN4  REFN VSS sg13_hv_nmos w=0.5u   l=0.45u ng=1
xd3   p3  DN3  REFN VSS sg13_hv_nmos w=0.5u   l=0.45u ng=1
xd2   p2  DN2  REFN VSS sg13_hv_nmos w=0.5u   l=0.45u ng=1
xd1   p1  DN1  REFN VSS sg13_hv_nmos w=0.5u   l=0.45u ng=1
xd0   p0  DN0  REFN VSS sg13_hv_nmos w=0.5u   l=0.45u ng=1
xdd   pd  DND  REFN VSS sg13_hv_nmos w=0.5u   l=0.45u ng=1

* input transmission gates, NMOS half
xtn9  p9  TRK  IN   VSS sg13_hv_nmos w=12u    l=0.45u ng=1
xtn8  p8  TRK  IN   VSS sg13_hv_nmos w=6u     l=0.45u ng=1
xtn7  p7  TRK  IN   VSS sg13_hv_nmos w=3u     l=0.45u ng=1
xtn6  p6  TRK  IN   VSS sg13_hv_nmos w=1.5u   l=0.45u ng=1
xtn5  p5  TRK  IN   VSS sg13_hv_nmos w=0.75u  l=0.45u ng=1
xtn4  p4  TRK  IN   VSS sg13_hv_nmos w=0.5u   l=0.45u ng=1
xtn3  p3  TRK  IN   VSS sg13_hv_nmos w=0.5u   l=0.45u ng=1
xtn2  p2  TRK  IN   VSS sg13_hv_nmos w=0.5u   l=0.45u ng=1
xtn1  p1  TRK  IN   VSS sg13_hv_nmos w=0.5u   l=0.45u ng=1
xtn0  p0  TRK  IN   VSS sg13_hv_nmos w=0.5u   l=0.45u ng=1
xtnd  pd  TRK  IN   VSS sg13_hv_nmos w=0.5u   l=0.45u ng=1

* input transmission gates, PMOS half
xtp9  p9  TRKB IN   VDD sg13_hv_pmos w=50u    l=0.4u ng=4
xtp8  p8  TRKB IN   VDD sg13_hv_pmos w=25u    l=0.4u ng=2
xtp7  p7  TRKB IN   VDD sg13_hv_pmos w=12.5u  l=0.4u ng=1
xtp6  p6  TRKB IN   VDD sg13_hv_pmos w=6.25u  l=0.4u ng=1
xtp5  p5  TRKB IN   VDD sg13_hv_pmos w=3.12u  l=0.4u ng=1
xtp4  p4  TRKB IN   VDD sg13_hv_pmos w=1.56u  l=0.4u ng=1
xtp3  p3  TRKB IN   VDD sg13_hv_pmos w=0.78u  l=0.4u ng=1
xtp2  p2  TRKB IN   VDD sg13_hv_pmos w=0.5u   l=0.4u ng=1
xtp1  p1  TRKB IN   VDD sg13_hv_pmos w=0.5u   l=0.4u ng=1
xtp0  p0  TRKB IN   VDD sg13_hv_pmos w=0.5u   l=0.4u ng=1
xtpd  pd  TRKB IN   VDD sg13_hv_pmos w=0.5u   l=0.4u ng=1

* comparator node: sampling gate to CM and the comparator's input
xsn   CMP SMP  CM   VSS sg13_hv_nmos w=5u    l=0.45u ng=1
xsp   CMP SMPB CM   VDD sg13_hv_pmos w=10u   l=0.4u  ng=1
xcl   CMP VSS  cap_cmim w=4u l=4u

* array leakage, 100 Gohm: a DC path for every node that a conversion
* leaves floating
rlkc  CMP VSS 100g
rlk9  p9  VSS 100g
rlk8  p8  VSS 100g
rlk7  p7  VSS 100g
rlk6  p6  VSS 100g
rlk5  p5  VSS 100g
rlk4  p4  VSS 100g
rlk3  p3  VSS 100g
rlk2  p2  VSS 100g
rlk1  p1  VSS 100g
rlk0  p0  VSS 100g
rlkd  pd  VSS 100g
.ends sar_array
