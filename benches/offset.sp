offset: differential output offset with the inputs at common mode
* ==============================================================================
* offset.sp    output offset of one mismatch sample, fast mode
* ==============================================================================
.include benches/common/io.spice
.include cells/core.spice
.include cells/mysardrive.spice
.option method=gear reltol=1e-4

vdd   vdd   0 {vdd}
vddd  vddd  0 {vddd}
vspd  spdin 0 {vddd}
rspd  spdin speed 1k

vcp   cp 0 1.2
vcn   cn 0 1.2
xsrc  cp cn inp inn cds_source

xdut  vdd 0 vddd speed inp inn outp outn mysardrive
.param spd=1
.include benches/common/nodeset.spice

* array switches closed
xlp   outp tp bp vdd 0 vdd 0 vdd sar_load
xln   outn tn bn vdd 0 vdd 0 vdd sar_load

.control
tran 2n 3u
let vdiff = v(outp) - v(outn)
meas tran vos avg vdiff from=2u to=3u
let vout_mv = 1e3*vos
echo "vout_mv = $&vout_mv"
.endc
.end
