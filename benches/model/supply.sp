supply: rejection from VDD and from ground with a stated feedback imbalance, both modes
* ==============================================================================
* supply.sp    supply and ground coupling for the model fit
* ==============================================================================
.include benches/common/io.spice
.include cells/core.spice
.include cells/mysardrive.spice

* run selection
.param spd=1 acvdd=1 acvss=0 imbalance=0

vdd   vdd   0 dc {vdd} ac {acvdd}
vvss  vss   0 dc 0 ac {acvss}
vddd  vddd  0 {vddd}
vspd  spdin 0 {spd*vddd}
rspd  spdin speed 1k

vcp   cp 0 1.2
vcn   cn 0 1.2
* CDS source, the p side raised so that its gain is lower by imbalance
rsp   cp inp {1k + 3k*imbalance}
rsn   cn inn 1k

xdut  vdd vss vddd speed inp inn outp outn mysardrive
.include benches/common/nodeset.spice

* array switches closed; the array shares the driver's ground
xlp   outp tp bp vdd vss vdd vss vdd sar_load
xln   outn tn bn vdd vss vdd vss vdd sar_load

.control
set wr_singlescale
set wr_vecnames

* VDD, fast then slow
ac dec 20 1k 100meg
wrdata vdd_fast.txt v(outp) v(outn) v(vdd)
alterparam spd=0
reset
ac dec 20 1k 100meg
wrdata vdd_slow.txt v(outp) v(outn) v(vdd)

* ground, slow then fast
alterparam acvdd=0
alterparam acvss=1
reset
ac dec 20 1k 100meg
wrdata gnd_slow.txt v(outp) v(outn) v(vss)
alterparam spd=1
reset
ac dec 20 1k 100meg
wrdata gnd_fast.txt v(outp) v(outn) v(vss)
.endc
.end
