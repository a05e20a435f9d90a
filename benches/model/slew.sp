slew: 2 V differential output steps into the closed sampling array, both modes
* ==============================================================================
* slew.sp    output slew rate of the driver, fast and slow mode
* ==============================================================================
.include benches/common/io.spice
.include cells/core.spice
.include cells/mysardrive.spice
.option method=gear reltol=1e-4

.param spd=1

vdd   vdd   0 {vdd}
vddd  vddd  0 {vddd}
vspd  spdin 0 {spd*vddd}
rspd  spdin speed 1k

* CDS: -1 V, +1 V at 100 ns, -1 V at 400 ns
vcp   cp 0 pwl(0 0.7 100n 0.7 101n 1.7 400n 1.7 401n 0.7)
vcn   cn 0 pwl(0 1.7 100n 1.7 101n 0.7 400n 0.7 401n 1.7)
xsrc  cp cn inp inn cds_source

xdut  vdd 0 vddd speed inp inn outp outn mysardrive
.include benches/common/nodeset.spice

* array tracking throughout
xlp   outp tp bp vdd 0 vdd 0 vdd sar_load
xln   outn tn bn vdd 0 vdd 0 vdd sar_load

.control
set wr_singlescale
set wr_vecnames
tran 0.5n 700n
wrdata slew_fast.txt v(outp) v(outn)
alterparam spd = 0
reset
tran 0.5n 700n
wrdata slew_slow.txt v(outp) v(outn)
.endc
.end
