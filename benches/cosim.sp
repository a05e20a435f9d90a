cosim: mode controller in d_cosim, fast to slow and back, held samples
* ==============================================================================
* cosim.sp    mode controller driving the driver and sampling array
* ==============================================================================
.include benches/common/io.spice
.include "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
.include cells/core.spice
.include cells/mysardrive.spice
.option method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vdd   vdd   0 {vdd}
vddd  vddd  0 {vddd}

* ------------------------------------------------------------------------------
* Clock, reset and speed request
* ------------------------------------------------------------------------------
* 100 MHz bit clock. The request is asynchronous to it: fast from reset,
* slow from 2063 ns and fast again from 5783 ns, each just after the eighth
* valid track start of its segment.
vclk  clkin 0 pulse(0 {vddd} 5n 1n 1n 4n 10n)
vrst  rstin 0 pwl(0 0 2n 0 3n {vddd})
vreq  reqin 0 pwl(0 {vddd} 2063n {vddd} 2064n 0 5783n 0 5784n {vddd})

* One threshold and no unknown band between in_low and in_high: Icarus
* takes 0-x-1 as two rising edges, so a band would double the clock.
aadc  [clkin rstin reqin] [clk rst_n speed_req] logic_in
.model logic_in adc_bridge in_low={vddd/2} in_high={vddd/2}
+ rise_delay=10p fall_delay=10p

* ------------------------------------------------------------------------------
* Mode controller and CDS pattern (Icarus)
* ------------------------------------------------------------------------------
actl  [clk rst_n speed_req] [dspeed dtrack dready dcode2 dcode1 dcode0] controller
.model controller d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/cosim/driver_cosim.vvp"] delay=10p

* top switch 2 ns behind the bottom switch, both ways
atop  dtrack dtop  top_delay
atopb dtrack dtopb top_delay_inverted
.model top_delay          d_buffer   rise_delay=2n fall_delay=2n
.model top_delay_inverted d_inverter rise_delay=2n fall_delay=2n

* SPEED is a register output: 0.2 ns edges into a kit buffer on VDDD
adacr [dspeed] [spdreg] register_level
adacd [dready] [ready] vddd_level
adaca [dtrack dtop dtopb] [track pht phtb] vdd_level
adacc [dcode2 dcode1 dcode0] [code2 code1 code0] unit_level
.model register_level dac_bridge out_low=0 out_high={vddd} t_rise=0.2n t_fall=0.2n
.model vddd_level     dac_bridge out_low=0 out_high={vddd} t_rise=1n   t_fall=1n
.model vdd_level      dac_bridge out_low=0 out_high={vdd}  t_rise=1n   t_fall=1n
.model unit_level     dac_bridge out_low=0 out_high=1      t_rise=1n   t_fall=1n

xspd  speed spdreg vddd 0 sg13g2_buf_2

* ------------------------------------------------------------------------------
* Driver
* ------------------------------------------------------------------------------
* CDS stand-in: code 0 to 7 is -0.8 V to +0.8 V differential at 1.2 V
bcp   cp 0 v=1.2 + 0.4*((4*v(code2) + 2*v(code1) + v(code0))*2/7 - 1)
bcn   cn 0 v=1.2 - 0.4*((4*v(code2) + 2*v(code1) + v(code0))*2/7 - 1)
xsrc  cp cn inp inn cds_source

xdut  vdd 0 vddd speed inp inn outp outn mysardrive
* SPEED is low from reset until the start-up count has expired
.param spd=0
.include benches/common/nodeset.spice

* ------------------------------------------------------------------------------
* Sampling array
* ------------------------------------------------------------------------------
xlp   outp tp bp vdd 0 pht phtb track sar_load
xln   outn tn bn vdd 0 pht phtb track sar_load

* ------------------------------------------------------------------------------
* Conversion stand-in
* ------------------------------------------------------------------------------
* As in the pixel bench: while the top switch is open, each top plate is
* driven until its bottom plate is back at ground.
bconvp tp 0 i=1e-8*(v(tp)+1e4*v(bp))*v(phtb)/v(vdd)
bconvn tn 0 i=1e-8*(v(tn)+1e4*v(bn))*v(phtb)/v(vdd)

.control
* Without its .vvp, d_cosim runs on with every output at 0 or hangs, so
* the run stops here first.
set vvp_built = `test -s $ROOT/build/cosim/driver_cosim.vvp && echo 1 || echo 0`
if $vvp_built = 0
  echo Error: build/cosim/driver_cosim.vvp is missing
  quit 1
end

* XSPICE lowers trtol to 1 once an A device is in the circuit. The driver's
* other benches run at the default of 7, which this keeps.
set xtrtol=7

* the last valid sample is read at 8006 ns, 110 ns into its hold phase
save v(tp) v(bp) v(tn) v(bn) v(cp) v(cn) v(track) v(ready)
tran 0.2n 8010n

set wr_singlescale
set wr_vecnames
wrdata cosim.txt v(tp) v(bp) v(tn) v(bn) v(cp) v(cn) v(track) v(ready)
.endc
.end
