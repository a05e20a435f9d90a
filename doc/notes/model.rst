====================================
mysardrive core macromodel
====================================

1 Design
========

``model/mysardrive_amp.va`` is a fully differential, continuous-time
macromodel of the amplifier core, compiled by OpenVAF. ``model/core_model.spice``
wraps it in a subcircuit named ``core`` with the drawn core's ports, so that
any bench of the driver runs on the model by including the wrapper in place
of the core. The bias, shifter and feedback cells and the array stay the
kit's devices in those runs. The bias lines end in resistors near the diode
levels of the core, so the bias cell keeps its operating point.

The model holds these states, each a node with a 1 pF unit capacitance:

* ``x``, the dominant pole. A transconductance ``gm = 2 pi gbw Cu`` drives
  ``R1 = a0 / gm``. Its current is limited to ``gm vlim`` with
  ``vlim = sr / (2 pi gbw)``, so the output slews at ``sr``.
* ``w``, the non-dominant pole ``fp2`` with the nulling zero ``fz``:
  ``y = w + (fp2 / fz) (x - w)`` gives ``(1 + s / wz) / (1 + s / wp2)``.
  A negative ``fz`` is a right-half-plane zero.
* ``cm``, the common-mode loop, an integrator of unity-gain frequency
  ``fcm`` from the midpoint of the supplies to the mean of SENSEP and
  SENSEN.
* ``hvdd``, ``pvdd``, ``hvss`` and ``pvss``, the supply coupling. Each
  supply is high-passed at 1 Hz and shaped by ``k (1 + s / wz) / (1 + s / wp)``,
  and the result is added to the input.

The output is inverting from SUMP to OUTP::

    vod = -clip(y (1 + 2 |c3| y^2)^(-+1/2), vsw),  OUTP = cm + vod / 2,  OUTN = cm - vod / 2

each behind the output resistance ``ro``. The bracket is y - c3 y^3 near
zero, with the upper sign for positive c3, and stays monotonic at any swing,
where a plain cubic folds back and gives the model a second operating point.
``clip`` is linear to about half its limit and then bends sharply, so the
swing ``vsw`` adds no third-order term of its own. The input stage's current
limit has the same shape, with a softer knee (``u / (1 + u^4)^(1/4)``), so
that the slew comes from a current limit behind a linear transconductance. Every parameter exists for each mode, and the model blends
the two by a smooth step of SPD / VDD, so a change of SPEED moves the model
through the same line as the core.

2 Fit
=====

The command bench ``model`` (``benches/model.py``) fits the model at the
corner that signoff gives, on the core netlist of that run (the extracted
core), and then compares the two. The table below gives the block run behind
each parameter. Every block run is a deck in ``benches/`` or
``benches/model/`` that runs once on the transistors and once or twice on the
model.

+-----------------------+----------------------+-----------------------------------------------+
| Parameter             | Block run            | Method                                        |
+=======================+======================+===============================================+
| a0, gbw, fp2, fz, ro  | ``loop.sp``          | Return ratio of the transistors' differential |
|                       |                      | loop (Tian probe), array switch closed and    |
|                       |                      | open, fitted from 1 kHz to ten times the      |
|                       |                      | crossing as A(s) / (a + b ro). The network    |
|                       |                      | terms a and b come from two model runs at     |
|                       |                      | ro = 100 and 400 ohm.                         |
+-----------------------+----------------------+-----------------------------------------------+
| fcm                   | ``loop.sp``          | Common-mode crossing of the transistors, set  |
|                       |                      | on the model's own common-mode network.       |
+-----------------------+----------------------+-----------------------------------------------+
| sr                    | ``model/slew.sp``    | Mean slope from 20 % to 80 % of a 2 V         |
|                       |                      | differential output step, worse edge, then    |
|                       |                      | scaled once by the model's own slope in the   |
|                       |                      | same run.                                     |
+-----------------------+----------------------+-----------------------------------------------+
| vsw, c3               | ``model/transfer.sp``| DC sweep out to +-4.4 V differential input,   |
|                       |                      | each half from zero. The                      |
|                       |                      | summing-node error against the output is      |
|                       |                      | fitted by a cubic within +-1 V, and           |
|                       |                      | ``c3 = -e3 a0``. The swing is the largest     |
|                       |                      | output of the sweep, taken where the slope    |
|                       |                      | has fallen to a fifth of its mid-scale value. |
+-----------------------+----------------------+-----------------------------------------------+
| k, fz, fp of VDD and  | ``model/supply.sp``  | AC from VDD and from ground with the stated   |
| of ground             |                      | imbalance below, divided by the model's       |
|                       |                      | response to a unit coupling, fitted from      |
|                       |                      | 1 kHz to a quarter of the mode's loop         |
|                       |                      | crossover, at most 10 MHz (see below).        |
+-----------------------+----------------------+-----------------------------------------------+

