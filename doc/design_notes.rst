========================
mysardrive design notes
========================

1 Design
========

The driver is a two-stage Miller amplifier in inverting unity-gain
feedback. The first stage is a PMOS-input folded cascode whose two output
branches each carry a Monticelli floating current source between the gates
of the output devices. The second stage is a common-source PMOS and NMOS
pair per side. The class-AB quiescent current is set by two translinear
stacks: a replica of the output device in series with a replica of the
floating device, for each polarity. Each output has a split Miller
capacitor, 1.69 pF to each output gate through a 320 ohm rppd nulling
resistor, with the Metal5 bottom plate on the output. Slow mode adds
0.87 pF on the NMOS side.

The CMFB senses the outputs through 30 kohm rppd resistors on the core pins
SENSEP and SENSEN, bypassed by 300 fF each, and compares their midpoint with
an rppd VDD/2 divider, held at VDD/2 above 1 MHz by 0.49 pF to each supply,
in a lightly degenerated NMOS pair. The VDD/2 side of
the pair is mirrored into the vbc master, which biases 120 uA of the 200 uA
folded sinks. The other 80 uA come from the fixed bias and stay below the
100 uA branch source, so the CMFB can always raise the output gates
(section 8).

The core takes four 10 uA currents from the beta-multiplier ``bias`` cell,
each named after the line it sets up. VBN is the NMOS master, VBNP makes the
PMOS master (vbp) through a 1:2 NMOS mirror into a PMOS diode, VCN is the
NMOS cascode gate, made in a replica of the cascode over a triode device,
and VBNC pulls 10 uA from a PMOS replica stack to make the PMOS cascode gate
(vcp). The masters of the folded sinks (VBN and vbc) are cascoded by a
device on VCN, which holds their drains at the fold-node level, so the
sinks copy them at their own drain voltage.

Speed is switched at the bias masters: in slow mode SPDB closes three more
master units in parallel with VBN and VBNP, so every current of the first
stage, the stacks and the CMFB drops to a quarter. The VCN replica gains
three replica units, which keep it at the cascodes' density, and a smaller
triode unit, which lowers the fold nodes to about 0.8 of their fast-mode
level as the sinks' saturation voltage falls. The VCP stack carries 5 uA in
slow mode instead of 2.5 uA, which keeps the branch sources' drain voltage
near its fast-mode level. The big devices of the signal path carry no
switch.

The slow-mode Miller capacitor joins its output through a transmission
gate. In fast mode its output-side plate is tied to its own gate-side plate
through a long, weak NMOS, so it never floats and holds no charge, and an
overlap of the two switches only puts a high resistance across the output
and a gate node for a nanosecond.

2 Levels
========

The operating point at tt with the inputs at common mode is given below,
from ``benches/block/branch_currents.sp`` at tt, schematic, commit 6c8dcab.

========================= ========= ========= ===================================
Node                      fast      slow      Plan
========================= ========= ========= ===================================
summing nodes, CM         1.43 V    1.42 V    1.43 V
PMOS tail node            2.14 V    2.04 V    at least 0.5 V across the tail
fold nodes                0.38 V    0.33 V    sinks' saturation voltage + 0.1 V
upper output-gate nodes   2.32 V    2.48 V    VDD - 1.0 V
lower output-gate nodes   0.87 V    0.73 V    0.9 V
outputs, CM               1.650 V   1.646 V   1.65 V
========================= ========= ========= ===================================

3 Branch currents
=================

The table gives each branch current of the core in both modes at tt,
averaged over 2 to 3 us of a transient with the inputs at common mode and
the array switches closed (same run). Every branch of the first stage
scales by close to four. The output PMOS scales by less because it also
supplies the 53 uA of DC current that each output sends back through Rf
and Rin into the CDS source. The VCP replica carries 10 and 5 uA by design.

