* ==============================================================================
* mysardrive.spice    top cell: unity-gain inverting ADC driver
* ==============================================================================

.subckt mysardrive VDD VSS VDDD SPEED INP INN OUTP OUTN

xbias  VDD VSS vbn vbnp vcn vbnc bias
xshift VDD VSS VDDD SPEED spd spdb shifter
xcore  VDD VSS sump sumn OUTP OUTN OUTP OUTN spd spdb vbn vbnp vcn vbnc core
xfb    INP INN sump sumn OUTP OUTN VSS feedback

* wire loads
cwsp   sump VSS 15f
cwsn   sumn VSS 15f
cwop   OUTP VSS 30f
cwon   OUTN VSS 30f
cwspd  spd  VSS 20f
cwspdb spdb VSS 20f
cwvbn  vbn  VSS 20f
cwvbnp  vbnp  VSS 20f
cwvcn  vcn  VSS 20f
cwvbnc  vbnc  VSS 20f

.ends mysardrive
