=============================
mysardrive mode controller
=============================

1 Design
========

``mode_control`` is the small synchronous block in the SAR's 1.2 V domain
that drives the driver's SPEED pin, the array frame (``track``) and the
``ready`` flag. It runs on the 100 MHz bit clock, so one cycle is 10 ns and
a hold phase of 120 ns is 12 cycles. The RTL is ``logic/mode_control.sv``.

The asynchronous speed request passes two flip-flops before it is used. The
active-low reset is asserted at once and released through a two-flip-flop
synchroniser, so every register leaves reset on the same edge. A phase
counter runs the frame, and one down-counter holds off ``ready`` after reset
and after each SPEED change. Every output is a register, with a defined value
from the moment ``rst_n`` is low.

2 Ports and parameters
======================

The module has the ports below. The interface is fixed, because the
mixed-signal run instantiates the same module.

=========== ====== ===========================================================
Port        Dir    Function
=========== ====== ===========================================================
clk         in     100 MHz bit clock
rst_n       in     asynchronous reset, active low
speed_req   in     asynchronous request, 1 = fast mode, 0 = slow mode
speed       out    SPEED pin of the driver, 1 = fast mode
track       out    1 during the track phase (array switches closed)
ready       out    1 at the track start of every valid sample
=========== ====== ===========================================================

The two counts are parameters and can be overridden at instantiation.

=============== ======= ====== ==============================================
Parameter       Default Time   Covers
=============== ======= ====== ==============================================
CHANGE_CYCLES   30      300 ns mode_change row, 200 ns
STARTUP_CYCLES  1200    12 us  startup_ready row, 10 us
=============== ======= ====== ==============================================

CHANGE_CYCLES must be larger than the 12-cycle hold phase, so that the first
track phase of a new frame always begins with ``ready`` low.

3 Frame
=======

Each frame is a track phase followed by a hold phase. The track length
follows SPEED, and the hold phase is the same in both modes.

====== ================= ================= ================= ===========
Mode   Track             Hold              Frame             Sample rate
====== ================= ================= ================= ===========
fast   8 cycles, 80 ns   12 cycles, 120 ns 20 cycles, 200 ns 5 MS/s
slow   32 cycles, 320 ns 12 cycles, 120 ns 44 cycles, 440 ns 2.27 MS/s
====== ================= ================= ================= ===========

In reset, ``track`` is high and the controller waits at the start of a slow
track phase. That first track phase ends about 33 cycles after the release
of ``rst_n``, two of them in the reset synchroniser.

4 SPEED and ready
=================

4.1 Normal operation
--------------------

SPEED changes only at the start of a hold phase, on the edge where ``track``
falls, and only when the synchronised request differs from SPEED. ``ready``
falls on the same edge and the change count starts. Once the count has
expired, ``ready`` rises at the start of the next track phase, together with
``track``. A sample is valid when ``ready`` was high at the start of its
track phase. A track phase whose length differs from the one before
therefore never holds a valid sample.

A request that arrives while a count runs is applied at the next hold start
and starts the count again. A request shorter than a frame moves SPEED only
if the synchronised request still differs from SPEED at a hold start, and is
then undone by the next hold start like any other request.

The sketch shows a change from slow to fast with the default counts, one
character per cycle after the change.

::

    cycle          0           12      20          32
                   |           |       |           |
    track    ==...=\___________/=======\___________/=======\_____
    speed    ______/=============================================
    ready    ======\_______________________________/=============
                   ^ SPEED changes at a hold start ^ ready rises at
                     and the count starts            a track start

After a change to fast, ``ready`` rises 32 cycles (320 ns) after SPEED
moves. After a change to slow it rises 56 cycles (560 ns) after, because
the second track start of the slow frame comes later. Both cover the
30-cycle count.

4.2 Start-up
------------

After reset, SPEED is held low until the start-up count has expired,
whatever the request, because startup_ready is measured in slow mode. A fast
request pending then is applied at the next hold start as an ordinary change
with its own change count. Without a pending request, ``ready`` rises at the
first track start after the count. In the testbench run of section 8,
``ready`` rose 12.33 us after the release of ``rst_n`` with the request low.
With the request held high through reset, SPEED rose after 12.22 us and
``ready`` after 12.54 us.

The start-up count runs from the release of ``rst_n``. It covers the
startup_ready figure only if ``rst_n`` is released no earlier than the
instant that figure is measured from, VDD within 1 % of its final value.
The datasheet must state this as the reset condition.

5 Counts
========

The counts are derived from the project rows mode_change and startup_ready
on the extracted core at the five corners, as recorded in the README from
the ``.ci/run`` sign-off of commit 78e495b.

=============== ======== ================ ======== =========== ==============
Row             Worst    Worst at         Limit    Count       Margin on limit
=============== ======== ================ ======== =========== ==============
mode_change     104.5 ns ss_hot           200 ns   30, 300 ns  1.5
startup_ready   6.13 us  ss_cold          10 us    1200, 12 us 1.2
=============== ======== ================ ======== =========== ==============

