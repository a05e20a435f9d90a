mode_change: SPEED toggled in a hold phase, fast to slow and back
* ==============================================================================
* mode_change.sp    output recovery after each speed change
* ==============================================================================
.include benches/common/io.spice
.include cells/core.spice
.include cells/mysardrive.spice
.option method=gear reltol=1e-4

vdd   vdd   0 {vdd}
vddd  vddd  0 {vddd}

* fast, slow from 1080 ns, fast again from 3080 ns (hold-phase starts)
vspd  spdin 0 pwl(0 {vddd} 1080n {vddd} 1081n 0 3080n 0 3081n {vddd})
rspd  spdin speed 1k

* held input, -0.4 V at the output
vcp   cp 0 1.4
vcn   cn 0 1.0
xsrc  cp cn inp inn cds_source

xdut  vdd 0 vddd speed inp inn outp outn mysardrive
.param spd=1
.include benches/common/nodeset.spice

* The array stays in track so that the figure is the driver's own recovery.
* Clocked, every track start kicks the output by a few mV as the capacitors
* reconnect, which hides a 1 mV band.
xlp   outp tp bp vdd 0 vdd 0 vdd sar_load
xln   outn tn bn vdd 0 vdd 0 vdd sar_load

.control
tran 0.2n 5000n
set wr_singlescale
set wr_vecnames
wrdata mode.txt v(outp) v(outn)
.endc
.end
