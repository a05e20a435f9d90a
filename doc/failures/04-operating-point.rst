===================================================
Operating point failed with the shifter in the loop
===================================================

1 Seen
======

The ``loop`` bench at ff_cold and the ``psrr`` bench in one mismatch sample
lost an AC run because no operating point was found. Gmin and source
stepping failed, and the transient fallback stopped with a too-small step.
With the array's top switch open the loop bench failed at tt as well.

2 Cause
=======

With the switch open, the capacitor's top plate had no DC path at all. The
remaining failures came from solving the shifter latch and the speed
switches it drives in one Newton loop: with ideal SPD and SPDB levels the
same circuits converged at once by gmin stepping.

3 Fix
=====

The array fixture has a 100 Gohm leakage on each plate, which droops a held
sample by 1 uV in 120 ns. Every bench of the whole driver gives a
``.nodeset`` on SPD, SPDB, the two shifter latch nodes and the bias
start-up sense node, the four reference lines and the outputs, for the
mode it starts in.
When Newton and its stepping still fail, the transient fallback now takes
10 ns steps over 10 us (``optran`` in the configuration's ``[spice]`` init)
instead of 100 ns steps, which had stalled in slow mode at ff_cold.

4 Open array plate
==================

The ``loop`` bench still reached its point through the transient fallback
at ss_cold in fast mode, in every analysis with the array's top switch open.
The open plate is held only by the 100 Gohm leakage and the off gate, and the
capacitor model joins it to an internal node through 55 mohm. Newton, both
gmin steppings and source stepping fail on that pair at the corner of least
leakage. The fallback's point was not settled. The following table gives its
error against the settled point.

==================  ===========
Node                Error
==================  ===========
OUTP, OUTN          -94 uV
SUMP, SUMN          -76 uV
output-stage gates  -57 uV
bias node p         -354 uV
open top plate      +14.9 mV
==================  ===========

The ``loop`` bench now holds an open plate at ground through 100 ohm, as
the converting array's DAC does. After the headroom repairs, every analysis
at every corner of the bench converges by Newton or gmin stepping, with no
transient fallback (``signoff sim signoff/mysardrive.toml loop`` at ss_cold
and tt, schematic). The error table above was read on the first build.

5 Extracted core
================

On the extracted core the loop bench fell back again in its fast-mode
analyses with the array open, and so did runs of other benches. The
extraction holds pieces of metal that touch no device, tied to ground
only through 1e15 ohm. A 1 Tohm shunt on every node (``rshunt`` in the
configuration's options) gives them a DC level, and the loop bench then
converges by gmin stepping at every corner in both modes.

In the sign-off run at commit 9a73148, two of the 30 psrr samples at tt
still reached their fast-mode point through the fallback, and so did the
pixel bench at ss_cold, whose array plates are open at the first instant.
A copy of the psrr run at ss_cold converged with a 100 Gohm shunt, and its
converged outputs lay 90 uV from the fallback's. In a whole sign-off run
the 100 Gohm shunt, together with a hint that named more of the core's
nodes, sent 19 runs of seven benches to the fallback instead of three, so
the 1 Tohm shunt and the shorter hint were kept. The open cases are listed
in ``signoff/pending``.

The pieces that touched no device were the bodies of the rppd bars, which
Magic extracts as nodes of their own. Since the redrawn core, each body is
folded into its resistor (``layout/fold_bodies.py``), no extracted node
floats, and the configurations carry no node shunt. On the redrawn core at
commit 827d404 the loop bench converges by gmin stepping at every corner
without it, three of the 30 psrr samples at tt (1, 19 and 26) and the
core_gain bench at tt reach their point through the fallback, and the pixel
bench was not run.