Each count covers the row limit rather than the worst measured figure. The
rows are locked and fail CI when missed, so every build that passes them is
covered by the same counts, while a count fitted to one build's figure
would become unsafe when a later change moves that figure within its limit.
Against the measured figures the margins are 2.9 (change) and 2.0
(start-up). The cost is small, because the frame quantises ``ready`` to a
track start in any case (section 4.1).

6 Testbench
===========

``logic/tests/mode_control_tb.sv`` runs the controller with the default
counts and four more instances with overridden counts, each watched by its
own scoreboard. The scoreboard follows the rules of section 4 from the pins
alone and times every event with the simulator clock. It checks the
following at every clock edge:

- every output is 0 or 1, and changes only on a rising clock edge or at
  reset, and holds its reset value while ``rst_n`` is low;
- SPEED changes only at a hold start, never before the start-up count,
  only toward a value that the request held in the three cycles before,
  and always when a settled request differs from SPEED at a hold start
  once the start-up count and two cycles of synchroniser latency have
  passed;
- every track phase lasts 8 cycles in fast mode and 32 in slow mode, and
  every hold phase 12 cycles;
- ``ready`` falls only with a SPEED change and always with one, rises only
  at a track start and never before either count, and is high at every
  track start after the change count has expired and the start-up count
  has expired by two cycles;
- no track phase that began within a count is marked valid, and the frame
  length changes only in a frame that began with ``ready`` low.

The stimulus covers a fast and a slow request held through reset, a fast
request arriving at 18 points around the end of the start-up count, a
request at every cycle of the slow and the fast frame in both directions at
three offsets within the cycle, a second request at every cycle of a running
change in both directions, requests from 0.3 ns to 39 cycles long at every
cycle of both frames, and 3000 random requests with resets at random times.
The four instances with overridden counts use change counts of 32, 33, 56
and 57 cycles, which sit on both sides of a track start after a change to
fast and to slow, so a count that is one cycle short or long fails. They run
4000 random requests each with resets in between. Every random sequence has
a fixed seed.

The testbench prints the number of checks and of failures. A run in which
any scoreboard saw no valid sample counts as a failure. The command bench
``python3 logic/simulate.py bench`` builds it with ``iverilog -g2012`` and
runs ``vvp``, under a time-out of 600 s, and exits non-zero when either
fails or a figure line is missing.

7 Reset test
============

``logic/tests/reset_test.sv`` holds ``rst_n`` low from the first instant
with the clock running and a random request, then runs 600 cycles of random
request timing with two more resets, for the default counts and for a
start-up count of 50 cycles. Every output of both instances is sampled on
both clock edges, after every output change and just after each reset is
asserted, and every X or Z counts as one unknown. The command bench is
``python3 logic/simulate.py reset``.

8 Results
=========

The figures below are from ``signoff sim`` of the ctrl_sim and ctrl_reset
benches, in a configuration that holds only these benches and the locked
limits, on the uncommitted working tree over commit 4da50e4. The counts of
checks and samples are printed by the same runs.

=============== ========== ====== ================================
Bench           Figure     Value  Extent
=============== ========== ====== ================================
ctrl_sim        failures   0      2,064,798 checks
ctrl_reset      unknowns   0      7,638 output samples
=============== ========== ====== ================================

The planted fault ``tests/faults/ready_at_expiry.patch`` raises ``ready``
as soon as a count expires. Applied to a copy of the RTL, it made the
testbench print 6844 failures over 1,963,625 checks, and the faults check
of ``signoff run`` on the same configuration saw the ctrl_bench row go from
pass to fail.

9 Flow
======

``flow/run.py`` runs the stock OpenROAD flow for ihp-sg13g2 from an empty
work home in ``build/flow`` with ``flow/config.mk`` and
``flow/constraint.sdc``, and reads the figures from its reports. The flow
times the slow (1.08 V, 125 C) and the fast (1.32 V, -40 C) Liberty corners
in one session. The SDC sets a 10 ns clock, 2 ns of output delay on every
output, false paths from the two asynchronous inputs, and a derate of 1.05
on late paths and 0.95 on early paths. The die is 120 um by 120 um with an
80 um core. The flow's own LVS target is not run.

The slack figures are the worst over both corners, so they are no better
than the slow corner's setup slack and the fast corner's hold slack. The
routing figure is the violation count after the last detailed-routing
iteration, taken from the routing log and checked against the routing
metrics.

================= ========== =================================================
Figure            Value      Note
================= ========== =================================================
setup_slack_ns    7.09 ns    slow corner, ``track`` to its output port
hold_slack_ns     0.1246 ns  fast corner, between the request flip-flops
violations        0          after detailed routing
area              2003.1 um2 standard cells, fill left out
cells             107        standard cells, fill left out
================= ========== =================================================

The figures are from ``signoff sim`` of the ctrl_flow bench, which ran
``flow/run.py`` and the whole flow on the same working tree in about
70 s of flow time.
