ref_startup: span after VDD ramps of 1 us and 1 ms
* ==============================================================================
* ref_startup.sp    start-up of the span from VDD ramps
* ==============================================================================
* The 1 ms ramp runs with a 1 us step and the 1 us ramp on its own, as the
* driver's start-up bench does.
.include cells/refbuf.spice
.option method=gear reltol=1e-4 maxord=2 trtol=1

.param ramp=1u

vdd   vdd   0   pwl(0 0 10n 0 {10n+ramp} {vdd})
vvss  vss   0   0
vrefs vrefs vss 1.2
rref  vrefs vref 10k

xdut  vdd vss vref vrefp vrefn refbuf

.control
set wr_singlescale
set wr_vecnames
tran 2n 25u 0 20n uic
wrdata ramp_1us.txt v(vdd) v(vrefp) v(vrefn)
alterparam ramp=1m
reset
tran 1u 1.03m 0 1u uic
wrdata ramp_1ms.txt v(vdd) v(vrefp) v(vrefn)
.endc
.end