=================== ========== ========== =======
Branch              Fast (uA)  Slow (uA)  Ratio
=================== ========== ========== =======
tail                203.1      52.8       3.85
input device, each  101.5      26.4       3.84
sink, fixed part    80.2       20.2       3.97
sink, CMFB part     121.3      32.2       3.77
NMOS cascode        99.9       26.0       3.85
branch source       99.9       26.0       3.85
floating PMOS       51.6       10.2       5.05
floating NMOS       48.3       15.7       3.07
output PMOS         433.6      152.7      2.84
output NMOS         377.4      96.9       3.89
PMOS stack          20.7       5.4        3.81
NMOS stack          20.4       5.3        3.84
CMFB tail           60.0       15.5       3.88
CMFB to vbc         30.3       8.0        3.77
VBP diode           20.3       5.2        3.86
VCN replica unit    9.8        2.5        3.99
VCP replica         10.0       5.1        1.97
=================== ========== ========== =======

4 Operating point
=================

The first build was read device by device at five corners in both modes,
with the inputs at common mode and at +-0.8 V differential. Each case
below was fixed at its cause. The figures after the fix come from the
``headroom`` bench (``signoff sim signoff/mysardrive.toml headroom`` at the
five corners, schematic, commit 6bb5be6), whose project rows hold every
signal-path device, the CMFB and the bias mirrors to 100 mV of saturation
margin and the output common mode to 10 mV of VDD/2.

1. NMOS cascodes. Their margin was -23 mV at tt and -230 mV at ff_hot in
   fast mode. The cascodes are now six times as wide (99 um), the folded
   sinks and their masters three times as wide at the same length, and the
   output NMOS is longer (64 um by 0.6 um), which raises the lower
   output-gate node by about 90 mV. The fold node is set by the VCN
   replica for each mode, 0.38 V fast and 0.33 V slow at tt. The worst
   margin is now 112 mV (ff_hot, slow mode, +-0.8 V input), and 103 mV at
   the ff_hot_low crossing (section 9).
2. Branch sources. They sat at +11 to -25 mV. They and the PMOS cascodes
   are now twice as wide, and the VCP replica stack keeps 5 uA in slow
   mode. The worst margin is 114 mV (ss_cold, fast).
3. Output common mode. It sat 27 to 47 mV low. The sinks' masters now sit
   at the fold-node level behind a cascode, so the fixed sinks deliver
   their nominal share at every corner and the CMFB pair works near
   balance. The pair is twice as wide with 1.8 kohm of degeneration in
   place of 4 kohm, which doubles its gain, and its sense resistors are
   bypassed by 300 fF, which removes the pole that the pair's gate and
   wiring capacitance made with them. On the drawn core the divider's
   output is decoupled to both supplies (``doc/notes/core_layout.rst``,
   section 7). The error is now 7.2 mV at worst (ff_hot,
   slow) and the CMFB tail keeps 245 mV of margin at ss_hot.
4. Bias mirrors. They had 39 to 77 mV. The cascode-gate resistors are now
   200 kohm on the PMOS side and 175 kohm on the NMOS side, which gives the
   mirrors 130 mV at ss_cold and the NMOS cascode 107 mV at ff_hot.
5. Miller capacitors. Every cap_cmim now has its bottom plate on the
   output or on the slow-mode switch node.
6. Supply current at ff_hot. It was 2.19 mA fast and 0.77 mA slow and is
   now 2.10 mA and 0.73 mA (``idd`` at ff_hot). The constant-gm bias
   raises every current by 34 % there, and no cut was found that costs
   nothing. The datasheet gives the maximum.
7. Loop operating point. The transient fallback was at ss_cold in the
   analyses with the array's top switch open, not at ff_cold. The open
   plate, held only by leakage, made the matrix too ill-conditioned for
   every stepping method (``doc/failures/04-operating-point.rst``). The
   loop bench now holds an open plate at ground through 100 ohm, as the
   converting array's DAC does, and every analysis converges by Newton or
   gmin stepping. On the extracted core, pieces of metal that touch no
   device stalled it again, until a 1 Tohm shunt on every node gave them a
   DC level. Two psrr samples and one pixel run still fall back; they are
   listed in ``signoff/pending``.
