pixel_slow: eight held samples across +-0.8 V, slow mode, 320 ns track
* ==============================================================================
* pixel_slow.sp    slow-mode held samples against the CDS input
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
vspd  spdin 0 0
rspd  spdin speed 1k

* ------------------------------------------------------------------------------
* CDS: one value per 440 ns frame, full-scale jumps between frames
* ------------------------------------------------------------------------------
vcp   cp 0 pwl(0 1.2 440n 1.2 441n 0.8 880n 0.8 881n 1.6 1320n 1.6 1321n 0.914286 1760n 0.914286 1761n 1.48571 2200n 1.48571 2201n 1.02857 2640n 1.02857 2641n 1.37143 3080n 1.37143 3081n 1.14286 3520n 1.14286 3521n 1.25714)
vcn   cn 0 pwl(0 1.2 440n 1.2 441n 1.6 880n 1.6 881n 0.8 1320n 0.8 1321n 1.48571 1760n 1.48571 1761n 0.914286 2200n 0.914286 2201n 1.37143 2640n 1.37143 2641n 1.02857 3080n 1.02857 3081n 1.25714 3520n 1.25714 3521n 1.14286)
xsrc  cp cn inp inn cds_source

xdut  vdd 0 vddd speed inp inn outp outn mysardrive
.param spd=0
.include benches/common/nodeset.spice

* ------------------------------------------------------------------------------
* Sampling array: 320 ns track and 120 ns hold, bottom opens 2 ns early
* ------------------------------------------------------------------------------
xlp   outp tp bp vdd 0 pht phtb phb sar_load
xln   outn tn bn vdd 0 pht phtb phb sar_load
vpht  pht  0 pulse(0 {vdd} 0 1n 1n 319n 440n)
vphtb phtb 0 pulse({vdd} 0 0 1n 1n 319n 440n)
vphb  phb  0 pulse({vdd*(1-bottom)} {vdd} 0 1n 1n 317n 440n)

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
tran 0.2n 3960n
set wr_singlescale
set wr_vecnames
wrdata pixel.txt v(tp) v(bp) v(tn) v(bn) v(cp) v(cn)
.endc
.end