Matched halves have no differential supply coupling, so a fit on them would
get a null input, and the fit fails on one. The transistor supply run raises
the p side's source resistance by 3 kohm times 0.164 %, the worst imbalance of
Rf / (Rin + 1 kohm) between the two sides over the 30-sample tt mismatch run of
the feedback cell (``make imbalance``, -0.164 % to 0.155 %). The model's
rejection therefore stands for the resistor ratio at its worst sample. The
core's own mismatch, which sets the worst psrr_vdd sample on the transistors,
is not in it.

On the redrawn core the input-referred coupling from VDD in slow mode has a
notch near the slow loop's crossover: at tt it falls from 2.2e-4 at 1 kHz to
0.85e-4 at 5.6 MHz while its phase swings from -19 to +39 deg, where the
resistor-imbalance path and the layout's remaining asymmetry cancel. One zero
and one pole cannot follow a notch: fitted to 10 MHz, the slow VDD coupling
missed by 3.79 dB and 46.5 deg, and the bench failed (``signoff sim
signoff/mysardrive.toml model --corner tt``, commit 96f82f3). A fit to half
the crossover still missed by 2.82 dB and 26.5 deg at ff_cold with the
planted bias fault, which moves the crossover up. Each mode's fit now ends at
a quarter of its measured differential crossover (about 2 MHz slow and 7 MHz
fast at tt). Refitted to that band, the saved transistor runs of the five
corners on the first and the re-sized core, and of four corners under the
bias fault, gave misfits of at most 0.74 dB and 4.9 deg, except the fast
ground coupling under the bias fault at ss_hot, 1.95 dB and 17.7 deg. The
model's supply coupling above a quarter of the crossover is not fitted.

The loop fit must match the transistors within 2 dB and 15 degrees over its
band, or the bench fails. The fit recovers every parameter of a synthetic loop
within 1 % (``tests/test_model_fit.py``).

3 Parameters
============

The table gives every parameter at every corner, with the block run it
comes from (section 2). The figures are from the ``signoff run`` of
``.ci/run`` on a clean clone of commit 86a8aa8, on the extracted re-sized
core, and ``model/note_tables.py`` writes the table from that run's logs.
Every fit met its tolerance there: the worst loop misfit was 0.71 dB (slow
mode, ff_cold) and 6.33 deg (fast mode, ff_cold), and the worst
supply-coupling misfit 0.89 dB and 3.37 deg (fast mode, VDD, ff_hot and
ss_hot). The DC gain from the transfer sweep, which the model does not use,
was 10,700 to 16,500; the first sizes gave 21,000 to 32,000 (commit
b510acc).

.. parameter table: begin
   written by model/note_tables.py from ``signoff run signoff/mysardrive.toml of .ci/run on a clean clone`` at commit 86a8aa8; edit the generator, not the table

