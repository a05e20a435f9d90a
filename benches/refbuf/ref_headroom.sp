ref_headroom: saturation margin of the output devices and the loops
* ==============================================================================
* ref_headroom.sp    saturation margin and centre at the operating point
* ==============================================================================
.include cells/refbuf.spice
.option method=gear reltol=1e-4

vdd   vdd   0   {vdd}
vvss  vss   0   0
vrefs vrefs vss 1.2
rref  vrefs vref 10k

xdut  vdd vss vref vrefp vrefn refbuf

* output devices, the local loops and their replica, the outer loop and the
* VREF buffer; mirror diodes and the bias cell's own devices are left out
.save v(vdd) v(vrefp) v(vrefn)
.save @n.xdut.xout.xop.nsg13_hv_pmos[vds] @n.xdut.xout.xop.nsg13_hv_pmos[vdss] @n.xdut.xout.xmmp.nsg13_hv_pmos[vds] @n.xdut.xout.xmmp.nsg13_hv_pmos[vdss] @n.xdut.xout.xtn.nsg13_hv_pmos[vds] @n.xdut.xout.xtn.nsg13_hv_pmos[vdss] @n.xdut.xout.xna.nsg13_hv_pmos[vds] @n.xdut.xout.xna.nsg13_hv_pmos[vdss] @n.xdut.xout.xnb.nsg13_hv_pmos[vds] @n.xdut.xout.xnb.nsg13_hv_pmos[vdss]
.save @n.xdut.xout.xon.nsg13_hv_nmos[vds] @n.xdut.xout.xon.nsg13_hv_nmos[vdss] @n.xdut.xout.xmmn.nsg13_hv_nmos[vds] @n.xdut.xout.xmmn.nsg13_hv_nmos[vdss] @n.xdut.xout.xtp.nsg13_hv_nmos[vds] @n.xdut.xout.xtp.nsg13_hv_nmos[vdss] @n.xdut.xout.xpa.nsg13_hv_nmos[vds] @n.xdut.xout.xpa.nsg13_hv_nmos[vdss] @n.xdut.xout.xpb.nsg13_hv_nmos[vds] @n.xdut.xout.xpb.nsg13_hv_nmos[vdss]
.save @n.xdut.xrep.xop.nsg13_hv_pmos[vds] @n.xdut.xrep.xop.nsg13_hv_pmos[vdss] @n.xdut.xrep.xmmp.nsg13_hv_pmos[vds] @n.xdut.xrep.xmmp.nsg13_hv_pmos[vdss] @n.xdut.xrep.xtn.nsg13_hv_pmos[vds] @n.xdut.xrep.xtn.nsg13_hv_pmos[vdss] @n.xdut.xrep.xna.nsg13_hv_pmos[vds] @n.xdut.xrep.xna.nsg13_hv_pmos[vdss] @n.xdut.xrep.xnb.nsg13_hv_pmos[vds] @n.xdut.xrep.xnb.nsg13_hv_pmos[vdss]
.save @n.xdut.xrep.xon.nsg13_hv_nmos[vds] @n.xdut.xrep.xon.nsg13_hv_nmos[vdss] @n.xdut.xrep.xmmn.nsg13_hv_nmos[vds] @n.xdut.xrep.xmmn.nsg13_hv_nmos[vdss] @n.xdut.xrep.xtp.nsg13_hv_nmos[vds] @n.xdut.xrep.xtp.nsg13_hv_nmos[vdss] @n.xdut.xrep.xpa.nsg13_hv_nmos[vds] @n.xdut.xrep.xpa.nsg13_hv_nmos[vdss] @n.xdut.xrep.xpb.nsg13_hv_nmos[vds] @n.xdut.xrep.xpb.nsg13_hv_nmos[vdss]
.save @n.xdut.xref.xbt.nsg13_hv_pmos[vds] @n.xdut.xref.xbt.nsg13_hv_pmos[vdss] @n.xdut.xref.xba.nsg13_hv_pmos[vds] @n.xdut.xref.xba.nsg13_hv_pmos[vdss] @n.xdut.xref.xbb.nsg13_hv_pmos[vds] @n.xdut.xref.xbb.nsg13_hv_pmos[vdss] @n.xdut.xref.xbl.nsg13_hv_pmos[vds] @n.xdut.xref.xbl.nsg13_hv_pmos[vdss] @n.xdut.xref.xft.nsg13_hv_pmos[vds] @n.xdut.xref.xft.nsg13_hv_pmos[vdss] @n.xdut.xref.xfa.nsg13_hv_pmos[vds] @n.xdut.xref.xfa.nsg13_hv_pmos[vdss] @n.xdut.xref.xfb.nsg13_hv_pmos[vds] @n.xdut.xref.xfb.nsg13_hv_pmos[vdss] @n.xdut.xref.xsa.nsg13_hv_pmos[vds] @n.xdut.xref.xsa.nsg13_hv_pmos[vdss] @n.xdut.xref.xsb.nsg13_hv_pmos[vds] @n.xdut.xref.xsb.nsg13_hv_pmos[vdss] @n.xdut.xref.xpca.nsg13_hv_pmos[vds] @n.xdut.xref.xpca.nsg13_hv_pmos[vdss] @n.xdut.xref.xpcb.nsg13_hv_pmos[vds] @n.xdut.xref.xpcb.nsg13_hv_pmos[vdss] @n.xdut.xref.xct.nsg13_hv_pmos[vds] @n.xdut.xref.xct.nsg13_hv_pmos[vdss] @n.xdut.xref.xca.nsg13_hv_pmos[vds] @n.xdut.xref.xca.nsg13_hv_pmos[vdss] @n.xdut.xref.xcb.nsg13_hv_pmos[vds] @n.xdut.xref.xcb.nsg13_hv_pmos[vdss]
.save @n.xdut.xref.xbmb.nsg13_hv_nmos[vds] @n.xdut.xref.xbmb.nsg13_hv_nmos[vdss] @n.xdut.xref.xbo.nsg13_hv_nmos[vds] @n.xdut.xref.xbo.nsg13_hv_nmos[vdss] @n.xdut.xref.xsfa.nsg13_hv_nmos[vds] @n.xdut.xref.xsfa.nsg13_hv_nmos[vdss] @n.xdut.xref.xsfb.nsg13_hv_nmos[vds] @n.xdut.xref.xsfb.nsg13_hv_nmos[vdss] @n.xdut.xref.xsca.nsg13_hv_nmos[vds] @n.xdut.xref.xsca.nsg13_hv_nmos[vdss] @n.xdut.xref.xscb.nsg13_hv_nmos[vds] @n.xdut.xref.xscb.nsg13_hv_nmos[vdss] @n.xdut.xref.xnca.nsg13_hv_nmos[vds] @n.xdut.xref.xnca.nsg13_hv_nmos[vdss] @n.xdut.xref.xncb.nsg13_hv_nmos[vds] @n.xdut.xref.xncb.nsg13_hv_nmos[vdss] @n.xdut.xref.xknr.nsg13_hv_nmos[vds] @n.xdut.xref.xknr.nsg13_hv_nmos[vdss]

