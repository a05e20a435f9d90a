startup: VDD ramps of 1 us and 1 ms with VDDD present, absent and late
* ==============================================================================
* startup.sp    bias start-up, shifter state and output recovery
* ==============================================================================
.include benches/common/io.spice
.include cells/core.spice
.include cells/mysardrive.spice
* Gear of order 2 with a tight truncation-error tolerance cuts the step
* before the shifter latch flips on the 1 ms ramps, where Newton otherwise
* stalled at ss_cold (doc/failures/03-startup-time-step.rst)
.option method=gear reltol=1e-4 maxord=2 trtol=1

* ramp time, VDDD delay and rise, VDDD on, outputs held at VDD until tstuck
.param tramp=1u tdd=0 trd=1u don=1 tstuck=0

vdd   vdd   0 pwl(0 0 {tramp} {vdd})
vddd  vddd  0 pwl(0 0 {tdd} 0 {tdd+trd} {don*vddd})

* The SAR logic holds SPEED low in reset while VDDD ramps and asks for fast
* mode 20 us after VDDD has settled.
vspd  spdin 0 pwl(0 0 {tdd+trd+20u} 0 {tdd+trd+20u+1n} {don*vddd})
rspd  spdin speed 1k

vcp   cp 0 1.2
vcn   cn 0 1.2
xsrc  cp cn inp inn cds_source

xdut  vdd 0 vddd speed inp inn outp outn mysardrive

* array switches closed, gates on the ramping supply
xlp   outp tp bp vdd 0 vdd 0 vdd sar_load
xln   outn tn bn vdd 0 vdd 0 vdd sar_load

* stuck-output case: bench switches tie both outputs to VDD until tstuck
vstk  stk 0 pwl(0 1 {tstuck} 1 {tstuck+1n} 0)
sstp  outp vdd stk 0 stuck
sstn  outn vdd stk 0 stuck
.model stuck sw vt=0.5 vh=0.1 ron=10 roff=1e12

.control
set wr_singlescale
set wr_vecnames

* runs: 1 us and 1 ms ramps; VDDD with VDD, absent, 100 us after VDD
* settles; last, a 1 us ramp with the outputs held at VDD for 3 us.
* VDD is in range from 99 % of its final value.
let ramp  = vector(7)
let mode  = vector(7)
let ramp[0] = 1e-6
let ramp[1] = 1e-3
let ramp[2] = 1e-6
let ramp[3] = 1e-3
let ramp[4] = 1e-6
let ramp[5] = 1e-3
let ramp[6] = 1e-6
let mode[0] = 0
let mode[1] = 0
let mode[2] = 1
let mode[3] = 1
let mode[4] = 2
let mode[5] = 2
let mode[6] = 3

* worst cases are kept in control variables, which outlive each run's plot
set iref_ua = 1e9
set ready_us = 0
set vocm_err_mv = 0
let k = 0
while k < 7
  let tr = ramp[k]
  let md = mode[k]
  let tread = tr + 10e-6
  let tlate = tr + 100e-6
  let tdd = 0
  let trd = tr
  * 0.25 us steps on the 1 ms ramp, where 1 us and then 0.5 us stalled
  * the solver at ss_cold as the shifter latch flipped (0.5 us ran while a
  * 1 Tohm node shunt was in place); a 1 us ramp needs 100 ns or the
  * solver stalls when the bias loop snaps on
  let tmax = 0.25e-6
  if tr < 10e-6
    let tmax = 100e-9
  end
  alterparam tramp = $&tr
  alterparam don = 1
  alterparam tstuck = 0
  if md = 1
    alterparam don = 0
  end
  if md = 2
    let tdd = tlate
    let trd = 1e-6
  end
  if md = 3
    alterparam tstuck = 3e-6
  end
  alterparam tdd = $&tdd
  alterparam trd = $&trd
  let tspd = tdd + trd + 20e-6
  let tstop = tspd + 20e-6

  * reset drops the save list, so it is given again for every run
  reset
  save v(vdd) v(outp) v(outn) v(xdut.spd) @n.xdut.xbias.xmc1.nsg13_hv_pmos[ids]
  tran 10n $&tstop 0 $&tmax

  let iref = @n.xdut.xbias.xmc1.nsg13_hv_pmos[ids]
  let vcm = (v(outp) + v(outn))/2 - v(vdd)/2
  let vdm = v(outp) - v(outn)
  wrdata startup_{$&k}.txt v(vdd) iref v(outp) v(outn)
  let tend = tstop - 2e-6
  let tpre = tspd - 2e-6
  meas tran vddend find v(vdd) at=$&tend
  let vddin = 0.99*vddend
  meas tran tin when v(vdd)=$&vddin rise=1
  meas tran ir find iref at=$&tread
  meas tran spdread find v(xdut.spd) at=$&tread
  meas tran spdend find v(xdut.spd) at=$&tend
  meas tran cmend avg vcm from=$&tend to=$&tstop
  meas tran irpre avg iref from=$&tpre to=$&tspd
  meas tran cmpre avg vcm from=$&tpre to=$&tspd
  meas tran dmpre avg vdm from=$&tpre to=$&tspd
  echo "run $&k: iref_ua $&ir spd at read $&spdread spd at end $&spdend"

  * Readiness is judged before the fast-mode request, which is a mode change.
  * The errors are forced high outside [tin, tspd], so each has a last
  * crossing inside it; the common mode is taken against VDD/2, which still
  * moves on the 1 ms ramp.
  let outside = (time lt tin) + (time gt tspd)
  let ecm = abs(vcm - cmpre) + outside
  let edm = abs(vdm - dmpre) + outside
  let eir = abs(iref/irpre - 1) + outside
  meas tran tcm when ecm=2m fall=last
  meas tran tdm when edm=1m fall=last
  meas tran tir when eir=0.01 fall=last

  let ir_ua = 1e6*ir
  if ir_ua < $iref_ua
    set iref_ua = "$&ir_ua"
  end
  let cmerr = 1e3*abs(cmend)
  if cmerr > $vocm_err_mv
    set vocm_err_mv = "$&cmerr"
  end
  let rdy = 1e6*(tcm - tin)
  if tdm > tcm
    let rdy = 1e6*(tdm - tin)
  end
  if tir - tin > rdy/1e6
    let rdy = 1e6*(tir - tin)
  end
  if rdy > $ready_us
    set ready_us = "$&rdy"
  end
  echo "run $&k: ready after $&rdy us, output common mode error $&cmerr mV"
  if md = 2
    set spd_late_before_v = "$&spdread"
    set spd_late_after_v = "$&spdend"
  end
  if md = 1
    set spd_absent_v = "$&spdend"
  end
  let k = k + 1
end

echo "iref_ua = $iref_ua"
echo "vocm_err_mv = $vocm_err_mv"
echo "ready_us = $ready_us"
echo "spd_absent_v = $spd_absent_v"
echo "spd_late_before_v = $spd_late_before_v"
echo "spd_late_after_v = $spd_late_after_v"
.endc
.end