8. Noise at ff_hot. It was 190.6 uV. The Miller capacitors are now
   1.69 pF, which sets the fast loop to 25.7 MHz at tt and 20.5 to
   32.9 MHz over the corners, against 28 to 45 MHz before. The wider sinks
   and branch sources add current noise, so noise_fast is 182.5 uV at
   ff_hot on the schematic, and settle_fast is 57.2 ns at ss_cold.
9. Pixel gain error. See section 6.

The table gives the least margin of each group over the three input
cases, fast and slow mode, in mV.

=============== =========== =========== =========== =========== ===========
Group           tt          ss_hot      ss_cold     ff_cold     ff_hot
=============== =========== =========== =========== =========== ===========
NMOS cascodes   331 / 263   319 / 238   439 / 382   315 / 259   195 / 112  
branch sources  144 / 166   156 / 175   114 / 136   140 / 164   189 / 210  
folded sinks    158 / 176   168 / 182   128 / 145   158 / 179   205 / 223  
PMOS cascodes   373 / 303   335 / 249   496 / 436   380 / 324   218 / 140  
CMFB tail       425 / 641   245 / 485   300 / 485   600 / 803   532 / 794  
bias cell       150 / 150   152 / 152   130 / 130   153 / 153   107 / 107  
sink masters    156 / 128   167 / 124   126 / 105   156 / 141   146 / 113  
=============== =========== =========== =========== =========== ===========

The offset stretch row was tried with the same resizing: the sinks and
branch sources now have three and two times their former area. The
offset sigma over 30 samples moved from 4.56 mV to 4.52 mV (``offset``,
tt, schematic), because the input pair dominates. The pair
(150 um by 0.45 um) would need about five times its area for 2 mV, which
puts the summing node near 1.5 pF against its 0.4 pF budget.

5 Summing node
==============

The capacitance on one summing node, input device with its tail held at AC
ground, both resistor strings and the 15 fF wire estimate, is 0.333 pF at
tt, 0.330 pF at ss_cold, 0.344 pF at ff_cold and 0.335 pF at ff_hot
(``benches/block/summing_node.sp``, schematic), under the 0.4 pF budget.
With the 2 kohm of Rf against Rin plus the source, the feedback pole lies
near 240 MHz.

6 Bottom-plate sampling and gain error
======================================

A DC run gives a gain error of -0.02 % at tt, while the first pixel bench
read +0.18 % from its held samples. The pixel deck at tt was taken apart in
copies, each run changing one thing, and the contributions at the worst
held sample (-0.57 V) are given below (first build, fast mode, tt,
schematic).

============================================ ========== =========
Contribution                                 mV         %
============================================ ========== =========
driver's static gain                         -0.129     -0.023
incomplete settling in the 80 ns track phase +0.002     +0.000
top switch's resistance while tracking       -0.000     -0.000
bottom switch opening                        -0.043     -0.008
top switch's charge via bottom-plate parasitic +1.342   +0.235
droop over the hold                          -0.000     -0.000
============================================ ========== =========

The driver itself settles to a few microvolts in the track phase and has
only its static gain error. After the top switch opens, its channel charge
lifts each floating plate pair by 110 to 390 mV, and the bottom plate's own
parasitic (about 0.5 % of the 2 pF) turns that into 1.4 mV of
signal-dependent voltage across the capacitor. A SAR converts the
bottom-plate charge frozen 2 ns earlier and never sees it. The pixel
benches therefore read the held sample after a conversion stand-in: while
the top switch is open, each top plate is driven until its bottom plate is
back at ground, where the converter ends its search. The held reading then
equals the frozen charge within 1 uV. With 100 fF more parasitic on each
bottom plate, the reading moves by 0.28 mV instead of 7 mV. The
stand-in is off when the bottom switch is held closed.

The pixel bench was run with the bottom switch held closed, so that the
array samples on its top plate (``make pedestal``, tt, schematic, commit
6bb5be6), beside the ``pixel`` bench of the same circuit. The top
switch's charge then shows as a gain error, which the bottom-plate timing
removes. The pedestal run misses pixel_gain by design, so the make target
reports a failure.

