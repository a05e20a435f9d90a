=====================================================
Reference buffer: outer loop regulated the kicks
=====================================================

1 Seen
======

In the first cut the outer loop sensed VREFP and VREFN themselves through
its 17/24 ratio network. After one bit trial of 0.85 pC per pin the targets
TP - TN rose by 1.9 mV within 20 ns and relaxed over microseconds, so the
span at the next decisions stood up to 1.7 mV above its idle value
(pulse test at tt in the design runs, outer loop at 1.3 MHz).

2 Cause
=======

An integrating loop that senses the loaded pins holds their average, the
droop after every kick included. The integral of one kick's error is about
0.2 mV us, and a conversion holds about two such kicks, so at 5 MS/s the
loop would lift the span at every decision by the mean droop, about 2 mV,
whatever its bandwidth. A slower outer loop only delays this, and the
start-up row needs it within 10 us.

3 Fix
=====

The outer loop now regulates a quarter-scale replica of the two local loops
(``cells/refbuf_replica.spice``), whose pins carry no array, and the main
loops take the same targets. The replica's devices are single fingers of
the main devices' finger width, its inner-node resistor is one of the main
loop's four parallel bars, its string is four times longer, and VREFP
carries a dummy of the replica's span network at four times its current, so
that each main pin sits at its target with the replica's offset. After the
change the pulse test leaves no tail beyond 20 ns (0.01 mV), and the
decisions see only the local loops' recovery. The cost is 144 uA at tt and
the mismatch between main and replica, which adds to the span error.
