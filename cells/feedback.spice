* ==============================================================================
* feedback.spice    rppd input and feedback resistors, both sides
* ==============================================================================
* Every resistor is a series string of one 1 kohm unit (10 um x 38.24 um,
* 382 um2) so that the two sides' Rf/Rin ratios match to the unit's sigma.
* Rin is two units because the CDS source supplies the third kilohm.

.subckt feedback INP INN SUMP SUMN OUTP OUTN VSS

* input resistors, 2 kohm
xrip1 INP  rip1 VSS rppd w=10u l=38.24u b=0
xrip2 rip1 SUMP VSS rppd w=10u l=38.24u b=0
xrin1 INN  rin1 VSS rppd w=10u l=38.24u b=0
xrin2 rin1 SUMN VSS rppd w=10u l=38.24u b=0

* feedback resistors, 3 kohm: the study of doc/design_notes.rst section 10
* chose 3 kohm, which cuts the resistors' noise and the loop's feedback
* attenuation against 4 kohm and keeps idd_slow under its limit
xrfp1 SUMP rfp1 VSS rppd w=10u l=38.24u b=0
xrfp2 rfp1 rfp2 VSS rppd w=10u l=38.24u b=0
xrfp3 rfp2 OUTP VSS rppd w=10u l=38.24u b=0
xrfn1 SUMN rfn1 VSS rppd w=10u l=38.24u b=0
xrfn2 rfn1 rfn2 VSS rppd w=10u l=38.24u b=0
xrfn3 rfn2 OUTN VSS rppd w=10u l=38.24u b=0

.ends feedback