=============================== ============== ==============
Figure                          bottom plate   top plate
=============================== ============== ==============
error_mv, worst held sample     0.19           16.5
gain_error_pct                  -0.02          2.08
=============================== ============== ==============

7 Budgets
=========

The budgets of the plan are design targets, not rows. The figures below
are from the schematic at tt (``signoff sim`` at commit 6bb5be6) unless
stated.

* Loop unity-gain frequency is 25.7 MHz in fast mode against the 30 MHz
  target, because noise_fast needs the margin at ff_hot (section 4), and
  7.8 MHz in slow mode against 8 MHz (``loop``).
* Phase margin at tt is 76.7 deg differential and 66.3 deg common mode in
  fast mode, against the 62 deg target (``loop``).
* Supply current at tt is 1.49 mA fast and 0.51 mA slow (``idd``), within
  the 1.7 and 0.52 mA budgets. The bias cell takes 44 uA instead of 40 uA.
* Output offset sigma is 4.52 mV against the 2 mV stretch row (section 4).

8 Power-up
==========

An NMOS pair was chosen for the CMFB so that outputs stuck at VDD drive all
of its tail current to the sense side: vbc then falls to zero, the sinks
carry only their fixed 80 uA, the 100 uA branch sources pull the output
gates up, and the outputs come down. The ``startup`` bench holds both
outputs at VDD through a 1 us VDD ramp and releases them at 3 us; the
outputs then settle at VDD/2 like every other run. The same bench measures
the time from VDD within 1 % of its final value until the output common
mode, the differential output and the reference current have settled,
before the fast-mode request. It is 6.1 us at worst (ss_cold, schematic,
commit 6c8dcab).

The SAR logic must hold SPEED low while VDDD ramps. With SPEED tied to a
slowly rising VDDD the shifter latch regenerates only when its pull-down
reaches threshold, which the transient solver could not follow
(``doc/failures/03-startup-time-step.rst``).

9 Crossings
===========

Outside CI, the driver's short benches were run once at the crossings of
the specification's ranges, with ff_hot beside them (``make crossings``,
schematic, commit 3320b08 with the slow-mode VCN triode unit at 2.8 um).
ff_hot_low is fast MOS at 85 C and 3.0 V; the two passive crossings put
rppd and cap_cmim at the corner opposite to the transistors, at 27 C.
pixel error_mv is listed for completeness only, because the gain is
exactly 1 only at the typical sheet resistance.

===================== ======= ============ ================= =================
Figure                ff_hot  ff_hot_low   ss_passive_fast   ff_passive_slow
===================== ======= ============ ================= =================
settle_fast (ns)      31.6    32.3         33.3              54.5
pm_dm_fast (deg)      75.1    75.0         75.1              78.1
pm_cm_fast (deg)      63.8    63.9         64.7              67.7
pm_dm_slow (deg)      78.4    78.5         77.9              79.8
pm_cm_slow (deg)      62.4    62.6         62.7              66.4
pixel fit_error (mV)  0.004   0.011        0.061             0.136
pixel error (mV)      19.1    19.2         22.0              18.5
headroom (mV)         104.2   95.6         150.1             123.0
output_cm (mV)        7.4     4.1          2.2               7.2
===================== ======= ============ ================= =================

The NMOS cascode had 95.6 mV at ff_hot_low in slow mode with a +-0.8 V
input. The slow-mode triode unit of the VCN replica was widened from 2.8 um
to 3.05 um, and the headroom bench then gave 103.4 mV at ff_hot_low and at
least 105 mV at the five corners and the other crossings
(``signoff sim benches/crossings/crossings.toml headroom``, commit 6bb5be6).
The start-up bench ran at the four corners of the table with every row met.

The bias and shifter block benches ran at the same crossings and at the
five corners (``make blocks``, see ``doc/notes/``).

10 Feedback resistor
====================

The feedback network sets about half of the output noise power at ff_hot,
where the loop is fastest and the resistors hottest, so a smaller Rf is the
lever for a faster loop. It also lowers the load that each output drives and
raises the DC current from each output into the CDS source, which is
(VDD/2 - 1.2 V) / 2 Rf per side and counts in both supply-current limits.

