ref_kick: reference error at the SAR decisions while both array sides convert
* ==============================================================================
* ref_kick.sp    reference kick of the converting SAR array
* ==============================================================================
.include benches/common/sar_array.spice
.include cells/refbuf.spice
.option method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
vdd   vdd   0   {vdd}
vvss  vss   0   0
vrefs vrefs vss 1.2
rref  vrefs vref 10k

xdut  vdd vss vref vrefp vrefn refbuf

* ------------------------------------------------------------------------------
* Array, both sides
* ------------------------------------------------------------------------------
* The array's wells and gate drive have their own supply, so that i(vdd) is
* the buffer's current alone.
vsw   vsw   0   {vdd}
vcm   cm    vss {vdd/2}

xap   inp cmpp cm vrefp vrefn vsw vss trk trkb smp smpb
+ upp9 upp8 upp7 upp6 upp5 upp4 upp3 upp2 upp1 upp0 uppd
+ dnp9 dnp8 dnp7 dnp6 dnp5 dnp4 dnp3 dnp2 dnp1 dnp0 dnpd sar_array
xan   inn cmpn cm vrefp vrefn vsw vss trk trkb smp smpb
+ upn9 upn8 upn7 upn6 upn5 upn4 upn3 upn2 upn1 upn0 upnd
+ dnn9 dnn8 dnn7 dnn6 dnn5 dnn4 dnn3 dnn2 dnn1 dnn0 dnnd sar_array

* inputs and switch controls, one frame per code after the idle stretch
.include benches/refbuf/kick_controls.spice

* The inputs are ratiometric, as the driver's held samples are to the array:
* each is its code's fraction of the buffer's own span around VDD/2, so a
* span within its budget still converts every code as generated. 200 ohm
* stands for the driver's sampling switch.
binp  inps  vss  v = {vdd/2} + v(fracp)*(v(vrefp)-v(vrefn))
binn  inns  vss  v = {vdd/2} + v(fracn)*(v(vrefp)-v(vrefn))
rinp  inps  inp  200
rinn  inns  inn  200

.save v(vrefp) v(vrefn) v(cmpp) v(cmpn) i(vdd)

.control
* The 50 ps limit holds for the whole run, idle stretch included, because
* ngspice keeps one maximum step per transient. Truncation-error control
* alone left the span at the decisions about 0.4 mV off with 20 pF per pin,
* as much as the budget.
tran 50p $&kick_stop 0 50p

* converting frames at 5 MS/s
meas tran iconv avg i(vdd) from=$&kick_start to=$&kick_stop
let idd_converting_ma = -1e3*iconv
echo "idd_converting_ma = $&idd_converting_ma"

set wr_singlescale
set wr_vecnames
wrdata kick.txt v(vrefp) v(vrefn) v(cmpp) v(cmpn)
.endc
.end
