* twins_apart.spice    extracted couplings, gpp 10 % over gpn to VSS, SUMP 10 % over SUMN to tail
.subckt core VDD VSS SUMP SUMN OUTP OUTN SENSEP SENSEN
X0 OUTP gpp VDD VDD sg13_hv_pmos w=8u l=0.5u
Cw0 OUTP VDD 2e-15
Cw1 OUTP VSS 10f
Cw2 OUTP tail 3f
Cw3 OUTP ctail 0.5f
Cw4 OUTN VDD 2e-15
Cw5 OUTN VSS 10f
Cw6 OUTN tail 3f
Cw7 OUTN ctail 0.5f
Cw8 OUTP OUTN 1.5f
Cw9 gpp VDD 3e-15
Cw10 gpp VSS 12.1f
Cw11 gpp tail 3f
Cw12 gpp ctail 0.5f
Cw13 gpn VDD 3e-15
Cw14 gpn VSS 11f
Cw15 gpn tail 3f
Cw16 gpn ctail 0.5f
Cw17 gpp gpn 1.5f
Cw18 gnp VDD 4e-15
Cw19 gnp VSS 12f
Cw20 gnp tail 3f
Cw21 gnp ctail 0.5f
Cw22 gnn VDD 4e-15
Cw23 gnn VSS 12f
Cw24 gnn tail 3f
Cw25 gnn ctail 0.5f
Cw26 gnp gnn 1.5f
Cw27 srcp VDD 5e-15
Cw28 srcp VSS 13f
Cw29 srcp tail 3f
Cw30 srcp ctail 0.5f
Cw31 srcn VDD 5e-15
Cw32 srcn VSS 13f
Cw33 srcn tail 3f
Cw34 srcn ctail 0.5f
Cw35 srcp srcn 1.5f
Cw36 foldp VDD 6e-15
Cw37 foldp VSS 14f
Cw38 foldp tail 3f
Cw39 foldp ctail 0.5f
Cw40 foldn VDD 6e-15
Cw41 foldn VSS 14f
Cw42 foldn tail 3f
Cw43 foldn ctail 0.5f
Cw44 foldp foldn 1.5f
Cw45 ycpp VDD 7e-15
Cw46 ycpp VSS 15f
Cw47 ycpp tail 3f
Cw48 ycpp ctail 0.5f
Cw49 ycpn VDD 7e-15
Cw50 ycpn VSS 15f
Cw51 ycpn tail 3f
Cw52 ycpn ctail 0.5f
Cw53 ycpp ycpn 1.5f
Cw54 ycnp VDD 8e-15
Cw55 ycnp VSS 16f
Cw56 ycnp tail 3f
Cw57 ycnp ctail 0.5f
Cw58 ycnn VDD 8e-15
Cw59 ycnn VSS 16f
Cw60 ycnn tail 3f
Cw61 ycnn ctail 0.5f
Cw62 ycnp ycnn 1.5f
Cw63 xsp VDD 9e-15
Cw64 xsp VSS 17f
Cw65 xsp tail 3f
Cw66 xsp ctail 0.5f
Cw67 xsn VDD 9e-15
Cw68 xsn VSS 17f
Cw69 xsn tail 3f
Cw70 xsn ctail 0.5f
Cw71 xsp xsn 1.5f
Cw72 SUMN VDD 10e-15
Cw73 SUMN VSS 18f
Cw74 SUMN tail 3f
Cw75 SUMN ctail 0.5f
Cw76 SUMP VDD 10e-15
Cw77 SUMP VSS 18f
Cw78 SUMP tail 3.3f
Cw79 SUMP ctail 0.5f
Cw80 SUMN SUMP 1.5f
Cw81 SENSEP VDD 11e-15
Cw82 SENSEP VSS 19f
Cw83 SENSEP tail 3f
Cw84 SENSEP ctail 0.5f
Cw85 SENSEN VDD 11e-15
Cw86 SENSEN VSS 19f
Cw87 SENSEN tail 3f
Cw88 SENSEN ctail 0.5f
Cw89 SENSEP SENSEN 1.5f
Cw90 OUTP SUMN 4f
Cw91 OUTN SUMP 4f
Cw92 foldp dump 0.6f
Cw93 foldn mirr 0.9f
.ends core
