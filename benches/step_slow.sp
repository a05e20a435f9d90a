step_slow: 1 V differential step into the sampling array, slow mode
* ==============================================================================
* step_slow.sp    slow-mode step settling on the sampling capacitors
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
vspd  spdin 0 0
rspd  spdin speed 1k

* ------------------------------------------------------------------------------
* CDS: -0.5 V, +0.5 V at 360 ns, -0.5 V at 1420 ns
* ------------------------------------------------------------------------------
vcp   cp 0 pwl(0 0.95 360n 0.95 361n 1.45 1420n 1.45 1421n 0.95)
vcn   cn 0 pwl(0 1.45 360n 1.45 361n 0.95 1420n 0.95 1421n 1.45)
xsrc  cp cn inp inn cds_source

xdut  vdd 0 vddd speed inp inn outp outn mysardrive
.param spd=0
.include benches/common/nodeset.spice

* ------------------------------------------------------------------------------
* Sampling array: hold 300 to 360 ns and 1360 to 1420 ns
* ------------------------------------------------------------------------------
xlp   outp tp bp vdd 0 pht phtb phb sar_load
xln   outn tn bn vdd 0 pht phtb phb sar_load
vpht  pht  0 pwl(0 {vdd} 299n {vdd} 300n 0 360n 0 361n {vdd} 1359n {vdd} 1360n 0 1420n 0 1421n {vdd})
vphtb phtb 0 pwl(0 0 299n 0 300n {vdd} 360n {vdd} 361n 0 1359n 0 1360n {vdd} 1420n {vdd} 1421n 0)
vphb  phb  0 pwl(0 {vdd} 297n {vdd} 298n 0 360n 0 361n {vdd} 1357n {vdd} 1358n 0 1420n 0 1421n {vdd})

.control
tran 0.2n 2420n
set wr_singlescale
set wr_vecnames
wrdata step.txt v(tp) v(bp) v(tn) v(bn)
.endc
.end
