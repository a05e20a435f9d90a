ref_psrr: rejection from VDD and from ground to VREFP - VREFN
* ==============================================================================
* ref_psrr.sp    supply and ground rejection of the span
* ==============================================================================
.include cells/refbuf.spice

.param acvdd=1 acvss=0

vdd   vdd   0   dc {vdd} ac {acvdd}
vvss  vss   0   dc 0 ac {acvss}

* VREF comes from the bandgap on the same ground, so its source sits on VSS
vrefs vrefs vss 1.2
rref  vrefs vref 10k

xdut  vdd vss vref vrefp vrefn refbuf

.control
set wr_singlescale
set wr_vecnames
ac dec 20 1k 100meg
wrdata vdd.txt v(vrefp) v(vrefn) v(vdd)
alterparam acvdd=0
alterparam acvss=1
reset
ac dec 20 1k 100meg
wrdata gnd.txt v(vrefp) v(vrefn) v(vss)
.endc
.end
