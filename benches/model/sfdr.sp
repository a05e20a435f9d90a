sfdr: long coherent record through the model and the sampling array
* ==============================================================================
* sfdr.sp    held samples of a full-scale tone, one frame timing
* ==============================================================================
.include benches/common/io.spice
.include cells/feedback.spice
.include model/core_model.spice

* frame, track phase, record length and tone cycles; the model bench sets
* them and the stop time, (samples + lead) periods
.param spd=1 period=200n track=80n samples=4096 cycles=1001 lead=4
.param fin={cycles/(samples*period)}

vdd   vdd   0 {vdd}
vspd  spd   0 {spd*vdd}
vspdb spdb  0 {(1-spd)*vdd}

* CDS: 1.6 Vpp differential tone about 1.2 V
vcp   cp 0 sin(1.2 0.4 {fin})
vcn   cn 0 sin(1.2 -0.4 {fin})
xsrc  cp cn inp inn cds_source

xcore vdd 0 sump sumn outp outn outp outn spd spdb vbn vbnp vcn vbnc core
xfb   inp inn sump sumn outp outn 0 feedback

* Array with linear switches (200 ohm top, 50 ohm bottom) on the kit's
* 2 pF capacitor. The record then measures the model's own linearity, and
* 4096 frames take a minute rather than the ten that the kit's switch
* devices cost. Their own distortion is in the transistor benches.
.subckt sar_linear OUT TOP BOT PHT PHB
stop  OUT TOP PHT 0   switch_top
xcs   TOP BOT cap_cmim w=36.5u l=36.5u
sbot  BOT 0   PHB 0   switch_bottom
rlkt  TOP 0   100g
rlkb  BOT 0   100g
.ends sar_linear
.model switch_top    sw vt={vdd/2} vh=0 ron=200 roff=1e12
.model switch_bottom sw vt={vdd/2} vh=0 ron=50  roff=1e12

* array: track from each frame start, bottom plate opens 2 ns early
xlp   outp tp bp pht phb sar_linear
xln   outn tn bn pht phb sar_linear
vpht  pht  0 pulse(0 {vdd} 0 1n 1n {track-1n} {period})
vphtb phtb 0 pulse({vdd} 0 0 1n 1n {track-1n} {period})
vphb  phb  0 pulse(0 {vdd} 0 1n 1n {track-3n} {period})

* conversion stand-in, as in the pixel bench
bconvp tp 0 i=1e-8*(v(tp)+1e4*v(bp))*v(phtb)/v(vdd)
bconvn tn 0 i=1e-8*(v(tn)+1e4*v(bn))*v(phtb)/v(vdd)

.option method=gear reltol=1e-4 interp

.control
set wr_singlescale
set wr_vecnames
tran 10n 820u
wrdata sfdr.txt v(tp) v(bp) v(tn) v(bn)
.endc
.end