The study below ran the driver with Rf of 2, 3 and 4 kohm (Rin = Rf - 1 kohm,
1 kohm rppd units) and every other cell unchanged, on the schematic core of
commit be38bc5 (``python3 benches/rf_study/run.py 2 3 4``, which writes each
feedback cell into ``build/rf_study`` and runs ``signoff sim`` through
``benches/rf_study/rf_study.toml``).

============================== ========= ========= ========= ==========
Figure                         2 kohm    3 kohm    4 kohm    Limit
============================== ========= ========= ========= ==========
noise_fast, ff_hot (uV rms)    152.9     168.0     182.8     200
settle_full, ss_cold (ns)      82.5      77.3      73.8      65
thd_fast, ss_cold (dBc)        -73.4     -77.4     -79.1     -60
idd fast, tt (mA)              1.549     1.507     1.487     2.0
idd slow, tt (mA)              0.591     0.536     0.510     0.6
idd fast, ff_hot (mA)          2.196     2.135     2.105     none
idd slow, ff_hot (mA)          0.844     0.765     0.727     none
============================== ========= ========= ========= ==========

With the same core, a smaller Rf alone settles the full-scale step more
slowly, because the heavier load takes current from the slewing output
stage. Its gain is in noise: 3 kohm frees 15 uV of the ff_hot budget for a
faster loop. 2 kohm would free 30 uV, but it leaves 9 uA of slow-mode
current margin at tt, and the tt figure moves with the CDS common mode. Rf
of 3 kohm is chosen for the first stage of section 11, whose noise it
pays for, and the feedback cell took it with that stage.

11 Slew and loop for the full-scale step
========================================

The full-scale step and the return from an overrange sample are slew
limited at ss_cold. While the summing nodes are pulled apart, the input
pair steers the whole tail to one side, and each output-gate pair moves
with the branch current (half the tail) into its two Miller capacitors.
The first core moved its outputs at about 18 V/us each cold: on its
redrawn layout a 1.6 V step settled in 74.0 ns at ss_cold against 65 ns,
and the sample after an overrange lay 104 mV off its line (``signoff run
signoff/mysardrive.toml``, commit 9bc5460).

The slew current was raised without raising the loop's bandwidth or the
noise that comes with it: every current of the first stage grew by 1.4
(tail 280 uA, branch sources 140 uA, folded sinks 280 uA each), and the
input pair was narrowed from 150 um to 120 um, so its gm grew far less
than its current. The extra sink current goes to the CMFB-controlled part
(180 of 280 uA, six times the vbc diode), because the fixed part does not
track the PMOS currents over the corners. The CMFB sinks and their diode
are 0.6 um long, so the vbc pole stays far above the common-mode loop
despite the larger sinks. The output NMOS and its stack replica are
0.65 um long, which raises the lower output-gate node and gives the NMOS
cascodes their headroom in slow mode at ff_hot. Rf is 3 kohm (section 10),
and the slow-mode VCN triode unit is 3.15 um, between the VBN master's
margin at ss_cold and the cascodes' at ff_hot.

Each step below was drawn by ``layout/core.tcl`` and run on its extraction
(``make extract``), with ``signoff sim`` of the named bench at the named
corner unless a full ``signoff run`` is named.

1. A 300 uA stage with Rf of 3 kohm met settle_full (52.7 ns) and overrange
   (0.46 mV) on the schematic at ss_cold (commit 852d688). Its odd unit
   counts (15 branch and fixed-sink units) were drawn as 30 half-width
   units, which the schematic does not show: the extraction gave 24 mV of
   output common-mode error and 50.5 deg of slow-mode common-mode margin
   at ff_hot (commit 827d404). Not adopted.
2. The same stage at 280 uA with even unit counts, so that every drawn half
   holds whole units of the schematic's width: settle_full 56.1 ns and
   overrange 1.34 mV at ss_cold, and 58.6 deg of slow-mode common-mode
   margin at ff_cold. Overrange still missed; its last 25 mV decayed with
   a 4.7 ns time constant, so the slewing had to end about 2 ns earlier.
