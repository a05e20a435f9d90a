* fold_bodies.spice    two rppd segments in series with named bodies
.subckt core A B VSS
Rfloat0 r_body0 0 1e15
Rfloat1 r_body1 0 1e15
X0 A r_1 VSS rppd l=5u w=0.5u
X1 r_1 B VSS rppd l=5u w=0.5u
X2 B A VSS VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=1u
Cw0 r_body0 VSS 2f
Cw1 r_body0 B 1f
Cw2 r_body1 A 0.4f
Cw3 r_body0 r_body1 0.8f
Cw4 A B 3e-15
Cw5 r_body1 r_1 5f
.ends core
