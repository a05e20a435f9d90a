idd: VDD current with idle input, fast and slow mode
* ==============================================================================
* idd.sp    idle supply current in both modes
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

vcp   cp 0 1.2
vcn   cn 0 1.2
xsrc  cp cn inp inn cds_source

xdut  vdd 0 vddd speed inp inn outp outn mysardrive
.include benches/common/nodeset.spice

* array switches closed
xlp   outp tp bp vdd 0 vdd 0 vdd sar_load
xln   outn tn bn vdd 0 vdd 0 vdd sar_load

.control
tran 2n 3u
meas tran ifast avg i(vdd) from=2u to=3u
let fast_ma = -1e3*ifast
echo "fast_ma = $&fast_ma"
alterparam spd=0
reset
tran 2n 3u
meas tran islow avg i(vdd) from=2u to=3u
let slow_ma = -1e3*islow
echo "slow_ma = $&slow_ma"
.endc
.end
