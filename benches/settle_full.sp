settle_full: 1.6 V differential step both ways, fast mode
* ==============================================================================
* settle_full.sp    full-scale step settling on the sampling capacitors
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
* CDS: -0.8 V, +0.8 V at 360 ns, -0.8 V at 820 ns
* ------------------------------------------------------------------------------
vcp   cp 0 pwl(0 0.8 360n 0.8 361n 1.6 820n 1.6 821n 0.8)
vcn   cn 0 pwl(0 1.6 360n 1.6 361n 0.8 820n 0.8 821n 1.6)
xsrc  cp cn inp inn cds_source

xdut  vdd 0 vddd speed inp inn outp outn mysardrive
.param spd=1
.include benches/common/nodeset.spice

* ------------------------------------------------------------------------------
* Sampling array: hold 300 to 360 ns and 760 to 820 ns
* ------------------------------------------------------------------------------
xlp   outp tp bp vdd 0 pht phtb phb sar_load
xln   outn tn bn vdd 0 pht phtb phb sar_load
vpht  pht  0 pwl(0 {vdd} 299n {vdd} 300n 0 360n 0 361n {vdd} 759n {vdd} 760n 0 820n 0 821n {vdd})
vphtb phtb 0 pwl(0 0 299n 0 300n {vdd} 360n {vdd} 361n 0 759n 0 760n {vdd} 820n {vdd} 821n 0)
vphb  phb  0 pwl(0 {vdd} 297n {vdd} 298n 0 360n 0 361n {vdd} 757n {vdd} 758n 0 820n 0 821n {vdd})

.control
tran 0.1n 1220n
set wr_singlescale
set wr_vecnames
wrdata step.txt v(tp) v(bp) v(tn) v(bn)
.endc
.end
