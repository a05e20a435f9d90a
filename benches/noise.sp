noise: differential output noise, fast mode, source resistance included
* ==============================================================================
* noise.sp    integrated output noise from .noise, 1 kHz to 100 MHz
* ==============================================================================
.include benches/common/io.spice
.include cells/core.spice
.include cells/mysardrive.spice

vdd   vdd   0 {vdd}
vddd  vddd  0 {vddd}
vspd  spdin 0 {vddd}
rspd  spdin speed 1k

vcp   cp 0 dc 1.2 ac 1
vcn   cn 0 1.2
xsrc  cp cn inp inn cds_source

xdut  vdd 0 vddd speed inp inn outp outn mysardrive
.param spd=1
.include benches/common/nodeset.spice

* array switches closed, as in the track phase
xlp   outp tp bp vdd 0 vdd 0 vdd sar_load
xln   outn tn bn vdd 0 vdd 0 vdd sar_load

.control
set wr_singlescale
set wr_vecnames
noise v(outp,outn) vcp dec 50 1k 100meg
wrdata noise.txt noise1.onoise_spectrum
setplot noise2
let vout_uvrms = 1e6*onoise_total
echo "vout_uvrms = $&vout_uvrms"
.endc
.end