3. At 320 uA (tail and branch units 32 and 16): overrange 0.21 mV, but the
   slow-mode common-mode margin fell to 51.8 deg at ff_cold and the fast
   loop reached 39.5 MHz there. Not taken.
4. At 280 uA with Miller capacitors of 1.54 pF instead of 1.64 pF: every
   row of the driver met at every corner in a full ``signoff run``
   (settle_full 51.7 ns and overrange 0.43 mV at ss_cold, noise_fast
   192.8 uV at ff_hot), but the slow-mode common-mode margin was 57.6 deg
   at ff_cold and 55.2 deg at the worst of its ten mismatch seeds.
5. The CMFB degeneration raised from 2.7 to 3.3 kohm (12.5 um): 59.6 deg at
   ff_cold and 57.3 deg at the worst seed, at the cost of the output
   common-mode error at ff_hot, 8.4 mV against 7.5 mV (limit 10). Adopted,
   with the NMOS cascodes drawn as 12 wider units instead of 18, whose
   drawing coupled gnp to foldp 6 % more than gnn to foldn.

The table gives the worst corner of each figure of the adopted stage on
its extraction (``signoff run signoff/mysardrive.toml``, commit 2562aff)
against the first sizes on the redrawn layout (the same command at commit
9bc5460).

=============================== ============== ============== =============== ==========
Figure                          first sizes    this stage     worst at        Limit
=============================== ============== ============== =============== ==========
settle_full (ns)                74.04          51.50          ss_cold         65
overrange recovery (mV)         104.1          0.35           ss_cold         1
settle_fast (ns)                56.98          39.91          ss_cold         80
settle_slow (ns)                229.7          168.0          ss_cold         320
pm_dm_fast (deg)                74.02          72.01          ff_cold         55
pm_cm_fast (deg)                64.93          64.28          ff_hot          55
pm_cm_slow (deg)                60.72          59.52          ff_cold         55
pm_cm_slow_mismatch (deg)       59.79          58.52          ff_cold, seed   55
noise_fast (uV rms)             181.8          192.8          ff_hot          200
thd_fast (dBc)                  -78.86         -79.63         ss_cold         -60
idd fast / slow, tt (mA)        1.487 / 0.510  1.644 / 0.568  tt              2.0 / 0.6
headroom (mV)                   105.4          103.3          ss_cold         100
output_cm (mV)                  7.33           8.55           ff_hot          10
mode_change (ns)                113.0          101.9          ss_hot          200
psrr_vdd, worst of 30 (dB)      60.90          54.49          tt              50
psrr_gnd, worst of 30 (dB)      61.12          56.80          tt              50
core_gain (dB)                  87.5           81.37          ss_cold         80
offset_sigma, stretch (mV)      4.40           7.08           tt              2
=============================== ============== ============== =============== ==========

The fast loop now spans 24 to 39 MHz over the corners (model_ugf_fast is
held to 40 MHz on the fitted model), and the core's open-loop gain lost
6 dB, because the CMFB sinks at 0.6 um and 180 uA lower the output
resistance at the fold nodes; core_gain is from ``signoff run
signoff/core.toml`` of ``make test`` at commit d052752, the first sizes'
from commit d71a2b3.

Figures that moved the wrong way: the offset over 30 mismatch samples at tt
rose from 4.4 to 7.1 mV sigma, because the CMFB sinks now carry 180 uA at
0.6 um, a third of the gate area they had at 120 uA and 1 um, and the pair
is narrower; offset_sigma is a stretch row that was missed before. The
worst VDD rejection sample fell from 60.9 to 54.5 dB, the noise margin at
ff_hot is 7 uV and the open-loop gain's margin 1.4 dB.

Design targets on the extracted core, against their figures in the same
run: settle_fast at most 50 ns at every corner (met, 39.9 ns at ss_cold);
slow-mode common-mode margin at least 60 deg at every corner (not met,
59.5 deg at ff_cold and 58.5 deg at the worst of ten seeds there);
worst-sample rejection from VDD at least 62 dB at tt (not met, 54.5 dB).
