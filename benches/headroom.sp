headroom: least saturation margin of the signal path and bias mirrors
* ==============================================================================
* headroom.sp    saturation margin and output common mode, both modes
* ==============================================================================
.include benches/common/io.spice
.include cells/core.spice
.include cells/mysardrive.spice
.option method=gear reltol=1e-4

.param spd=1 vdiff=0

vdd   vdd   0 {vdd}
vddd  vddd  0 {vddd}
vspd  spdin 0 {spd*vddd}
rspd  spdin speed 1k

vcp   cp 0 {1.2+vdiff/2}
vcn   cn 0 {1.2-vdiff/2}
xsrc  cp cn inp inn cds_source

xdut  vdd 0 vddd speed inp inn outp outn mysardrive
.include benches/common/nodeset.spice

* array switches closed
xlp   outp tp bp vdd 0 vdd 0 vdd sar_load
xln   outn tn bn vdd 0 vdd 0 vdd sar_load

.control
set wr_singlescale
set wr_vecnames

* signal path, CMFB and bias mirrors; the output devices count at idle only
set core_p = ( xmt xm1 xm2 xmbn xmbp xmpcn xmpcp xmfpn xmfpp xmst xmco xdp2 )
set core_n = ( xdnc xdcc xdn1 xmsfn xmscn xmsfp xmscp xmncn xmncp xmfnn xmfnp xmsb xmct xmc1 xmc2 xmn2 xmn4 xmdc )
set out_p  = ( xmop xmop2 )
set out_n  = ( xmon xmon2 )
set bias_p = ( xmpa xmpb xmpca xmpcb xmo1 xmo2 xmo3 xmo4 xmc1 xmc2 xmc3 xmc4 )
set bias_n = ( xmnca xmncb xmna1 xmna2 xmna3 xmna4 xmref )

foreach spdval 1 0
  foreach vd 0 0.8 -0.8
    set speed = fast
    if $spdval < 0.5
      set speed = slow
    end
    set input = idle
    if $vd > 0.1
      set input = pos
    end
    if $vd < -0.1
      set input = neg
    end
    alterparam spd = $spdval
    alterparam vdiff = $vd
    reset

    set cols = ( v(vdd) v(outp) v(outn) )
    foreach dev $core_p
      set cols = ( $cols @n.xdut.xcore.{$dev}.nsg13_hv_pmos[vds] @n.xdut.xcore.{$dev}.nsg13_hv_pmos[vdss] )
    end
    foreach dev $core_n
      set cols = ( $cols @n.xdut.xcore.{$dev}.nsg13_hv_nmos[vds] @n.xdut.xcore.{$dev}.nsg13_hv_nmos[vdss] )
    end
    foreach dev $bias_p
      set cols = ( $cols @n.xdut.xbias.{$dev}.nsg13_hv_pmos[vds] @n.xdut.xbias.{$dev}.nsg13_hv_pmos[vdss] )
    end
    foreach dev $bias_n
      set cols = ( $cols @n.xdut.xbias.{$dev}.nsg13_hv_nmos[vds] @n.xdut.xbias.{$dev}.nsg13_hv_nmos[vdss] )
    end
    if $vd = 0
      foreach dev $out_p
        set cols = ( $cols @n.xdut.xcore.{$dev}.nsg13_hv_pmos[vds] @n.xdut.xcore.{$dev}.nsg13_hv_pmos[vdss] )
      end
      foreach dev $out_n
        set cols = ( $cols @n.xdut.xcore.{$dev}.nsg13_hv_nmos[vds] @n.xdut.xcore.{$dev}.nsg13_hv_nmos[vdss] )
      end
    end

    save $cols
    tran 10n 3u
    wrdata headroom_{$speed}_{$input}.txt $cols
  end
end
.endc
.end
