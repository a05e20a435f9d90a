=====================================================
Mode controller: SPEED moved on the sampling edge
=====================================================

1 Seen
======

With SPEED driven from a kit logic cell (``sg13g2_buf_2`` on VDDD, 0.2 ns
input edge) and the array's gates switching with 1 ns edges, the valid
sample taken at a change from slow to fast was 4.51 mV off the same sample
one frame earlier at ff_hot and 1.55 mV off at tt, at both signs of a
+-0.8 V input, against the 1 mV settling band and the 1.66 mV LSB. The
change from fast to slow moved its sample by 0.03 mV at most. These are
the speed_edge bench's figures at commit b4ec023, run through
``signoff sim`` at tt and ff_hot.

The mixed-signal run had passed, because it drove SPEED through a 1 ns
ramp and 1 kohm, which held the shifter back until the bottom-plate switch
had opened. The mode_change bench toggles SPEED inside a hold phase, and
the controller's own testbench checks the RTL alone.

2 Cause
=======

``mode_control`` applied a change on the hold-start edge, the edge on which
``track`` falls and the array samples. The core's speed switches move the
outputs within about 0.5 ns of the SPEED pin, before a bottom-plate switch
with a 1 ns gate edge has opened, so the sample survived only if the switch
won a race between two outputs of one clock edge. Why the change to slow
disturbs its sample so much less was not studied.

3 Fix
=====

A change is still decided at the hold start, but SPEED and ``ready`` are
applied one cycle later, 10 ns into the hold phase, after both array
switches have opened. The frame, both counts and the ready rule are
unchanged. The speed_edge row holds each change's sample within 1 mV at
every corner, the mixed-signal run drives SPEED through the same kit
buffer, and the controller's testbench fails a change on the hold-start
edge (planted fault ``tests/faults/speed_on_hold_start.patch``). With the
fix the speed_edge bench gave 0.003 mV at tt and 0.002 mV at ff_hot in the
same ``signoff sim`` runs.
