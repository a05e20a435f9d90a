=============================================
Start-up bench stopped with a too-small step
=============================================

1 Seen
======

The ``startup`` bench stopped with "Timestep too small" in different runs at
different corners: on the 1 ms ramp at tt where VDDD crossed about 0.73 V,
on the 1 us ramp at ss_cold with the outputs held at VDD, and on the 1 ms
ramp at ff_cold as the bias loop came on near 0.88 V of VDD. Changing
reltol moved the failure from one run to another without removing it.

2 Cause
=======

Two events were too fast for the step the solver had taken just before
them. SPEED was tied to VDDD, so on a slow ramp the shifter latch sat in
contention until its pull-down reached threshold and then regenerated. On a
1 us ramp the 1 us maximum step was as long as the ramp, and the bias loop
snapped on between two steps.

3 Fix
=====

SPEED is now driven as the SAR logic drives it: low in reset while VDDD
ramps, and high 20 us after VDDD has settled. The 1 us ramps run at a 100 ns
maximum step, the 1 ms ramps keep 1 us as planned, and ngspice's cshunt
option puts 0.1 fF on every node. The shifter schematic gained wire loads of
5 fF on its inner nodes. The bench then ran at all four corners.

4 Recurrence
============

After the core was resized for headroom, the 1 ms ramp with VDDD present
stopped again at ss_cold, at 514 us with "trouble with node speed", where
VDDD passes about 0.55 V and the shifter latch flips against its input.
A copy of the run with the maximum order of the integration method set to
2 stopped at the same point. A copy with a 0.5 us maximum step on the 1 ms
ramps ran all seven cases, so the bench now uses 0.5 us there. The 1 ms
ramps take about twice the time points they took before.

On the extracted core the same run stopped at the same point with the
0.5 us step. A 50 fF load on the SPEED pin did not help. A 0.25 us or
0.1 us step did, and so did a 1 Tohm shunt on every node at 0.5 us: the
extraction holds pieces of metal that touch no device, tied to ground only
through 1e15 ohm, and their undefined level stalled Newton at the flip.
The shunt (``rshunt=1e12`` in the configuration's options) also lets the
loop bench's operating points converge without the transient fallback, so
it was kept and the step stays at 0.5 us.

The schematic core still stops at this point at ss_cold with the shunt,
at a 0.5 us and at a 0.25 us step (``signoff sim signoff/mysardrive.toml
startup --schematic``), while the extracted core that CI signs off runs
every case. The event is a numerical one at the shifter latch, but it is
not understood, and it stays listed in ``signoff/pending``.

5 Second recurrence
===================

With the node shunt removed (the rppd bodies are folded into their
resistors, so no extracted node floats), the redrawn core stopped at
ss_cold on the 1 ms ramp with VDDD absent, at 515 us with "trouble with
node speed", at the 0.5 us step (``signoff run signoff/mysardrive.toml``,
commit 96f82f3). A 0.25 us step ran that core, but the re-sized core of
``doc/design_notes.rst`` section 11 then stopped on the 1 ms ramp with
VDDD present, at 524 us, with the same message. A copy of that one case
ran to its end with a 0.1 us step, with trapezoidal integration, and with
Gear integration of maximum order 2 and ``trtol=1`` (the truncation-error
tolerance, 7 by default), so that the step is cut back by the local error
before the latch flips rather than by Newton's failure after it.

The bench now runs Gear of order 2 with ``trtol=1`` and the 0.25 us step.
With it, every case ran at the five corners on the extracted re-sized core
and, for the first time, on the schematic core at ss_cold too
(``signoff sim signoff/mysardrive.toml startup --corner C`` with and
without ``--schematic``, commit of the re-sized core), so the open row of
the schematic start-up is closed. The cause at the latch is still a
numerical one that was not traced further.
