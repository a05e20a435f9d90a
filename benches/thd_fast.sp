thd_fast: 1.6 Vpp differential tone at 1 MHz on the sampling capacitors
* ==============================================================================
* thd_fast.sp    fast-mode distortion, coherent window after settling
* ==============================================================================
.include benches/common/io.spice
.include cells/core.spice
.include cells/mysardrive.spice
.option method=gear reltol=1e-5

vdd   vdd   0 {vdd}
vddd  vddd  0 {vddd}
vspd  spdin 0 {vddd}
rspd  spdin speed 1k

* 0.4 V peak per side, 0.8 V peak differential
vcp   cp 0 sin(1.2 0.4 1meg 0 0 0)
vcn   cn 0 sin(1.2 -0.4 1meg 0 0 0)
xsrc  cp cn inp inn cds_source

xdut  vdd 0 vddd speed inp inn outp outn mysardrive
.param spd=1
.include benches/common/nodeset.spice

* array switches closed
xlp   outp tp bp vdd 0 vdd 0 vdd sar_load
xln   outn tn bn vdd 0 vdd 0 vdd sar_load

.control
tran 1n 7u 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata thd.txt v(tp) v(bp) v(tn) v(bn)
.endc
.end
