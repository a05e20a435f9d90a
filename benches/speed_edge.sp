speed_edge: SPEED from a logic cell at each change, held samples at full scale
* ==============================================================================
* speed_edge.sp    held sample at each SPEED change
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
* Clock and reset
* ------------------------------------------------------------------------------
vclk  clkin 0 pulse(0 {vddd} 5n 1n 1n 4n 10n)
vrst  rstin 0 pwl(0 0 2n 0 3n {vddd})

aadc  [clkin rstin] [clk rst_n] logic_in
.model logic_in adc_bridge in_low={vddd/2} in_high={vddd/2}
+ rise_delay=10p fall_delay=10p

* ------------------------------------------------------------------------------
* Mode controller, requests and input sign (Icarus)
* ------------------------------------------------------------------------------
actl  [clk rst_n] [dspeed dtrack dready dneg] controller
.model controller d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/cosim/speed_edge_cosim.vvp"] delay=10p

atop  dtrack dtop  top_delay
atopb dtrack dtopb top_delay_inverted
.model top_delay          d_buffer   rise_delay=2n fall_delay=2n
.model top_delay_inverted d_inverter rise_delay=2n fall_delay=2n

* SPEED is a register output in the VDDD domain: 0.2 ns edges into a kit
* buffer, whose output edge is faster than the array gates' 1 ns.
adacr [dspeed] [spdreg] register_level
adacd [dready] [ready] vddd_level
adaca [dtrack dtop dtopb] [track pht phtb] vdd_level
adacc [dneg] [neg] unit_level
.model register_level dac_bridge out_low=0 out_high={vddd} t_rise=0.2n t_fall=0.2n
.model vddd_level     dac_bridge out_low=0 out_high={vddd} t_rise=1n   t_fall=1n
.model vdd_level      dac_bridge out_low=0 out_high={vdd}  t_rise=1n   t_fall=1n
.model unit_level     dac_bridge out_low=0 out_high=1      t_rise=1n   t_fall=1n

xspd  speed spdreg vddd 0 sg13g2_buf_2

* ------------------------------------------------------------------------------
* Driver
* ------------------------------------------------------------------------------
* CDS stand-in: +0.8 V differential, -0.8 V while neg is high
bcp   cp 0 v=1.2 + 0.4*(1 - 2*v(neg))
bcn   cn 0 v=1.2 - 0.4*(1 - 2*v(neg))
xsrc  cp cn inp inn cds_source

xdut  vdd 0 vddd speed inp inn outp outn mysardrive
.param spd=0
.include benches/common/nodeset.spice

* ------------------------------------------------------------------------------
* Sampling array and conversion stand-in
* ------------------------------------------------------------------------------
xlp   outp tp bp vdd 0 pht phtb track sar_load
xln   outn tn bn vdd 0 pht phtb track sar_load

bconvp tp 0 i=1e-8*(v(tp)+1e4*v(bp))*v(phtb)/v(vdd)
bconvn tn 0 i=1e-8*(v(tn)+1e4*v(bn))*v(phtb)/v(vdd)

.control
set vvp_built = `test -s $ROOT/build/cosim/speed_edge_cosim.vvp && echo 1 || echo 0`
if $vvp_built = 0
  echo Error: build/cosim/speed_edge_cosim.vvp is missing
  quit 1
end
set xtrtol=7

* the fourth change's sample is read at 3846 ns
save v(tp) v(bp) v(tn) v(bn) v(cp) v(cn) v(track) v(ready) v(speed)
tran 0.2n 3880n

set wr_singlescale
set wr_vecnames
wrdata speed_edge.txt v(tp) v(bp) v(tn) v(bn) v(cp) v(cn) v(track) v(ready) v(speed)
.endc
.end
