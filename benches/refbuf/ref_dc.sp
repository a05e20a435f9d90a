ref_dc: span and centre of the reference buffer with VREF swept
* ==============================================================================
* ref_dc.sp    span and centre against VREF
* ==============================================================================
.include cells/refbuf.spice

vdd   vdd   0   {vdd}
vvss  vss   0   0
vrefs vrefs vss 1.2
rref  vrefs vref 10k

xdut  vdd vss vref vrefp vrefn refbuf

.control
set wr_singlescale
set wr_vecnames
dc vrefs 1.1 1.3 0.025
wrdata dc.txt v(vrefp) v(vrefn) v(vref) v(vdd)
.endc
.end
