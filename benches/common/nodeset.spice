* ==============================================================================
* nodeset.spice    operating-point hint for benches around xdut
* ==============================================================================
* The shifter latch, the speed switches it drives, the bias start-up, the
* reference lines and the class-AB gates converge poorly together from a
* cold start. The levels are those of tt in each mode, taken relative to
* the rail they hang from. The deck defines spd, 1 for fast mode and 0 for
* slow.
.param ns_fast=spd ns_slow={1-spd}
.nodeset v(xdut.spd)={spd*vdd} v(xdut.spdb)={(1-spd)*vdd}
+ v(xdut.xshift.slow)={(1-spd)*vdd} v(xdut.xshift.fast)={spd*vdd}
+ v(xdut.xbias.sense)={vdd}
+ v(outp)={vdd/2} v(outn)={vdd/2}
+ v(xdut.sump)={0.6+vdd/4} v(xdut.sumn)={0.6+vdd/4}
+ v(xdut.vbn)={0.82*ns_fast+0.68*ns_slow} v(xdut.vbnp)={0.99*ns_fast+0.78*ns_slow}
+ v(xdut.vcn)={1.16*ns_fast+1.03*ns_slow} v(xdut.vbnc)={0.99*ns_fast+0.87*ns_slow}
+ v(xdut.xcore.vbp)={vdd-0.92*ns_fast-0.76*ns_slow}
+ v(xdut.xcore.vcp)={vdd-1.37*ns_fast-1.15*ns_slow}
+ v(xdut.xcore.tail)={vdd-1.16*ns_fast-1.26*ns_slow}
+ v(xdut.xcore.gpp)={vdd-0.98*ns_fast-0.82*ns_slow}
+ v(xdut.xcore.gpn)={vdd-0.98*ns_fast-0.82*ns_slow}
+ v(xdut.xcore.gnp)={0.86*ns_fast+0.73*ns_slow} v(xdut.xcore.gnn)={0.86*ns_fast+0.73*ns_slow}
+ v(xdut.xcore.foldn)={0.38*ns_fast+0.33*ns_slow} v(xdut.xcore.foldp)={0.38*ns_fast+0.33*ns_slow}
+ v(xdut.xcore.vbc)={0.85*ns_fast+0.72*ns_slow}
