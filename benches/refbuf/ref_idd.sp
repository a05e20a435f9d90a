ref_idd: VDD current of the idle reference buffer
* ==============================================================================
* ref_idd.sp    idle supply current
* ==============================================================================
.include cells/refbuf.spice
.option method=gear reltol=1e-4

vdd   vdd   0   {vdd}
vvss  vss   0   0
vrefs vrefs vss 1.2
rref  vrefs vref 10k

xdut  vdd vss vref vrefp vrefn refbuf

.control
tran 10n 4u
meas tran iidle avg i(vdd) from=3u to=4u
let idle_ma = -1e3*iidle
echo "idle_ma = $&idle_ma"
.endc
.end
