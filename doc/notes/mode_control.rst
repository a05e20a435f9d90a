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

CHANGE_CYCLES must be at least the 12-cycle hold phase, so that the first
track phase of a new frame always begins with ``ready`` low, and
STARTUP_CYCLES must be at least 1. Both rules are checked at elaboration by
an ``$error`` in a generate block, which stops Icarus and Yosys (through
``read_slang``) alike.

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
track phase. The controller leaves reset on the second rising edge after
``rst_n`` rises (the synchronised release), and the first track phase ends
32 cycles later, so the first hold start is the 34th rising edge after the
release and the first track start the 46th.

4 SPEED and ready
=================

4.1 Normal operation
--------------------

A change is decided at the start of a hold phase, on the edge where
``track`` falls, when the synchronised request differs from SPEED. The
synchronised request is the request as sampled two rising edges before the
hold start. SPEED moves one cycle later, 10 ns into the hold phase, when the
array's bottom-plate and top switches have opened. ``ready`` falls on that
edge and the change count starts. Once the count has expired, ``ready``
rises at the start of the next track phase, together with ``track``. A
sample is valid when ``ready`` was high at the start of its track phase, so
the sample taken at the hold start of a change is valid when its frame
was. A track phase whose length differs from the one before never holds a
valid sample.

SPEED must not move on the hold-start edge itself. The core's speed
switches move the outputs within about 0.5 ns of the SPEED pin, and a kit
buffer drives that pin faster than the array's gates open, so the sample
just taken would carry part of the change (speed_edge bench,
``doc/failures/12-speed-on-sampling-edge.rst``).

A request that arrives while a count runs is decided at the next hold start
and starts the count again. A request shorter than a frame moves SPEED only
if the synchronised request still differs from SPEED at a hold start, and is
then undone by the next hold start like any other request.

The sketch shows a change from slow to fast with the default counts, one
character per cycle from the hold start.

::

    cycle          0           12      20          32
                   |           |       |           |
    track    ==...=\___________/=======\___________/=======\_____
    speed    _______/============================================
    ready    =======\______________________________/=============
                   ^^ SPEED moves, the count starts ^ ready rises at
                   hold start                         a track start

After a change to fast, ``ready`` rises 31 cycles (310 ns) after SPEED
moves. After a change to slow it rises 55 cycles (550 ns) after, because
the second track start of the slow frame comes later. Both cover the
30-cycle count.

4.2 Start-up
------------

After reset, SPEED is held low until the start-up count has expired,
whatever the request, because startup_ready is measured in slow mode. A fast
request pending then is decided at the next hold start as an ordinary change
with its own change count. Without a pending request, ``ready`` rises at the
first track start after the count. In the testbench run of section 8,
``ready`` rose 12.33 us after the release of ``rst_n`` with the request low.
With the request held high through reset, SPEED rose after 12.23 us and
``ready`` after 12.54 us.

The start-up count runs from the synchronised release and expires
STARTUP_CYCLES rising edges after it. ``ready`` can rise at a track start on
the expiry edge or later, while a change can be decided only at a hold start
after the expiry edge. The count covers the startup_ready figure only if ``rst_n``
is released no earlier than the instant that figure is measured from, VDD
within 1 % of its final value. The datasheet must state this as the reset
condition.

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
counts and six more instances with overridden counts, each watched by its
own scoreboard. The scoreboard follows the rules of sections 3 and 4 from
the pins alone. It numbers the rising edges from the release of ``rst_n``
and times every other event with the simulator clock. A request that moves
within 0.15 ns of a rising edge may be sampled either way, so no check rests
on that sample, and a release of ``rst_n`` that close to an edge is counted
as a failure of the stimulus. The scoreboard checks the following at every
clock edge:

- every output is 0 or 1, and changes only on a rising clock edge or at
  reset, and holds its reset value while ``rst_n`` is low;
- the first hold start is the 34th rising edge after the release, every
  track phase lasts 8 cycles in fast mode and 32 in slow mode, and every
  hold phase 12 cycles;
- SPEED is low up to and including the edge after the expiry edge of the
  start-up count, changes only one edge after a hold start, and after the
  expiry edge equals, one edge after every hold start, the request sampled
  two rising edges before that hold start, so a change with one or three
  synchroniser stages fails, as does a request that is not followed or a
  change on the hold start itself;
