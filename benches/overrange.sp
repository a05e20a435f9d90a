overrange: in-range samples after +-2.0 V overrange samples, fast mode
* ==============================================================================
* overrange.sp    recovery of held samples after an overrange
* ==============================================================================
.include benches/common/io.spice
.include cells/core.spice
.include cells/mysardrive.spice
.option method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Supplies and speed
* ------------------------------------------------------------------------------
vdd   vdd   0 {vdd}
vddd  vddd  0 {vddd}
vspd  spdin 0 {vddd}
rspd  spdin speed 1k

* ------------------------------------------------------------------------------
* CDS: one differential value per 200 ns frame
* ------------------------------------------------------------------------------
*   frame   0    1    2    3    4    5    6    7    8    9
*   input   0  -0.8 +0.8 +2.0 -0.8 -0.4 +0.4 -2.0 +0.8   0   V
vcp   cp 0 pwl(0 1.2 200n 1.2 201n 0.8 400n 0.8 401n 1.6 600n 1.6 601n 2.2 800n 2.2 801n 0.8
+ 1000n 0.8 1001n 1.0 1200n 1.0 1201n 1.4 1400n 1.4 1401n 0.2 1600n 0.2 1601n 1.6 1800n 1.6 1801n 1.2)
vcn   cn 0 pwl(0 1.2 200n 1.2 201n 1.6 400n 1.6 401n 0.8 600n 0.8 601n 0.2 800n 0.2 801n 1.6
+ 1000n 1.6 1001n 1.4 1200n 1.4 1201n 1.0 1400n 1.0 1401n 2.2 1600n 2.2 1601n 0.8 1800n 0.8 1801n 1.2)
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
vphb  phb  0 pulse(0 {vdd} 0 1n 1n 77n 200n)

* ------------------------------------------------------------------------------
* Conversion stand-in
* ------------------------------------------------------------------------------
* As in the pixel bench: while the top switch is open, each top plate is
* driven until its bottom plate is back at ground, so the held sample is
* the charge frozen when the bottom-plate switch opened.
bconvp tp 0 i=1e-8*(v(tp)+1e4*v(bp))*v(phtb)/v(vdd)
bconvn tn 0 i=1e-8*(v(tn)+1e4*v(bn))*v(phtb)/v(vdd)

.control
tran 0.1n 2000n
set wr_singlescale
set wr_vecnames
wrdata overrange.txt v(tp) v(bp) v(tn) v(bn) v(cp) v(cn)
.endc
.end
