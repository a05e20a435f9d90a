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

The output is inverting from SUMP to OUTP:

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
| vsw, c3               | ``model/transfer.sp``| DC sweep to +-4.4 V differential input. The   |
|                       |                      | summing-node error against the output is      |
|                       |                      | fitted by a cubic within +-1 V, and           |
|                       |                      | ``c3 = -e3 a0``. The swing is the largest     |
|                       |                      | output of the sweep, taken where the slope    |
|                       |                      | has fallen to a fifth of its mid-scale value. |
+-----------------------+----------------------+-----------------------------------------------+
| k, fz, fp of VDD and  | ``model/supply.sp``  | AC from VDD and from ground with the stated   |
| of ground             |                      | imbalance below, divided by the model's       |
|                       |                      | response to a unit coupling, fitted from      |
|                       |                      | 1 kHz to 10 MHz.                              |
+-----------------------+----------------------+-----------------------------------------------+

Matched halves have no differential supply coupling, so a fit on them would
get a null input, and the fit fails on one. The transistor supply run raises
the p side's source resistance by 4 kohm times 0.178 %, the worst imbalance of
Rf / (Rin + 1 kohm) between the two sides over the 30-sample tt mismatch run of
the feedback cell (``make imbalance``, -0.178 % to 0.121 %). The model's
rejection therefore stands for the resistor ratio at its worst sample. The
core's own mismatch, which sets the worst psrr_vdd sample on the transistors,
is not in it.

The loop fit must match the transistors within 2 dB and 15 degrees over its
band, or the bench fails. The fit recovers every parameter of a synthetic loop
within 1 % (``tests/test_model_fit.py``).

3 Parameters
============

The table below is filled from the run named in section 4.

4 Agreement
===========

The bench runs ``step_fast.sp`` on the transistors and on the model at the
same corner and prints settle_err_pct, the difference of the two settling
times over the transistors' own. The locked row model_settle holds it to
15 % at every corner. The fitted model's loop is run again through
``loop.sp``, and the project row model_ugf_fast holds its fast-mode crossing
to 40 MHz, the cap that the noise budget sets at 85 C. The planted fault
``miller_half`` (the four fast-mode Miller capacitors drawn at half their
area in the schematic and the layout) must fail that row.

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

The model has no noise, no supply current and no start-up. Its common-mode
loop is a single integrator, so it has no common-mode phase margin to compare.
The open-loop gain that the transistors' DC transfer gives (88.5 dB in fast
mode at tt) is 4 dB below the gain that their return ratio implies with a
feedback factor of one half (92.6 dB), so part of the loop at low frequency
runs outside the summing nodes. Its path was not traced. The model takes
``a0`` from the loop, which sets its settling, and the bench prints the DC
value as a note.
