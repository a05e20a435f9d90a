gain: open-loop DC gain of the core in fast mode, feedback network as its load
* ==============================================================================
* gain.sp    core open-loop gain from two closed-loop operating points
* ==============================================================================
* The driver is rebuilt from its blocks around the core under test. The
* input steps from -0.2 V to +0.2 V differential; the gain is the change of
* the differential output over the change of the differential summing node.
.include benches/common/io.spice
.include cells/core.spice
.include cells/feedback.spice
.include cells/bias.spice
.include cells/shifter.spice

* The summing nodes move by tens of microvolts, so the tolerances sit far
* below the defaults.
.option method=gear reltol=1e-6 vntol=1e-9 abstol=1e-14

vdd   vdd   0 {vdd}
vddd  vddd  0 {vddd}
vspd  speed 0 {vddd}

* CDS source around 1.2 V, differential level on vdm
vdm   dm    0 0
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

* operating-point hint, fast mode
.nodeset v(spd)={vdd} v(spdb)=0
+ v(xshift.slow)=0 v(xshift.fast)={vdd} v(xbias.sense)={vdd}
+ v(outp)={vdd/2} v(outn)={vdd/2}
+ v(vbn)=0.8 v(vbnp)=0.8 v(vcn)=1.1 v(vbnc)=0.8

.control
set num_threads=1
dc vdm -0.2 0.2 0.4
let dout = v(outp) - v(outn)
let dsum = v(sump) - v(sumn)
let gain = (dout[1] - dout[0]) / (dsum[1] - dsum[0])
let gain_db = 20 * log10(abs(gain))
echo "gain_db = $&gain_db"
echo "gain_sign = $&gain"
.endc
.end
