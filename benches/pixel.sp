pixel: eight held samples across +-0.8 V at 5 MS/s, fast mode
* ==============================================================================
* pixel.sp    held pixel samples against the CDS input
* ==============================================================================
.include benches/common/io.spice
.include cells/core.spice
.include cells/mysardrive.spice
.option method=gear reltol=1e-4

* bottom = 0 holds the bottom-plate switch closed (top-plate sampling)
.param bottom=1

* ------------------------------------------------------------------------------
* Supplies and speed
* ------------------------------------------------------------------------------
vdd   vdd   0 {vdd}
vddd  vddd  0 {vddd}
vspd  spdin 0 {vddd}
rspd  spdin speed 1k

* ------------------------------------------------------------------------------
* CDS: one value per 200 ns frame, full-scale jumps between frames
* ------------------------------------------------------------------------------
vcp   cp 0 pwl(0 1.2 200n 1.2 201n 0.8 400n 0.8 401n 1.6 600n 1.6 601n 0.914286 800n 0.914286 801n 1.48571 1000n 1.48571 1001n 1.02857 1200n 1.02857 1201n 1.37143 1400n 1.37143 1401n 1.14286 1600n 1.14286 1601n 1.25714)
vcn   cn 0 pwl(0 1.2 200n 1.2 201n 1.6 400n 1.6 401n 0.8 600n 0.8 601n 1.48571 800n 1.48571 801n 0.914286 1000n 0.914286 1001n 1.37143 1200n 1.37143 1201n 1.02857 1400n 1.02857 1401n 1.25714 1600n 1.25714 1601n 1.14286)
xsrc  cp cn inp inn cds_source

xdut  vdd 0 vddd speed inp inn outp outn mysardrive
.param spd=1
.include benches/common/nodeset.spice

* ------------------------------------------------------------------------------
* Sampling array: 80 ns track from each CDS edge, bottom opens 2 ns early
* ------------------------------------------------------------------------------
xlp   outp tp bp vdd 0 pht phtb phb sar_load
xln   outn tn bn vdd 0 pht phtb phb sar_load
vpht  pht  0 pulse(0 {vdd} 0 1n 1n 79n 200n)
vphtb phtb 0 pulse({vdd} 0 0 1n 1n 79n 200n)
vphb  phb  0 pulse({vdd*(1-bottom)} {vdd} 0 1n 1n 77n 200n)

* ------------------------------------------------------------------------------
* Conversion stand-in
* ------------------------------------------------------------------------------
* While the top switch is open, each top plate is driven until its bottom
* plate is back at ground, where the converter ends its search. The held
* sample is then the charge frozen when the bottom-plate switch opened. On
* floating plates it would also count the top switch's channel charge that
* reaches them through the bottom plate's parasitic, which the converter
* never sees. The drive is off with the bottom switch held closed.
bconvp tp 0 i={1e-8*bottom}*(v(tp)+1e4*v(bp))*v(phtb)/v(vdd)
bconvn tn 0 i={1e-8*bottom}*(v(tn)+1e4*v(bn))*v(phtb)/v(vdd)

.control
tran 0.1n 1800n
set wr_singlescale
set wr_vecnames
wrdata pixel.txt v(tp) v(bp) v(tn) v(bn) v(cp) v(cn)
.endc
.end
