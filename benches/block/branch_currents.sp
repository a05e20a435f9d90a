branch_currents: core branch currents from a transient, both modes
* ==============================================================================
* branch_currents.sp    idle branch currents of the core in each mode
* ==============================================================================
.include benches/common/io.spice
.include cells/bias.spice
.include cells/shifter.spice
.include cells/feedback.spice
.include cells/core.spice
.include cells/mysardrive.spice
.option method=gear reltol=1e-4 cshunt=1e-16
.param spd=1

vdd   vdd   0 {vdd}
vddd  vddd  0 {vddd}
vspd  spdin 0 {spd*vddd}
rspd  spdin speed 1k
vcp   cp 0 1.2
vcn   cn 0 1.2
xsrc  cp cn inp inn cds_source
xdut  vdd 0 vddd speed inp inn outp outn mysardrive
xlp   outp tp bp vdd 0 vdd 0 vdd sar_load
xln   outn tn bn vdd 0 vdd 0 vdd sar_load

.control
foreach mode 1 0
  alterparam spd = $mode
  reset
  save v(xdut.sump) v(xdut.xcore.tail) v(xdut.xcore.foldn) v(xdut.xcore.gpn) v(xdut.xcore.gnn) v(outp) @n.xdut.xcore.xmt.nsg13_hv_pmos[ids] @n.xdut.xcore.xm1.nsg13_hv_pmos[ids] @n.xdut.xcore.xmsfn.nsg13_hv_nmos[ids] @n.xdut.xcore.xmscn.nsg13_hv_nmos[ids] @n.xdut.xcore.xmncn.nsg13_hv_nmos[ids] @n.xdut.xcore.xmbn.nsg13_hv_pmos[ids] @n.xdut.xcore.xmfpn.nsg13_hv_pmos[ids] @n.xdut.xcore.xmfnn.nsg13_hv_nmos[ids] @n.xdut.xcore.xmop2.nsg13_hv_pmos[ids] @n.xdut.xcore.xmon2.nsg13_hv_nmos[ids] @n.xdut.xcore.xms1.nsg13_hv_pmos[ids] @n.xdut.xcore.xms3.nsg13_hv_nmos[ids] @n.xdut.xcore.xmct.nsg13_hv_nmos[ids] @n.xdut.xcore.xmdc.nsg13_hv_nmos[ids] @n.xdut.xcore.xdp2.nsg13_hv_pmos[ids] @n.xdut.xcore.xcnt1.nsg13_hv_nmos[ids] @n.xdut.xcore.xcpt.nsg13_hv_pmos[ids]
  tran 2n 3u
  meas tran mt avg @n.xdut.xcore.xmt.nsg13_hv_pmos[ids] from=2u to=3u
  meas tran m1 avg @n.xdut.xcore.xm1.nsg13_hv_pmos[ids] from=2u to=3u
  meas tran msfn avg @n.xdut.xcore.xmsfn.nsg13_hv_nmos[ids] from=2u to=3u
  meas tran mscn avg @n.xdut.xcore.xmscn.nsg13_hv_nmos[ids] from=2u to=3u
  meas tran mncn avg @n.xdut.xcore.xmncn.nsg13_hv_nmos[ids] from=2u to=3u
  meas tran mbn avg @n.xdut.xcore.xmbn.nsg13_hv_pmos[ids] from=2u to=3u
  meas tran mfpn avg @n.xdut.xcore.xmfpn.nsg13_hv_pmos[ids] from=2u to=3u
  meas tran mfnn avg @n.xdut.xcore.xmfnn.nsg13_hv_nmos[ids] from=2u to=3u
  meas tran mop2 avg @n.xdut.xcore.xmop2.nsg13_hv_pmos[ids] from=2u to=3u
  meas tran mon2 avg @n.xdut.xcore.xmon2.nsg13_hv_nmos[ids] from=2u to=3u
  meas tran ms1 avg @n.xdut.xcore.xms1.nsg13_hv_pmos[ids] from=2u to=3u
  meas tran ms3 avg @n.xdut.xcore.xms3.nsg13_hv_nmos[ids] from=2u to=3u
  meas tran mct avg @n.xdut.xcore.xmct.nsg13_hv_nmos[ids] from=2u to=3u
  meas tran mdc avg @n.xdut.xcore.xmdc.nsg13_hv_nmos[ids] from=2u to=3u
  meas tran dp2 avg @n.xdut.xcore.xdp2.nsg13_hv_pmos[ids] from=2u to=3u
  meas tran cnt1 avg @n.xdut.xcore.xcnt1.nsg13_hv_nmos[ids] from=2u to=3u
  meas tran cpt avg @n.xdut.xcore.xcpt.nsg13_hv_pmos[ids] from=2u to=3u
  meas tran v_sum avg v(xdut.sump) from=2u to=3u
  meas tran v_tail avg v(xdut.xcore.tail) from=2u to=3u
  meas tran v_fold avg v(xdut.xcore.foldn) from=2u to=3u
  meas tran v_gp avg v(xdut.xcore.gpn) from=2u to=3u
  meas tran v_gn avg v(xdut.xcore.gnn) from=2u to=3u
  meas tran v_out avg v(outp) from=2u to=3u
  echo "speed $mode, currents in A, signed as the kit reports them"
end
.endc
.end
