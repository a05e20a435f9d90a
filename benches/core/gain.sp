gain: open-loop DC gain of the core in fast mode, feedback network as its load
* ==============================================================================
* gain.sp    core open-loop gain from two closed-loop operating points
* ==============================================================================
* The driver is rebuilt from its blocks around the core under test. The
* input holds -0.2 V differential, steps to +0.2 V at 1.5 us and holds again;
* the gain is the change of the differential output over the change of the
* differential summing node, each averaged over the last 200 ns of a level.
* The summing nodes move by tens of microvolts: a DC sweep at the default
* tolerances misreads that change at ff_hot, and tighter tolerances stop the
* operating point at ff_cold, so both levels are settled in a transient.
.include benches/common/io.spice
.include cells/core.spice
.include cells/feedback.spice
.include cells/bias.spice
.include cells/shifter.spice

vdd   vdd   0 {vdd}
vddd  vddd  0 {vddd}
vspd  speed 0 {vddd}

.option method=gear reltol=1e-4

* CDS source around 1.2 V, differential level on vdm
vdm   dm    0 pwl(0 -0.2 1.5u -0.2 1.6u 0.2)
bcp   cp    0 v = 1.2 + v(dm) / 2
bcn   cn    0 v = 1.2 - v(dm) / 2
xsrc  cp cn inp inn cds_source

* ------------------------------------------------------------------------------
* Driver, as in the top cell
* ------------------------------------------------------------------------------
xbias  vdd 0 vbn vbnp vcn vbnc bias
xshift vdd 0 vddd speed spd spdb shifter
xcore  vdd 0 sump sumn outp outn outp outn spd spdb vbn vbnp vcn vbnc core
xfb    inp inn sump sumn outp outn 0 feedback

* array, top switches closed
xlp   outp tp bp vdd 0 vdd 0 vdd sar_load
xln   outn tn bn vdd 0 vdd 0 vdd sar_load

* operating-point hint, fast mode: the shifter latch, the bias lines and the
* core's inner nodes, from a converged run at ss_hot; Newton fails at some
* corners without them
.nodeset v(spd)={vdd} v(spdb)=0
+ v(xshift.slow)=0 v(xshift.fast)={vdd} v(xbias.sense)={vdd}
+ v(outp)={vdd/2} v(outn)={vdd/2} v(sump)=1.35 v(sumn)=1.35
+ v(vbn)=0.85 v(vbnp)=1.04 v(vcn)=1.25 v(vbnc)=1.04
+ v(xcore.tail)={vdd-0.93} v(xcore.vbp)={vdd-0.95} v(xcore.vcp)={vdd-1.47}
+ v(xcore.srcn)={vdd-0.41} v(xcore.srcp)={vdd-0.41}
+ v(xcore.gpn)={vdd-1.01} v(xcore.gpp)={vdd-1.01}
+ v(xcore.gnn)=0.92 v(xcore.gnp)=0.92 v(xcore.foldn)=0.42 v(xcore.foldp)=0.42
+ v(xcore.vbc)=0.88 v(xcore.vsp)=1.0 v(xcore.vsn)={vdd-0.98}
+ v(xcore.vcms)={vdd/2} v(xcore.vref)={vdd/2}

.control
set num_threads=1
tran 5n 3u
let dout = v(outp) - v(outn)
let dsum = v(sump) - v(sumn)
meas tran out_low avg dout from=1.3u to=1.5u
meas tran out_high avg dout from=2.8u to=3u
meas tran sum_low avg dsum from=1.3u to=1.5u
meas tran sum_high avg dsum from=2.8u to=3u
let gain = (out_high - out_low) / (sum_high - sum_low)

* the core inverts; a positive ratio is a wrong operating point and fails
if gain < 0
  let gain_db = 20 * log10(-gain)
else
  let gain_db = 0
end
echo "gain_db = $&gain_db"
echo "gain_vv = $&gain"
.endc
.end
