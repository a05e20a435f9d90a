ref_noise: noise of VREFP - VREFN with VREF's 10 kohm
* ==============================================================================
* ref_noise.sp    integrated span noise from .noise, 1 kHz to 100 MHz
* ==============================================================================
.include cells/refbuf.spice

vdd   vdd   0   {vdd}
vvss  vss   0   0
vrefs vrefs vss dc 1.2 ac 1
rref  vrefs vref 10k

xdut  vdd vss vref vrefp vrefn refbuf

.control
set wr_singlescale
set wr_vecnames
noise v(vrefp,vrefn) vrefs dec 50 1k 100meg
wrdata noise.txt noise1.onoise_spectrum
setplot noise2
let noise_uvrms = 1e6*onoise_total
echo "noise_uvrms = $&noise_uvrms"
.endc
.end
