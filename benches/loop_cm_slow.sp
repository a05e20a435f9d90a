loop_cm_slow: common-mode loop gain by double injection, slow mode
* ==============================================================================
* loop_cm_slow.sp    slow-mode common-mode loop probe for mismatch runs
* ==============================================================================
* The top cell is rebuilt here from its blocks so that the probes cut the
* output nets between the core pins and the feedback network, the sense
* pins and the array; every loop then passes through a probe.
.include benches/common/io.spice
.include cells/core.spice

* speed, injection and array switch
.param spd=0 vinj=1 iinj=0 nside=1 top=1

vdd   vdd   0 {vdd}
vddd  vddd  0 {vddd}
vspd  spdin 0 {spd*vddd}
rspd  spdin speed 1k

vcp   cp 0 1.2
vcn   cn 0 1.2
xsrc  cp cn inp inn cds_source

* ------------------------------------------------------------------------------
* Driver, as in the top cell, with the core outputs on coutp and coutn
* ------------------------------------------------------------------------------
xbias  vdd 0 vbn vbnp vcn vbnc bias
xshift vdd 0 vddd speed spd spdb shifter
xcore  vdd 0 sump sumn coutp coutn outp outn spd spdb vbn vbnp vcn vbnc core
xfb    inp inn sump sumn outp outn 0 feedback
cwsp   sump 0 15f
cwsn   sumn 0 15f
cwop   outp 0 30f
cwon   outn 0 30f
cwspd  spd  0 20f
cwspdb spdb 0 20f
cwvbn  vbn  0 20f
cwvbnp  vbnp  0 20f
cwvcn  vcn  0 20f
cwvbnc  vbnc  0 20f

* operating-point hint: the shifter latch, the speed switches it drives,
* the bias start-up, the reference lines and the outputs converge poorly
* together from a cold start. VBN and VCN sit lower in slow mode.
.nodeset v(spd)={spd*vdd} v(spdb)={(1-spd)*vdd}
+ v(xshift.slow)={(1-spd)*vdd} v(xshift.fast)={spd*vdd} v(xbias.sense)={vdd}
+ v(outp)={vdd/2} v(outn)={vdd/2}
+ v(vbn)={0.8-0.13*(1-spd)} v(vbnp)=0.8 v(vcn)={1.1-0.11*(1-spd)} v(vbnc)=0.8

* ------------------------------------------------------------------------------
* Probes
* ------------------------------------------------------------------------------
vprobep outp coutp dc 0 ac {vinj}
vproben outn coutn dc 0 ac {vinj*nside}
iinjp   0    outp  dc 0 ac {iinj}
iinjn   0    outn  dc 0 ac {iinj*nside}

* array, top switch closed (top = 1) or open
xlp   outp tp bp vdd 0 pht phtb vdd sar_load
xln   outn tn bn vdd 0 pht phtb vdd sar_load
vpht  pht  0 {top*vdd}
vphtb phtb 0 {(1-top)*vdd}

* DAC stand-in: an open array holds its top plates at a reference, as it
* does while converting. Left to the 100 Gohm leakage, each plate and the
* node behind the capacitor model's 55 mohm form a pair joined by 18 S but
* held by picosiemens, and Newton and every stepping fail at ss_cold.
sdacp tp 0 phtb 0 dac
sdacn tn 0 phtb 0 dac
.model dac sw vt={vdd/2} vh=0 ron=100 roff=1e12

.control
set wr_singlescale
set wr_vecnames
foreach topval 1 0
  set switch = closed
  if $topval < 0.5
    set switch = open
  end
  alterparam top = $topval
  alterparam vinj = 1
  alterparam iinj = 0
  reset
  ac dec 40 1 2g
  wrdata cm_slow_{$switch}_v.txt v(outp) v(outn) i(vprobep) i(vproben)
  alterparam vinj = 0
  alterparam iinj = 1
  reset
  ac dec 40 1 2g
  wrdata cm_slow_{$switch}_i.txt v(outp) v(outn) i(vprobep) i(vproben)
end
.endc
.end
