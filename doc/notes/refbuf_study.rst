===============================================
mysardrive reference buffer output-stage study
===============================================

1 Candidates
============

Each reference pin must return within a quarter LSB (0.415 mV differential)
9 ns after a bit trial draws about 0.85 pC out of VREFP and into VREFN. The
study compares two output stages for that task on the same loads, supply and
corners. Both drive the span string (5.6 kohm between the pins) and the
replica dummy on VREFP, which is about 175 uA out of VREFP and 150 uA into
VREFN at the centre of the supply range.

Candidate A is ``refbuf_out``, the adopted stage. Each pin has a
common-source output device (a PMOS pull-up on VREFP, an NMOS pull-down on
VREFN) inside a five-transistor error amplifier with a 200 uA tail, whose
mirror is bridged by rppd bars. At the commit named in section 3 the bridge
is 16 kohm on VREFP and 13 kohm on VREFN. The study reads the cell as
committed and removes only its own decoupling, which the testbench places.

Candidate B is a first cut of the level-shifted flipped voltage follower
(``benches/refbuf_study/fvf_out.spice``). Each pin is the source of a sensing
device, whose drain drives the output device's gate through a source
follower. The follower shifts the level by about one gate voltage, which the
sensing device needs as drain headroom at 3.0 V. A resistor from the sensing
drain to a replica of the shifted level sets the inner node's gain and pole.
The resistor carries no current while the replica matches, so the sensing
current stays at its source's value at every corner. The table gives the
devices of each pin.

=============== ========================= ========================= ==========================
Part            VREFP side                VREFN side                Current (VREFP, VREFN)
=============== ========================= ========================= ==========================
sensing device  PMOS 52 um / 0.4 um       NMOS 15 um / 0.45 um      200 uA, 150 uA
follower        PMOS 20 um / 0.4 um,      NMOS 6 um / 0.45 um       60 uA, 60 uA
                well on its source
output device   PMOS 24 um / 0.4 um       NMOS 16 um / 0.45 um      load plus sensing current
inner resistor  rppd 1 um by 7.5 um       rppd 1 um by 30 um
                (about 2 kohm)            (about 8 kohm)
replica         two diodes at the         two diodes at the         48 uA, 24 uA
                output device's and the   output device's and the
                follower's densities      follower's densities
=============== ========================= ========================= ==========================

The VREFP pull-up runs at a high overdrive, because its gate voltage is part
of the sensing device's headroom at ff_hot. The level shift therefore buys
gm/Id on the VREFN side only. Every current source of candidate B is ideal,
for the study only.

2 Testbench and condition
=========================

``benches/refbuf_study/run.py`` writes one deck per candidate, corner and
decoupling capacitance, runs them with at most three ngspice processes at
once, and writes the tables of section 3. The corners are ss_cold (ss
models, 3.0 V, -20 C, res_wcs and cap_wcs) and ff_hot (ff models, 3.6 V,
85 C, res_bcs and cap_bcs). Each pin carries a square cap_cmim to VSS sized
for 10, 20 or 40 pF at the typical density, so the cap corner makes it 10 %
larger at ss_cold and 10 % smaller at ff_hot.

The targets TP and TN are ideal sources at VDD/2 + 0.425 V and VDD/2 -
0.425 V, for the study only. Candidate A takes them on its pairs' gates and
its two 10 uA bias inputs from ideal sources on VDD. Candidate B takes its
sensing gates from quarter-size diodes of the sensing devices, which hang
from the targets at the sensing current density, through ideal buffers on a
supply of their own. Its pins therefore sit near the targets at both
corners, and the gate drive is not part of its supply current.

Each deck runs three analyses:

- The operating point gives the supply current and, for every transistor
  that must saturate, the margin \|Vds\| - \|Vdsat\|. The PSP model names
  the saturation voltage ``vdss`` and has no ``vdsat``.
- An AC current of 1 A from VREFP into VREFN is swept from 10 kHz to 3 GHz
  at 50 points per decade. The impedance is Z = V(VREFN) - V(VREFP) per
  ampere. ``measure.damping`` fits its poles over the whole sweep and gives
  the least damping and the least decay rate of the poles that carry 1 % of
  the peak. The fit is made with 10 and with 12 poles, and the two must
  agree within 0.02 in damping and 2 % in decay rate, because lower orders
  met the fit's error limit while moving the slowest pole by up to a
  quarter. The figures are those of 12 poles.
- A transient kick of 0.85 pC is drawn out of VREFP into VREFN by an ideal
  current pulse of 0.3 ns (2.83 mA, 10 ps edges), for the study only. The
  error is the change of VREFP - VREFN from the start of the pulse to 9 ns
  later.

