* ==============================================================================
* nodeset.spice    operating-point hint for benches around xdut
* ==============================================================================
* The shifter latch, the speed switches it drives, the bias start-up, the
* reference lines and the outputs converge poorly together from a cold
* start. The deck defines spd, 1 for fast mode and 0 for slow.
.nodeset v(xdut.spd)={spd*vdd} v(xdut.spdb)={(1-spd)*vdd}
+ v(xdut.xshift.slow)={(1-spd)*vdd} v(xdut.xshift.fast)={spd*vdd}
+ v(xdut.xbias.sense)={vdd}
+ v(outp)={vdd/2} v(outn)={vdd/2}
+ v(xdut.vbn)=0.8 v(xdut.vbnp)=0.8 v(xdut.vcn)=1.1 v(xdut.vbnc)=0.8
