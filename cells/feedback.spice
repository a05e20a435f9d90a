* ==============================================================================
* feedback.spice    rppd input and feedback resistors, both sides
* ==============================================================================
* Every resistor is a series string of one 1 kohm unit (10 um x 38.24 um,
* 382 um2) so that the two sides' Rf/Rin ratios match to the unit's sigma.
* Rin is three units because the CDS source supplies the fourth kilohm.

.subckt feedback INP INN SUMP SUMN OUTP OUTN VSS

* input resistors, 3 kohm
xrip1 INP  rip1 VSS rppd w=10u l=38.24u b=0
xrip2 rip1 rip2 VSS rppd w=10u l=38.24u b=0
xrip3 rip2 SUMP VSS rppd w=10u l=38.24u b=0
xrin1 INN  rin1 VSS rppd w=10u l=38.24u b=0
xrin2 rin1 rin2 VSS rppd w=10u l=38.24u b=0
xrin3 rin2 SUMN VSS rppd w=10u l=38.24u b=0

* feedback resistors, 4 kohm
xrfp1 SUMP rfp1 VSS rppd w=10u l=38.24u b=0
xrfp2 rfp1 rfp2 VSS rppd w=10u l=38.24u b=0
xrfp3 rfp2 rfp3 VSS rppd w=10u l=38.24u b=0
xrfp4 rfp3 OUTP VSS rppd w=10u l=38.24u b=0
xrfn1 SUMN rfn1 VSS rppd w=10u l=38.24u b=0
xrfn2 rfn1 rfn2 VSS rppd w=10u l=38.24u b=0
xrfn3 rfn2 rfn3 VSS rppd w=10u l=38.24u b=0
xrfn4 rfn3 OUTN VSS rppd w=10u l=38.24u b=0

.ends feedback