The design condition is on the slowest pole pair of output and inner node.
Its decay rate must exceed ln(step / 0.415 mV) / 9 ns, where the step is
2 x 0.85 pC / Cd differential, and its damping must be at least 0.5.

3 Results
=========

The first table gives the dynamic figures of every case and compares each
with the condition of section 2. The peak columns give the largest \|Z\| in
the sweep, its frequency and its phase, so a peak at the low end of the
sweep (0.01 MHz) means that \|Z\| only falls with frequency. The error is
signed, negative when the span is short.

.. study table: begin
   written by benches/refbuf_study/run.py at commit 34de971; edit the script, not the table

===== ======= ===== ======= ========= ========== ========= ======== ======== ======== =========== ========
Cand. Corner  Cd pF Damping Decay /us Needed /us Condition Peak ohm Peak MHz Peak deg 100 MHz deg Error mV
===== ======= ===== ======= ========= ========== ========= ======== ======== ======== =========== ========
A     ss_cold 10    0.92    748       668        met       424      0.0105   0        -53         -0.030
A     ss_cold 20    1.00    223       591        not met   424      0.01     0        -72         -8.431
A     ss_cold 40    1.00    101       514        not met   424      0.01     0        -81         -14.238
A     ff_hot  10    0.97    466       668        not met   537      0.01     0        -54         -1.266
A     ff_hot  20    1.00    190       591        not met   537      0.01     0        -72         -11.729
A     ff_hot  40    1.00    89        514        not met   537      0.01     0        -81         -17.950
B     ss_cold 10    0.52    1584      668        met       92       312      -31      -8          0.000
B     ss_cold 20    0.78    1422      591        met       87       0.012    0        -24         0.000
B     ss_cold 40    0.78    544       514        met       87       0.01     0        -47         -0.205
B     ff_hot  10    0.58    1792      668        met       125      0.0209   0        -11         0.000
B     ff_hot  20    0.77    1146      591        met       125      0.01     0        -29         -0.002
B     ff_hot  40    1.00    470       514        not met   125      0.01     0        -52         -0.465
===== ======= ===== ======= ========= ========== ========= ======== ======== ======== =========== ========

The operating point of each candidate does not depend on Cd:

===== ======= ========= ========== ============ ============= =============== ==============
Cand. Corner  Supply mA Pull-up mV Pull-down mV Pull-up gm/Id Pull-down gm/Id Least other mV
===== ======= ========= ========== ============ ============= =============== ==============
A     ss_cold 0.586     608        723          2.7           3.3             483 (xtn)
A     ff_hot  0.632     829        892          2.3           2.7             699 (xmmn)
B     ss_cold 0.707     674        801          3.3           6.0             847 (xsn)
B     ff_hot  0.747     911        1019         3.0           4.8             194 (xsn)
===== ======= ========= ========== ============ ============= =============== ==============

.. study table: end

4 Conclusion
============

The figures prefer candidate B. Candidate A meets the condition in one case,
ss_cold with 10 pF, and is 1.3 mV short at ff_hot with 10 pF. At 20 and 40
pF its slowest pole decays at about 190 to 220 and 90 to 100 per us against
591 and 514, and the span is 8.4 to 18 mV short at the decision, 20 to 43
times the quarter LSB. Candidate A does not ring, with a damping of 0.92 or
more. Its loops have too little gain, because its output devices run at a
gm/Id of only 2.3 to 3.3. The differential impedance is 424 to 537 ohm up to
a few MHz, so the pin is mostly its capacitor at 100 MHz (-72 to -81 deg at
20 and 40 pF). A smaller Cd helps candidate A because the decay rate grows
faster than the step, as the kick bench found.

Candidate B has four to five times less impedance (87 to 125 ohm) and meets
the condition in five of the six cases. It misses at ff_hot with 40 pF,
where the decay rate is 470 per us against 514 and the error 0.465 mV. At 10
pF both loops show a mild resonance near 310 MHz, the VREFP loop the larger,
with a damping of 0.52 at ss_cold. That is the limit of this cut. The
decision error is at most 2 uV in every case up to 20 pF.

Candidate B costs about 0.12 mA more supply current at both corners, and its
VREFN sensing device keeps only 194 mV of saturation margin at ff_hot. Its
current sources, replica network and gate drive are still ideal or
idealized, and they need real circuits and their headroom before the figures
can stand for the cell. A next cut of B at about 20 pF per pin should trade
some of its decay-rate margin at 10 and 20 pF for current.
