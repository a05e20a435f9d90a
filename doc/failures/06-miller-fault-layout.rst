==================================================
Half-size Miller capacitors broke the drawn core
==================================================

1 Seen
======

The first planted fault for the model halved the width of the four
fast-mode Miller capacitors (16.75 um by 33.5 um) in ``cells/core.spice``
and in the device table of ``layout/core.tcl``. ``make extract`` on a copy
with the patch stopped at LVS: the gate-side plates ycpp, ycnp and ycpn
joined VDD or VSS in the layout (50 nets against 52).

2 Cause
=======

The script places the devices from its table, but the LVS report puts the
gate-side plates of the narrower capacitors on the supply nets, so some of
its wiring does not follow a capacitor's width. The wire at fault was not
traced.

3 Fix
=====

The fault now shortens the bias cell's loop resistor instead
(``tests/faults/loop_resistor_short.patch``), a schematic slip that moves
the same figure of the model: on a copy, the model's fast loop rose from
31.5 MHz to 41.4 MHz at ff_cold with the resistor at 29 um, and to
45.7 MHz with the 26 um of the fault (``signoff sim`` of the model bench on
patched copies). A change of the Miller capacitor size in the layout
script needs its wiring checked by LVS, which ``make extract`` does.
