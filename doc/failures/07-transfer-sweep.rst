=====================================================
Model bench: transfer sweep failed its first point
=====================================================

1 Seen
======

On the re-sized core with its NMOS cascodes drawn as 12 units, the model
bench stopped at ss_cold: the slow-mode transfer sweep of
``benches/model/transfer.sp`` failed its operating point at -4.4 V, with
"singular matrix" at the joints of the sense resistor, then gmin stepping,
source stepping and the transient fallback all failed, and the sweep
stopped at -2.85 V (``signoff run signoff/mysardrive.toml``, commit
2562aff). With the cascodes as 18 units the same bench had run.

2 Cause
=======

Each mode's sweep began at -4.4 V differential, so its first point was
solved from nothing with both outputs against the rails, the input
resistors far outside their range and the tolerances of the deck (reltol
1e-6, abstol 1e-15) taken for the tens of microvolts at the summing
nodes. Every later point starts from its neighbour; the first one does not.

3 Fix
=====

Each mode is now swept from zero outward: up with ``vdif`` and down with a
second source ``vneg`` that subtracts from the input, so that the first
point of each half is the easy one at zero and every other point starts
from its converged neighbour. ``benches/model.py`` joins the halves, the
downward one reversed. A copy of the failing deck with the new sweep ran
both modes at ss_cold in 7 s with no warning and no fallback, and the
fitted swing and cubic term came out symmetric (2.93 V both ways).
