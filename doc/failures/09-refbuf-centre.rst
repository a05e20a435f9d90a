=====================================================
Reference buffer: centre 32 mV off VDD/2
=====================================================

1 Seen
======

The first cut of the outer loop held (VREFP + VREFN)/2 at 1.682 V for
VDD/2 = 1.650 V at tt, 32 mV off against the 10 mV budget (operating point
in the design runs).

2 Cause
=======

Three faults added up. The PMOS cascode bias diode (1 um by 8 um) needed
3.0 V of gate drive at 10 uA, so its cascodes barely worked. The fixed fold
sinks copied a diode that sat at 1.05 V while they sat at 0.62 V, a 4 %
error of 30 uA. And the CMFB set only a third of the sink current through a
one-to-two mirror, so its 0.1 mS pair had to be about 30 mV off to make up
the difference.

3 Fix
=====

The cascode diode is 1 um by 3 um. A cascode over the IBR diode holds its
drain at the fold nodes' level, and the fixed sinks are 4 um long. The CMFB
runs at 40 uA with wider, shorter input devices and sets half of each sink
one to one. The centre error at tt fell to 9.5 mV and then to 5.7 mV; it
stays near 6 mV over the corners because what is left is the CMFB's
residual systematic current over its gm.
