bias start-up from 1 us and 1 ms VDD ramps
* ==============================================================================
* bias_startup.sp    bias start-up over two VDD ramps
* ==============================================================================
.include cells/bias.spice
.option method=gear reltol=1e-4

.param ramp=1u
vsupply vdd 0 pwl(0 0 {ramp} {vdd})
xdut    vdd 0 vbn vbnp vcn vbnc bias

* ------------------------------------------------------------------------------
* core diode loads
* ------------------------------------------------------------------------------
vmeter1 vbn d1 0
vmeter2 vbnp d2 0
vmeter3 vcn d3 0
vmeter4 vbnc d4 0
xload1  d1  d1 0 0 sg13_hv_nmos w=8u l=2u ng=2
xload2  d2  d2 0 0 sg13_hv_nmos w=8u l=2u ng=2
xload3  d3  d3 0 0 sg13_hv_nmos w=8u l=2u ng=2
xload4  d4  d4 0 0 sg13_hv_nmos w=8u l=2u ng=2

.control
* The failure count is made before the first analysis, so every plot shares it.
let failures = 0
save v(vdd) v(xdut.sense) i(vmeter1) @n.xdut.xmref.nsg13_hv_nmos[ids] @n.xdut.xmkick.nsg13_hv_pmos[ids]

* ------------------------------------------------------------------------------
* 1 us ramp
* ------------------------------------------------------------------------------
tran 10n 11u
let iref   = @n.xdut.xmref.nsg13_hv_nmos[ids]
let ikick  = @n.xdut.xmkick.nsg13_hv_pmos[ids]
let last   = length(time) - 1
let iref_fast_ramp_ua       = iref[last] * 1e6
let iout_fast_ramp_ua       = i(vmeter1)[last] * 1e6
let startup_leak_fast_na    = abs(ikick[last]) * 1e9
let sense_fast_v            = vdd[last] - v(xdut.sense)[last]

* The start time is preset to -1 because a failed meas keeps its old value.
let start_fast_s = -1
meas tran start_fast_s when iref=1e-6 rise=1
if start_fast_s < 0
  echo "error: the loop did not reach 1 uA after the 1 us ramp"
  let failures = failures + 1
end
let start_fast_us = start_fast_s * 1e6

* ------------------------------------------------------------------------------
* 1 ms ramp at 1 us maximum step
* ------------------------------------------------------------------------------
alterparam ramp=1m
reset
save v(vdd) v(xdut.sense) i(vmeter1) @n.xdut.xmref.nsg13_hv_nmos[ids] @n.xdut.xmkick.nsg13_hv_pmos[ids]
tran 1u 1.01m 0 1u
let iref   = @n.xdut.xmref.nsg13_hv_nmos[ids]
let ikick  = @n.xdut.xmkick.nsg13_hv_pmos[ids]
let last   = length(time) - 1
let iref_slow_ramp_ua       = iref[last] * 1e6
let iout_slow_ramp_ua       = i(vmeter1)[last] * 1e6
let startup_leak_slow_na    = abs(ikick[last]) * 1e9
let sense_slow_v            = vdd[last] - v(xdut.sense)[last]

let start_slow_s = -1
meas tran start_slow_s when iref=1e-6 rise=1
if start_slow_s < 0
  echo "error: the loop did not reach 1 uA during the 1 ms ramp"
  let failures = failures + 1
end
let start_slow_us = start_slow_s * 1e6
let vdd_at_start_v = v(vdd)[last] * start_slow_us / 1000

* ------------------------------------------------------------------------------
* figures
* ------------------------------------------------------------------------------
let iref_fast_ramp_ua    = tran1.iref_fast_ramp_ua
let iout_fast_ramp_ua    = tran1.iout_fast_ramp_ua
let startup_leak_fast_na = tran1.startup_leak_fast_na
let sense_fast_v         = tran1.sense_fast_v
let start_fast_us        = tran1.start_fast_us

let iref_ua = iref_fast_ramp_ua
if iref_slow_ramp_ua < iref_ua
  let iref_ua = iref_slow_ramp_ua
end
let startup_leak_na = startup_leak_fast_na
if startup_leak_slow_na > startup_leak_na
  let startup_leak_na = startup_leak_slow_na
end

echo "iref_fast_ramp_ua = $&iref_fast_ramp_ua"
echo "iref_slow_ramp_ua = $&iref_slow_ramp_ua"
echo "iref_ua = $&iref_ua"
echo "iout_fast_ramp_ua = $&iout_fast_ramp_ua"
echo "iout_slow_ramp_ua = $&iout_slow_ramp_ua"
echo "start_fast_us = $&start_fast_us"
echo "start_slow_us = $&start_slow_us"
echo "vdd_at_start_v = $&vdd_at_start_v"
echo "sense_drop_fast_v = $&sense_fast_v"
echo "sense_drop_slow_v = $&sense_slow_v"
echo "startup_leak_fast_na = $&startup_leak_fast_na"
echo "startup_leak_slow_na = $&startup_leak_slow_na"
echo "startup_leak_na = $&startup_leak_na"

* The probe on xmref must read a quarter of each output current.
let mirror_ratio = iout_fast_ramp_ua / iref_fast_ramp_ua
echo "mirror_ratio = $&mirror_ratio"
if abs(mirror_ratio - 4) > 0.2
  echo "error: reference probe does not match the output mirror"
  let failures = failures + 1
end

* A loop left at zero current fails here even if every meas ran.
if iref_ua < 1
  echo "error: reference current below 1 uA after a ramp"
  let failures = failures + 1
end
echo "failures = $&failures"
.endc
.end