.control
set wr_singlescale
set wr_vecnames
tran 10n 3u
wrdata headroom.txt v(vdd) v(vrefp) v(vrefn)
+ @n.xdut.xout.xop.nsg13_hv_pmos[vds] @n.xdut.xout.xop.nsg13_hv_pmos[vdss] @n.xdut.xout.xmmp.nsg13_hv_pmos[vds] @n.xdut.xout.xmmp.nsg13_hv_pmos[vdss] @n.xdut.xout.xtn.nsg13_hv_pmos[vds] @n.xdut.xout.xtn.nsg13_hv_pmos[vdss] @n.xdut.xout.xna.nsg13_hv_pmos[vds] @n.xdut.xout.xna.nsg13_hv_pmos[vdss] @n.xdut.xout.xnb.nsg13_hv_pmos[vds] @n.xdut.xout.xnb.nsg13_hv_pmos[vdss]
+ @n.xdut.xout.xon.nsg13_hv_nmos[vds] @n.xdut.xout.xon.nsg13_hv_nmos[vdss] @n.xdut.xout.xmmn.nsg13_hv_nmos[vds] @n.xdut.xout.xmmn.nsg13_hv_nmos[vdss] @n.xdut.xout.xtp.nsg13_hv_nmos[vds] @n.xdut.xout.xtp.nsg13_hv_nmos[vdss] @n.xdut.xout.xpa.nsg13_hv_nmos[vds] @n.xdut.xout.xpa.nsg13_hv_nmos[vdss] @n.xdut.xout.xpb.nsg13_hv_nmos[vds] @n.xdut.xout.xpb.nsg13_hv_nmos[vdss]
+ @n.xdut.xrep.xop.nsg13_hv_pmos[vds] @n.xdut.xrep.xop.nsg13_hv_pmos[vdss] @n.xdut.xrep.xmmp.nsg13_hv_pmos[vds] @n.xdut.xrep.xmmp.nsg13_hv_pmos[vdss] @n.xdut.xrep.xtn.nsg13_hv_pmos[vds] @n.xdut.xrep.xtn.nsg13_hv_pmos[vdss] @n.xdut.xrep.xna.nsg13_hv_pmos[vds] @n.xdut.xrep.xna.nsg13_hv_pmos[vdss] @n.xdut.xrep.xnb.nsg13_hv_pmos[vds] @n.xdut.xrep.xnb.nsg13_hv_pmos[vdss]
+ @n.xdut.xrep.xon.nsg13_hv_nmos[vds] @n.xdut.xrep.xon.nsg13_hv_nmos[vdss] @n.xdut.xrep.xmmn.nsg13_hv_nmos[vds] @n.xdut.xrep.xmmn.nsg13_hv_nmos[vdss] @n.xdut.xrep.xtp.nsg13_hv_nmos[vds] @n.xdut.xrep.xtp.nsg13_hv_nmos[vdss] @n.xdut.xrep.xpa.nsg13_hv_nmos[vds] @n.xdut.xrep.xpa.nsg13_hv_nmos[vdss] @n.xdut.xrep.xpb.nsg13_hv_nmos[vds] @n.xdut.xrep.xpb.nsg13_hv_nmos[vdss]
+ @n.xdut.xref.xbt.nsg13_hv_pmos[vds] @n.xdut.xref.xbt.nsg13_hv_pmos[vdss] @n.xdut.xref.xba.nsg13_hv_pmos[vds] @n.xdut.xref.xba.nsg13_hv_pmos[vdss] @n.xdut.xref.xbb.nsg13_hv_pmos[vds] @n.xdut.xref.xbb.nsg13_hv_pmos[vdss] @n.xdut.xref.xbl.nsg13_hv_pmos[vds] @n.xdut.xref.xbl.nsg13_hv_pmos[vdss] @n.xdut.xref.xft.nsg13_hv_pmos[vds] @n.xdut.xref.xft.nsg13_hv_pmos[vdss] @n.xdut.xref.xfa.nsg13_hv_pmos[vds] @n.xdut.xref.xfa.nsg13_hv_pmos[vdss] @n.xdut.xref.xfb.nsg13_hv_pmos[vds] @n.xdut.xref.xfb.nsg13_hv_pmos[vdss] @n.xdut.xref.xsa.nsg13_hv_pmos[vds] @n.xdut.xref.xsa.nsg13_hv_pmos[vdss] @n.xdut.xref.xsb.nsg13_hv_pmos[vds] @n.xdut.xref.xsb.nsg13_hv_pmos[vdss] @n.xdut.xref.xpca.nsg13_hv_pmos[vds] @n.xdut.xref.xpca.nsg13_hv_pmos[vdss] @n.xdut.xref.xpcb.nsg13_hv_pmos[vds] @n.xdut.xref.xpcb.nsg13_hv_pmos[vdss] @n.xdut.xref.xct.nsg13_hv_pmos[vds] @n.xdut.xref.xct.nsg13_hv_pmos[vdss] @n.xdut.xref.xca.nsg13_hv_pmos[vds] @n.xdut.xref.xca.nsg13_hv_pmos[vdss] @n.xdut.xref.xcb.nsg13_hv_pmos[vds] @n.xdut.xref.xcb.nsg13_hv_pmos[vdss]
+ @n.xdut.xref.xbmb.nsg13_hv_nmos[vds] @n.xdut.xref.xbmb.nsg13_hv_nmos[vdss] @n.xdut.xref.xbo.nsg13_hv_nmos[vds] @n.xdut.xref.xbo.nsg13_hv_nmos[vdss] @n.xdut.xref.xsfa.nsg13_hv_nmos[vds] @n.xdut.xref.xsfa.nsg13_hv_nmos[vdss] @n.xdut.xref.xsfb.nsg13_hv_nmos[vds] @n.xdut.xref.xsfb.nsg13_hv_nmos[vdss] @n.xdut.xref.xsca.nsg13_hv_nmos[vds] @n.xdut.xref.xsca.nsg13_hv_nmos[vdss] @n.xdut.xref.xscb.nsg13_hv_nmos[vds] @n.xdut.xref.xscb.nsg13_hv_nmos[vdss] @n.xdut.xref.xnca.nsg13_hv_nmos[vds] @n.xdut.xref.xnca.nsg13_hv_nmos[vdss] @n.xdut.xref.xncb.nsg13_hv_nmos[vds] @n.xdut.xref.xncb.nsg13_hv_nmos[vdss] @n.xdut.xref.xknr.nsg13_hv_nmos[vds] @n.xdut.xref.xknr.nsg13_hv_nmos[vdss]
.endc
.end
