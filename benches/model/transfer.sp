transfer: DC transfer of the driver over and beyond its swing, both modes
* ==============================================================================
* transfer.sp    differential output and summing-node error against input
* ==============================================================================
.include benches/common/io.spice
.include cells/core.spice
.include cells/mysardrive.spice

* The summing-node error is tens of microvolts at full scale, so the
* solver's tolerance is taken well below it.
.option reltol=1e-6 vntol=1e-10 abstol=1e-15

.param spd=1

vdd   vdd   0 {vdd}
vddd  vddd  0 {vddd}
vspd  spdin 0 {spd*vddd}
rspd  spdin speed 1k

* differential input about the CDS common mode, v(dif) - v(neg)
vdif  dif 0 0
vneg  neg 0 0
bcp   cp 0 v=1.2+(v(dif)-v(neg))/2
bcn   cn 0 v=1.2-(v(dif)-v(neg))/2
xsrc  cp cn inp inn cds_source

xdut  vdd 0 vddd speed inp inn outp outn mysardrive
.include benches/common/nodeset.spice

xlp   outp tp bp vdd 0 vdd 0 vdd sar_load
xln   outn tn bn vdd 0 vdd 0 vdd sar_load

* Each mode is swept from zero outward, up with vdif and down with vneg,
* so that every point starts from its converged neighbour: a sweep that
* began at -4.4 V needed its first point from nothing, with the outputs
* against the rails, and it failed there in slow mode at ss_cold.
.control
set wr_singlescale
set wr_vecnames
dc vdif 0 4.4 0.05
wrdata transfer_fast_up.txt v(outp) v(outn) v(xdut.sump) v(xdut.sumn)
dc vneg 0 4.4 0.05
wrdata transfer_fast_down.txt v(outp) v(outn) v(xdut.sump) v(xdut.sumn)
alterparam spd = 0
reset
dc vdif 0 4.4 0.05
wrdata transfer_slow_up.txt v(outp) v(outn) v(xdut.sump) v(xdut.sumn)
dc vneg 0 4.4 0.05
wrdata transfer_slow_down.txt v(outp) v(outn) v(xdut.sump) v(xdut.sumn)
.endc
.end
