* core, extracted by Magic
.subckt pair VDD VSS A B OUT
X0 OUT A VSS VSS sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.5u pre_layout=0
X1 VSS A OUT VSS sg13_hv_nmos ad=3p pd=8u as=4p ps=10u w=2u l=0.5u pre_layout=0
X2 OUT B VSS VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u pre_layout=0
X3 VSS VSS VSS VSS sg13_hv_nmos ad=1p pd=4u as=900p ps=4m w=2u l=0.5u pre_layout=0
X4 OUT A VSS VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=1u pre_layout=0
X5 A B rppd l=10u w=0.5u
Cw0 OUT A 1.5e-15
.ends
