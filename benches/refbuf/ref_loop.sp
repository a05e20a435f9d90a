ref_loop: local and outer loop gains by double injection, output impedance
* ==============================================================================
* ref_loop.sp    Tian probes on every loop of the reference buffer
* ==============================================================================
* The top cell is rebuilt from its blocks so that one probe cuts each local
* loop between a pin and its sense input, and a probe pair cuts the outer
* loop between the targets' driver and the error amplifiers it feeds.
.include cells/refbuf.spice

.param vpl=0 ipl=0 vnl=0 inl=0 vout=0 iout=0 nside=-1 iz=0

vdd   vdd   0   {vdd}
vvss  vss   0   0
vrefs vrefs vss 1.2
rref  vrefs vref 10k

xbias  vdd vss ibp ibn ibr ibc bias
xref   vdd vss vref rp rn rmid tpo tno ibr ibc refbuf_ref
xrep   vdd vss tp tn rp rn rmid ibp pbo refbuf_replica
xout   vdd vss tp tn vrefp vrefn senp senn mid ibp ibn pbo refbuf_out
cwtp   tp   vss 20f
cwtn   tn   vss 20f
cwmid  rmid vss 20f
cwrp   rp   vss 20f
cwrn   rn   vss 20f
cwpbo  pbo  vss 20f
cwibp  ibp  vss 20f
cwibn  ibn  vss 20f
cwibr  ibr  vss 20f
cwibc  ibc  vss 20f

* ------------------------------------------------------------------------------
* Probes
* ------------------------------------------------------------------------------
vprobep  senp vrefp dc 0 ac {vpl}
iinjp    vss  senp  dc 0 ac {ipl}
vproben  senn vrefn dc 0 ac {vnl}
iinjn    vss  senn  dc 0 ac {inl}
vprobetp tp   tpo   dc 0 ac {vout}
vprobetn tn   tno   dc 0 ac {vout*nside}
iinjtp   vss  tp    dc 0 ac {iout}
iinjtn   vss  tn    dc 0 ac {iout*nside}

* differential test current for the output impedance
izout    vrefn vrefp dc 0 ac {iz}

.control
set wr_singlescale
set wr_vecnames

* local loops, one at a time
alterparam vpl=1
reset
ac dec 40 1k 3g
wrdata local_p_v.txt v(senp) i(vprobep)
alterparam vpl=0
alterparam ipl=1
reset
ac dec 40 1k 3g
wrdata local_p_i.txt v(senp) i(vprobep)
alterparam ipl=0
alterparam vnl=1
reset
ac dec 40 1k 3g
wrdata local_n_v.txt v(senn) i(vproben)
alterparam vnl=0
alterparam inl=1
reset
ac dec 40 1k 3g
wrdata local_n_i.txt v(senn) i(vproben)
alterparam inl=0

* outer loop, differential then common mode
foreach sideval -1 1
  set loop = dm
  if $sideval > 0
    set loop = cm
  end
  alterparam nside = $sideval
  alterparam vout=1
  reset
  ac dec 40 1 1g
  wrdata outer_{$loop}_v.txt v(tp) v(tn) i(vprobetp) i(vprobetn)
  alterparam vout=0
  alterparam iout=1
  reset
  ac dec 40 1 1g
  wrdata outer_{$loop}_i.txt v(tp) v(tn) i(vprobetp) i(vprobetn)
  alterparam iout=0
end

* differential output impedance, loops closed
alterparam iz=1
reset
ac dec 40 100k 3g
wrdata zout.txt v(vrefp) v(vrefn)
.endc
.end
