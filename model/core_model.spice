* ==============================================================================
* core_model.spice    Verilog-A macromodel in place of the core
* ==============================================================================
* The bias lines end in resistors near the diode levels of the drawn core,
* so the bias cell keeps its own operating point with nothing to feed.

.subckt core VDD VSS SUMP SUMN OUTP OUTN SENSEP SENSEN SPD SPDB VBN VBNP VCN VBNC
namp  VDD VSS SUMP SUMN OUTP OUTN SENSEP SENSEN SPD mysardrive_amp_card
rvbn  VBN  VSS 80k
rvbnp VBNP VSS 80k
rvcn  VCN  VSS 110k
rvbnc VBNC VSS 80k
.ends core