========= ==== ==== ======== ========= ========= ========= ========= =========
Parameter Mode Unit Run      tt        ss_hot    ss_cold   ff_cold   ff_hot
========= ==== ==== ======== ========= ========= ========= ========= =========
a0        fast -    loop     22675     20431     20359     24294     20970
gbw       fast MHz  loop     64.3      52.3      53.0      80.6      79.5
fp2       fast MHz  loop     280       257       250       303       307
fz        fast MHz  loop     -636      -504      -473      -777      -787
ro        fast ohm  loop     230       255       265       208       204
fcm       fast MHz  loop     11.65     9.29      9.65      14.54     14.16
sr        fast V/us slew     85.3      77.3      58.7      96.1      127.8
vsw       fast V    transfer 3.23      2.91      2.93      3.54      3.53
c3        fast 1/V2 transfer -5.53e-03 3.68e-04  -1.80e-02 -8.75e-03 1.32e-03
kvdd      fast dB   supply   -73.8     -74.2     -74.3     -73.3     -73.4
fzvdd     fast MHz  supply   4.36      3.65      3.56      5.66      5.39
fpvdd     fast MHz  supply   3.0       2.6       2.5       3.7       3.5
kvss      fast dB   supply   -73.8     -74.7     -74.4     -73.0     -73.2
fzvss     fast MHz  supply   1.46      1.24      1.22      1.83      1.77
fpvss     fast MHz  supply   1.7       1.5       1.4       2.2       2.1
a0        slow -    loop     26302     21652     20419     31646     26192
gbw       slow MHz  loop     20.9      16.6      17.2      27.0      26.0
fp2       slow MHz  loop     101       89        86        116       118
fz        slow MHz  loop     -135      -113      -99       -165      -177
ro        slow ohm  loop     445       526       542       377       380
fcm       slow MHz  loop     7.12      5.66      5.89      9.05      8.68
sr        slow V/us slew     17.3      15.4      11.6      20.4      25.7
vsw       slow V    transfer 3.23      2.92      2.93      3.54      3.53
c3        slow 1/V2 transfer 4.83e-03  -5.80e-02 -1.28e-01 6.48e-02  -1.17e-02
kvdd      slow dB   supply   -73.9     -74.5     -74.4     -73.3     -73.4
fzvdd     slow MHz  supply   3.96      3.52      3.55      4.60      4.52
fpvdd     slow MHz  supply   2.1       1.8       1.9       2.4       2.3
kvss      slow dB   supply   -73.7     -74.3     -74.2     -73.0     -73.1
fzvss     slow MHz  supply   1.28      1.09      1.12      1.50      1.46
fpvss     slow MHz  supply   1.7       1.4       1.4       2.0       1.9
========= ==== ==== ======== ========= ========= ========= ========= =========

.. parameter table: end

The rejection terms are input-referred, so the rejection at the output is
about 6 dB worse than ``kvdd`` and ``kvss`` at low frequency, close to the
0.25 e of section 2 for e = 0.164 %.

4 Agreement
===========

The bench runs ``step_fast.sp`` on the transistors and on the model at the
same corner. For each edge of the step it takes the difference of the two
settling times over the transistors' own, and prints the worse edge as
settle_err_pct (magnitude) and settle_diff_pct (signed). The locked row
model_settle holds the magnitude to 15 % at every corner. The table gives the
figures of the run of section 3: the model's own loop, and thd_fast (the
1.6 Vpp, 1 MHz tone of the transistor bench) on the model and on the
transistors.

.. agreement table: begin
   written by model/note_tables.py from ``signoff run signoff/mysardrive.toml of .ci/run on a clean clone`` at commit 86a8aa8; edit the generator, not the table

===================== ==== ===== ====== ======= ======= ======
Figure                Unit tt    ss_hot ss_cold ff_cold ff_hot
===================== ==== ===== ====== ======= ======= ======
settling, transistors ns   30.03 37.96  39.95   22.15   20.74
settling, model       ns   28.66 36.69  38.34   21.19   19.88
settle_diff_pct       %    -4.56 -3.35  -4.08   -4.35   -4.13
model loop, fast      MHz  30.38 24.25  24.62   38.80   38.14
model margin, fast    deg  73.7  75.1   74.3    71.8    72.4
model loop, slow      MHz  9.69  7.53   7.79    12.80   12.31
model margin, slow    deg  76.5  77.6   76.4    75.2    76.1
thd_fast, model       dBc  -82.1 -82.7  -66.5   -80.0   -89.6
thd_fast, transistors dBc  -99.7 -80.4  -79.6   -106.7  -98.4
===================== ==== ===== ====== ======= ======= ======