- ``ready`` falls only with a SPEED change and always with one, and rises
  only at a track start;
- at every track start, ``ready`` is high exactly when the start-up count
  has expired on that edge or earlier and at least CHANGE_CYCLES cycles have
  passed since the last SPEED change;
- the frame length changes only in a frame that began with ``ready`` low.

The stimulus of the default instance covers a fast and a slow request held
through reset, a fast request arriving at 18 points around the end of the
start-up count, a request at every cycle of the slow and the fast frame in
both directions at three offsets within the cycle, and requests from 0.3 ns
to 39 cycles long at every cycle of both frames. A second request follows a
change at every offset from 0 to 78 cycles after its hold start, in both
directions, which runs past the rise of ``ready`` 31 and 55 cycles after the
change. The first request is placed 3.3 ns into a track phase, so the change
is always decided at the hold start that ends it. The sequence closes with
3000 random requests and resets at random times.

The six other instances are placed so that each count ends on, one cycle
before or one cycle after a frame edge, as listed below. A change count of
31 or 55 cycles ends exactly on the second track start after a change to
fast or to slow, and one of 12 one cycle after the first track start. A
start-up count of 32 expires on the first hold start and one of 44 on the
first track start.

============= ============== ================================================
CHANGE_CYCLES STARTUP_CYCLES Start-up expiry
============= ============== ================================================
12            31             one edge before the first hold start
31            32             on the first hold start
32            33             one edge after the first hold start
55            43             one edge before the first track start
56            44             on the first track start
30            45             one edge after the first track start
============= ============== ================================================

The change count of 12 is the smallest that the RTL accepts. Each of these
instances has its own clock and runs 16 rounds of a reset followed by 250
random requests. The request is held through each reset and the start-up
count, high in even rounds and low in odd ones, so that both the first
SPEED change and the first ``ready`` are seen at every start-up boundary.
Every random sequence has a fixed seed.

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

The parameter checks of section 2 are tested by
``tests/test_logic_simulate.py``, which elaborates the RTL in Icarus and in
Yosys through ``read_slang`` with CHANGE_CYCLES of 5 and 11 and
STARTUP_CYCLES of 0, each of which must stop with its message, and with the
smallest accepted counts (12 and 1) and the defaults, which must build.

8 Results
=========

The figures below were printed by ``python3 logic/simulate.py bench`` and
``python3 logic/simulate.py reset``, run on the working tree over commit
b4ec023 with the present RTL and testbench.

=============== ========== ====== ================================
Bench           Figure     Value  Extent
=============== ========== ====== ================================
ctrl_sim        failures   0      2,289,452 checks
ctrl_reset      unknowns   0      7,698 output samples
=============== ========== ====== ================================

Each row of the table below is a copy of the RTL with one deliberate change,
built with the present testbench by the same ``iverilog -g2012`` and
``vvp`` commands that the bench runs, on the same working tree.

=============================================== ================
RTL change                                      Failures
=============================================== ================
request synchroniser of one flip-flop           523
request synchroniser of three flip-flops        523
``started`` raised 10 cycles early              24
``started`` raised 1 cycle early                8
start-up count one cycle long                   25
start-up count one cycle short                  25
SPEED and ``ready`` applied on the hold start   14,777
``ready`` raised as soon as a count expires     10,450
=============================================== ================

The last two rows are the planted faults
``tests/faults/speed_on_hold_start.patch`` and
``tests/faults/ready_at_expiry.patch``, applied here by hand. The faults
check of ``signoff run`` applies them in CI.

``yosys -p "read_slang logic/mode_control.sv; synth -top mode_control"``
finishes with no error or warning from the reader and an 86-cell generic
netlist. With the reader arguments of the stock flow (``-D SYNTHESIS
--keep-hierarchy --compat=vcs --ignore-assertions``), a CHANGE_CYCLES of 11
still stops with its message.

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
setup_slack_ns    7.06 ns    slow corner
hold_slack_ns     0.1178 ns  fast corner
violations        0          after detailed routing
area              2086.6 um2 standard cells, fill left out
cells             114        standard cells, fill left out
================= ========== =================================================

The figures are from ``signoff sim`` of the ctrl_flow bench on the same
RTL, which ran ``flow/run.py`` and the whole flow.