.. agreement table: end

The model settles 0.9 to 1.6 ns (3.3 to 4.6 %) before the transistors at
every corner in this run, although its loop matches theirs within 0.71 dB
and 6.3 deg; on the first sizes the gap was 3.2 to 4.0 ns (commit
b510acc). On the 2 V step
of the slew run at ff_hot, in a development run of the bench, the
transistors took 8.6 ns to go from 20 mV to 2 mV of their final value and
the model about 6 ns, with a knee of 2, 3, 4 or 6 in its current limit. The difference therefore lies in a recovery after slewing
that the small-signal fit does not see. On the first sizes the model's
thd_fast lay within 6.4 dB of the transistors' at tt and the slow corners,
and 17 to 19 dB above it at the fast corners; on the re-sized core it is
above it by 17.6 dB at tt, 13.1 dB at ss_cold, 26.7 dB at ff_cold and
8.8 dB at ff_hot, and 2.3 dB below it at ss_hot. Which term of the model sets its distortion at
the fast corners was not traced. The fitted model's loop is run again through
``loop.sp``, and the project row model_ugf_fast holds its fast-mode crossing
to 40 MHz, the cap that the noise budget sets at 85 C. The planted fault
``loop_resistor_short`` (the bias cell's loop resistor drawn 26 um long for
39 um) raises every transconductance of the core by about half and must fail
that row.

5 Long records
==============

``benches/model/sfdr.sp`` runs 4096 frames of a coherent 1.6 Vpp differential
tone (1001 cycles in 4096 samples) through the model into the sampling array,
in the fast frame (200 ns, 80 ns track phase, a 1.22 MHz tone) and in the slow
frame (440 ns, 320 ns track phase, a 555 kHz tone). The array's switches are
linear 200 ohm and 50 ohm switch elements on the kit's 2 pF capacitor. With the
kit's switch devices one record takes about ten minutes. The record therefore
measures the driver model's own linearity, and the switches' distortion is
left to the transistor benches. Each held sample is read 100 ns into its hold
phase, and ``measure/sfdr.py`` takes the SFDR of the record without a window.

6 Limits of the model
=====================

The knee of the input stage's current limit is fitted to no transistor run in
the long record's own regime. Only the mean slope from 20 % to 80 % of the 2 V
step is fitted, and the slow-mode records depend on the knee: in a review run
on an earlier card at tt, sfdr_slow moved from 65.0 dB to 121.1 dB when the
slew rate alone was raised tenfold. Three attempts are recorded. A tanh input
stage gave -90.4 dBc in thd_fast at tt against the transistors' -103.1 dBc (a
development run on the tt card). The knee of order 4 now in the model gives
-105.2 dBc there (section 4). Knees of order 2, 3, 4 and 6 were set against
the transistors' 2 V step path at ff_hot, with rms differences of 45, 33, 32
and 29 mV in fast mode and 79, 64, 42 and 59 mV in slow mode, so 4 to 6 fit
that path best (development runs at commit 749ab18, the order-4 run at the
slew rate before its calibration). A transistor record of the same tone, which
would settle the point, takes tens of minutes a corner, too long for every
corner in CI. The SFDR figures are therefore the model's, and the point stands
in ``signoff/pending`` as model_knee.

The model has no noise, no supply current and no start-up. Its common-mode
loop is a single integrator, so it has no common-mode phase margin to compare.
The open-loop gain that the transistors' DC transfer gives (88.5 dB in fast
mode at tt) is 4 dB below the gain that their return ratio implies with a
feedback factor of one half (92.6 dB), so part of the loop at low frequency
runs outside the summing nodes. Its path was not traced. The model takes
``a0`` from the loop, which sets its settling, and the bench prints the DC
value as a note.
