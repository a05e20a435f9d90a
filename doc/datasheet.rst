=====================================================
mysardrive: fully differential ADC driver, datasheet
=====================================================

1 Description
=============

mysardrive is a fully differential class-AB driver for the 10-bit
charge-redistribution SAR ADC of one channel of a fine-pixel CCD readout
chip. It takes the correlated-double-sampled pixel voltage through the CDS
source's 1 kohm per side, inverts it with a gain of exactly 1 at the typical
corner, and drives the 2 pF sampling array of the converter through its
200 ohm switches. It is built in IHP SG13G2 on sg13_hv MOS, rppd resistors
and cap_cmim capacitors, for a 3.0 to 3.6 V supply and -20 to 85 C.

The first stage is a PMOS-input folded cascode, and the output stage is a
Monticelli class-AB stage with Miller compensation and rppd nulling
resistors. A continuous-time common-mode loop holds the outputs at half the
supply. A beta-multiplier bias makes every current track 1/R, so the loop
bandwidth follows the rppd and MIM corners. The SPEED pin selects a fast mode,
which settles a 1 V step to 1 mV in 80 ns at a 5 MS/s array rate, or a slow
mode at a third of the current. A small controller in the converter's 1.2 V
domain, ``mode_control``, changes the mode one bit-clock cycle after the
array has sampled, never on the sampling edge, and flags the samples that
are valid.

2 Block diagram
===============

The signal path and the blocks are shown below. The amplifier core is the
drawn cell. The input resistor is the feedback resistor less the CDS
source's 1 kohm, so the loop has a feedback factor of one half.

::

   CDS source, 1 kohm per side, 1.2 V CM
      | INP, INN
      v
   feedback: Rin = 2 x 1 kohm, Rf = 3 x 1 kohm (rppd) <-----------------+
      | SUMP, SUMN                                                      | OUTP, OUTN
      v                                                                 |
   core (drawn): PMOS folded cascode -> Monticelli class-AB output -----+--> 200 ohm TG -> 2 pF
         CMFB to VDD/2 (SENSEP, SENSEN), 1.54 pF Miller with nulling      bottom-plate switch
         speed switches at the bias masters, 0.87 pF slow-mode Miller     (SAR array)
      ^ VBN, VBNP, VCN, VBNC, 10 uA each      ^ SPD, SPDB
      |                                       |
   bias: beta multiplier on rppd     shifter: SPEED (VDDD) -> VDD domain,
         with self-disabling start-up         slow mode without VDDD
                                              ^ SPEED
                                              |
   mode_control (VDDD): request synchroniser, frame, ready --> track, ready to the SAR

3 Ports
=======

The top cell ``mysardrive`` has the ports below. There is no external bias
pin.

=========== ========= ===================== ==========================================
Port        Direction Level                 Function
=========== ========= ===================== ==========================================
VDD         supply    3.0 to 3.6 V          analog supply
VSS         supply    0 V                   ground of both supplies
VDDD        supply    1.08 to 1.32 V        logic supply of the level shifter input
SPEED       in        VDDD logic            1 = fast, 0 = slow; slow without VDDD
INP, INN    in        1.2 V CM, 1.6 Vpp     from the CDS, each through its 1 kohm
OUTP, OUTN  out       VDD/2 CM              to the SAR sampling switches
=========== ========= ===================== ==========================================

OUTP - OUTN = -(INP - INN) at the typical corner. The controller's ports are
given in section 6.2.

4 Operating conditions
======================

The figures of section 5 hold under the conditions below. The five corners
of the specification span them.

======================== ============================ ==========================================
Condition                Value                        Note
======================== ============================ ==========================================
VDD                      3.0 to 3.6 V                 3.0 V at the slow corners, 3.6 V at the fast
VDDD                     1.08 to 1.32 V               SPEED held low while VDDD ramps
Temperature              -20 to 85 C
Source                   1 kohm per side, 1.2 V CM    part of the input resistor
Input                    +-0.8 V differential         1.6 Vpp full scale
Load per side            200 ohm switch, 2 pF         bottom-plate sampling
Array frame, fast        200 ns, 80 ns track          5 MS/s
Array frame, slow        440 ns, 320 ns track         2.27 MS/s
======================== ============================ ==========================================

The corners are tt (3.3 V, 27 C), ss_hot (3.0 V, 85 C), ss_cold
(3.0 V, -20 C), ff_cold (3.6 V, -20 C) and ff_hot (3.6 V, 85 C), with the
rppd and MIM corners at wcs on the slow corners and bcs on the fast ones.
The mismatch run is 30 fixed seeds at tt.

5 Electrical characteristics
============================

The table gives each figure at its worst and best corner and at tt. Unless
the source column says otherwise, every figure comes from the driver with
its extracted core (``build/extracted/core_merged.spice``) and the bias,
shifter and feedback cells as schematics, in the ``signoff run`` of
``.ci/run`` on a clean clone of commit b510acc. That run was on the first
drawing of the core with its first sizes and Rf of 4 kohm; this table and
the plots have not been run again since the core was redrawn and its first
stage re-sized with Rf of 3 kohm (``doc/design_notes.rst`` section 11). The
README's results table, written from a run of the present core, gives every
row's present worst figure and its figure at tt. The model's figures come
from the same run, where the Verilog-A model is fitted to the extracted core
at each corner (``doc/notes/model.rst``). Minimum and maximum are taken over
the five corners, or over the 30 samples of the mismatch run where the
condition says so.

.. list-table::
   :header-rows: 1
   :widths: 24 30 9 9 9 7 12

   * - Parameter
     - Condition
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - Settling, fast mode
     - 1 V differential step to 1 mV on the array
     - 31.2
     - 43.4
     - 57.3
     - ns
     - extracted
   * - Settling, slow mode
     - as above
     - 120.4
     - 170.1
     - 232.1
     - ns
     - extracted
   * - THD, fast mode
     - 1.6 Vpp at 1 MHz on the array
     - -108.2
     - -103.1
     - -78.7
     - dBc
     - extracted
   * - Phase margin, differential loop, fast
     - worse of array switch closed and open
     - 72.9
     - 74.9
     - 76.3
     - deg
     - extracted
   * - Phase margin, common-mode loop, fast
     - as above
     - 60.8
     - 63.5
     - 65.5
     - deg
     - extracted
   * - Phase margin, differential loop, slow
     - as above
     - 76.3
     - 77.6
     - 78.6
     - deg
     - extracted
   * - Phase margin, common-mode loop, slow
     - as above
     - 55.9
     - 58.8
     - 61.5
     - deg
     - extracted
   * - Rejection from VDD
     - DC to 1 MHz, both modes, 30 mismatch samples
     - 55.4
     -
     - 62.2
     - dB
     - extracted
   * - Rejection from ground
     - as above
     - 60.4
     -
     - 70.0
     - dB
     - extracted
   * - Rejection from VDD at 10 MHz
     - both modes, 30 mismatch samples
     - 38.9
     -
     - 41.4
     - dB
     - extracted
   * - Rejection from ground at 10 MHz
     - as above
     - 41.2
     -
     - 49.0
     - dB
     - extracted
   * - Output noise, fast mode
     - .noise, 1 kHz to 100 MHz, differential, source included
     - 143.0
     - 161.3
     - 183.0
     - uV rms
     - extracted
   * - Supply current, fast mode
     - idle input, from a transient
     - 1.07
     - 1.49
     - 2.10
     - mA
     - extracted
   * - Supply current, slow mode
     - as above
     - 0.36
     - 0.51
     - 0.73
     - mA
     - extracted
   * - Output offset, sigma
     - fast mode, no trim, 30 mismatch samples
     -
     - 3.93
     -
     - mV
     - extracted
   * - Held sample against minus the input, fast
     - 5 MS/s, eight values across +-0.8 V, tt only
     -
     - 0.27
     -
     - mV
     - extracted
   * - Held sample against its straight line, fast
     - as above
     - 0.005
     - 0.047
     - 0.354
     - mV
     - extracted
   * - Held sample against minus the input, slow
     - 2.27 MS/s, tt only
     -
     - 0.14
     -
     - mV
     - extracted
   * - Held sample against its straight line, slow
     - as above
     - 0.004
     - 0.009
     - 0.666
     - mV
     - extracted
   * - Recovery after a SPEED change
     - differential output back within 1 mV, both ways
     - 57.3
     - 79.0
     - 104.5
     - ns
     - extracted
   * - Valid sample at a SPEED change
     - +-0.8 V, both ways, against the frame before
     - 0.001
     - 0.003
     - 0.023
     - mV
     - extracted, CI run of 445e561
   * - Saturation margin, least device
     - signal path, CMFB and bias mirrors, both modes
     - 105.4
     - 128.5
     - 140.2
     - mV
     - extracted
   * - Output common mode against VDD/2
     - both modes, idle and at +-0.8 V, without mismatch
     - 1.2
     - 3.8
     - 7.2
     - mV
     - extracted
   * - Bias reference current after start-up
     - 1 us and 1 ms VDD ramps, VDDD present, absent and late
     - 7.7
     - 9.8
     - 13.1
     - uA
     - extracted
   * - Time to ready after VDD in range
     - every start-up ramp
     - 2.67
     - 4.91
     - 6.13
     - us
     - extracted
   * - Open-loop DC gain of the core
     - fast mode, feedback network as load
     - 87.5
     -
     -
     - dB
     - extracted
   * - Held sample in the mixed-signal run, against its line
     - controller in d_cosim, fast to slow and back, 24 valid samples
     - 0.096
     - 0.118
     - 0.642
     - mV
     - extracted
   * - Held sample in the mixed-signal run, against minus the input
     - as above, tt only
     -
     - 0.26
     -
     - mV
     - extracted
   * - Loop unity-gain frequency, fast
     - differential loop, array switch closed
     - 19.9
     - 24.9
     - 31.7
     - MHz
     - extracted
   * - Loop unity-gain frequency, fast, model
     - as above, the fitted model in the loop bench
     - 19.7
     - 24.7
     - 31.5
     - MHz
     - model
   * - Fast-mode settling, model against transistors
     - 1 V step, worse edge, magnitude
     - 7.0
     - 8.9
     - 11.6
     - %
     - model
   * - SFDR, fast frame
     - 4096 samples, 1.6 Vpp tone at 1.22 MHz
     - 72.3
     - 91.3
     - 91.3
     - dB
     - model
   * - SFDR, slow frame
     - 4096 samples, 1.6 Vpp tone at 555 kHz
     - 47.7
     - 65.1
     - 66.8
     - dB
     - model

The output common mode is given without mismatch. With the 30 fixed seeds
at tt it lies up to 81.5 mV from VDD/2, beyond the project's own 10 mV limit
for it, which the specification does not set (``signoff sim
signoff/mysardrive.toml headroom --corner tt --samples 30`` on the extracted
core, commit 37b82ab).

Supply current is limited at tt only. Its maximum over the corners lies at
ff_hot, where the constant-gm bias gives the most current: 2.10 mA in fast
mode and 0.73 mA in slow mode, from ``signoff sim`` of the idd bench at the
five corners on the extracted core (commit c62ce66). The SFDR figures are the
model's, on a knee of its current limit that is fitted to no transistor run
(section 9). The noise is an estimate from .noise on
the continuous-time driver, since ngspice has no periodic noise analysis and
its devices are silent in transient. The gain is exactly 1 only at the
typical sheet resistance, because the CDS source's 1 kohm is fixed while
the on-chip resistors move by +-10 %. The pixel bench's gain error lies
between -3.79 % (ff_cold) and +3.41 % (ss_hot) over the five corners, in the
``signoff run`` of ``.ci/run`` on a clean clone of commit 445e561, which is
why the held samples are held to minus the input at tt only.

6 Modes and the mode controller
===============================

6.1 Modes
---------

SPEED scales every current of the first stage, the class-AB stacks and the
CMFB by four together at the bias masters, and switches 0.87 pF of extra
Miller capacitance in slow mode. The table gives the two modes at tt.

============================== ============ ============ ======
Figure                         Fast         Slow         Unit
============================== ============ ============ ======
Loop unity-gain frequency      24.9         7.5          MHz
Phase margin, differential     74.9         77.6         deg
Settling, 1 V to 1 mV          43.4         170.1        ns
Slew rate, differential        54.4         11.2         V/us
Supply current                 1.49         0.51         mA
Array frame                    200          440          ns
============================== ============ ============ ======

The slew rates are the fitted model's, from the model bench at tt
(``doc/notes/model.rst``). The rest are from the transistor benches.

6.2 Mode controller
-------------------

``mode_control`` runs on the converter's 100 MHz bit clock in the VDDD
domain (``logic/mode_control.sv``, ``doc/notes/mode_control.rst``). It has
the ports below.

=========== ====== ===========================================================
Port        Dir    Function
=========== ====== ===========================================================
clk         in     100 MHz bit clock
rst_n       in     asynchronous reset, active low
speed_req   in     asynchronous request, 1 = fast mode
speed       out    to the SPEED pin
track       out    1 during the track phase (array switches closed)
ready       out    1 at the track start of every valid sample
=========== ====== ===========================================================

The controller synchronises the request in two flip-flops and decides a
change only at the start of a hold phase. SPEED moves one cycle later, when
the array's switches have opened, so the sample taken on that edge is kept
and stays valid. The array's bottom-plate switch must therefore open within
one cycle (10 ns) of the edge on which ``track`` falls. ``ready`` falls with
SPEED and stays low for at least 30 cycles (300 ns), which covers the 200 ns
limit of the recovery after a SPEED change. It then rises only at the start
of the next track phase, so no sample whose track phase began during a
change is marked valid. The frame follows SPEED and changes only while
``ready`` is low. The timing is given below.

===================================== ==================== ===========================
Timing                                Fast                 Slow
===================================== ==================== ===========================
Track phase                           8 cycles, 80 ns      32 cycles, 320 ns
Hold phase                            12 cycles, 120 ns    12 cycles, 120 ns
Frame                                 20 cycles, 200 ns    44 cycles, 440 ns
ready low after a change into mode    31 cycles, 310 ns    55 cycles, 550 ns
ready low after reset                 -                    at least 1200 cycles, 12 us
===================================== ==================== ===========================

A sample is valid when ``ready`` was high at the start of its track phase.
The table gives the controller's figures from the ``signoff run`` of
``.ci/run`` on a clean clone of commit 445e561, the run of the README's
results table.

=============================== =========== =================================================
Figure                          Value       Run
=============================== =========== =================================================
testbench failures              0           ctrl_sim, 2,289,452 checks
unknown outputs after reset     0           ctrl_reset, Icarus
setup slack                     7.06 ns     ctrl_flow, slow corner (1.08 V, 125 C), 5 % derate
hold slack                      0.1178 ns   ctrl_flow, fast corner (1.32 V, -40 C), 5 % derate
routing violations              0           ctrl_flow, after detailed routing
standard cells                  114         2087 um2, fill left out
=============================== =========== =================================================

In the mixed-signal run (``cosim``), the controller runs in Icarus through
ngspice's d_cosim in front of the transistor driver with its extracted core
and the sampling array, through a change from fast to slow and back. SPEED
reaches the pin through a kit buffer (``sg13g2_buf_2``) on VDDD, and the
array's gates switch with 1 ns edges. The run marks 24 samples valid at
every corner, eight in each segment, and leaves the first frame after each
change out. In the same CI run the worst valid sample lies within 0.112 mV
of the straight line fitted to its run (ss_hot) and within 0.231 mV of minus
the input at tt, against the 2 mV pixel limit. The run shortens the
start-up count to 16 cycles, because it starts from the driver's operating
point rather than from a supply ramp.

The speed_edge bench holds the full-scale input (+0.8 V and -0.8 V) over
each change and changes SPEED both ways at both signs, with the same kit
buffer and gate edges. The valid sample taken at each change lies within
0.023 mV of the valid sample one frame before (ss_hot), against 1 mV.

7 Power-up
==========

The bias starts by itself on every VDD ramp from 1 us to 1 ms, with VDDD
present, absent or 100 us late. Without VDDD the shifter sets slow mode, and
SPEED must be held low while VDDD ramps, as the controller does in reset. The
outputs reach their common mode and the bias its current within 6.13 us of
VDD entering 1 % of its final value, at worst at ss_cold.

``rst_n`` of the controller must be held low until VDD is within 1 % of its
final value, because the start-up count runs from its release. SPEED then
stays low for 1200 cycles (12 us), whatever the request, and a fast request
pending at the end is applied as an ordinary change with its own count.

8 Layout
========

The core is drawn by ``layout/core.tcl`` in Magic from the kit's device
generators as a mirror image about its vertical axis, and is 244 um by
275 um (67,226 um2). The input pair, the folded sinks and the branch
sources are common centroids of single-finger units with dummies, each in
two equal rows inside one guard ring, and the Miller capacitors have their
Metal5 bottom plates on the outputs. Every port of the core is a pin on the
cell's edge, SENSEP and SENSEN included, and the core has a LEF. The core
passes DRC in Magic and KLayout and LVS in netgen (``signoff/core.toml``).
The bias, shifter and feedback cells are not drawn. The floorplan, the
twin nets' coupling and the wiring capacitance of the critical nets are in
``doc/notes/core_layout.rst``.

.. image:: core_layout.png
   :width: 60 %

9 Limits not met and open points
================================

One row of the specification is not met. It is a stretch row and gates
nothing. The table gives its figure from the run of the README's results
table, the sigma of the 30 fixed seeds at tt on the extracted core.

================= ======== ========== =================================================
Row               Limit    Figure     Reason
================= ======== ========== =================================================
offset_sigma      2 mV     7.078 mV   The CMFB-controlled sinks of the re-sized first
                                      stage dominate. They carry 180 uA at 0.6 um, a
                                      third of the gate area they had at 120 uA and
                                      1 um, and the input pair is narrower
                                      (``doc/design_notes.rst`` section 11). The
                                      design has no trim.
================= ======== ========== =================================================

Three points stay open in ``signoff/pending`` with every row met. Two
mismatch samples of the psrr bench, the pixel bench at ss_cold and the core's
gain bench reach their operating point only through ngspice's transient
fallback, so their figures rest on levels settled in the run
(``doc/failures/04-operating-point.rst``). The start-up bench stops on the
schematic core at ss_cold, while the extracted core that is signed off runs
every case (``doc/failures/03-startup-time-step.rst``). Each was tried three
times. The long-record SFDR figures rest on a knee of the model's current
limit that is fitted to no transistor run, so they describe the model and
not the transistors (``doc/notes/model.rst``, section 6).

10 Typical curves
=================

The curves are made by ``make plots`` (``doc/plots.py``), which runs each
bench at tt on the extracted core, or the model bench for the long record,
and draws what the bench wrote. Each picture names its bench and run.

The step settling of both modes, as the error against the final value:

.. image:: plots/step_settling.png

The differential and common-mode loop gain in both modes:

.. image:: plots/loop_gain.png

The spectrum of the 1 MHz tone of thd_fast on the array:

.. image:: plots/thd_spectrum.png

The differential output noise density in fast mode:

.. image:: plots/noise_density.png

The rejection from VDD and ground against frequency, one mismatch sample:

.. image:: plots/psrr.png

Start-up on the 1 us and 1 ms VDD ramps:

.. image:: plots/startup.png

The long-record spectrum on the model in both frames:

.. image:: plots/sfdr.png

11 Reference buffer
===================

11.1 Description
----------------

``refbuf`` is the reference buffer of the same SAR array, a second top cell
on the driver's supply and corners. It makes VREFP and VREFN at VDD/2 +-
0.354 VREF from the chip's bandgap voltage, so the span VREFP - VREFN is
0.708 VREF (0.85 V at 1.2 V) and covers the driver's full scale at the
resistor corners. Each pin has a common-source output inside a fast local
loop, and a slow outer loop sets the loops' targets by regulating a
quarter-scale replica. The design is described in ``doc/notes/refbuf.rst``.

11.2 Ports
----------

The top cell ``refbuf`` has the ports below.

=========== ========= ===================== ==========================================
Port        Direction Level                 Function
=========== ========= ===================== ==========================================
VDD         supply    3.0 to 3.6 V          analog supply, shared with the driver
VSS         supply    0 V                   ground, shared with the bandgap
VREF        in        1.2 V (1.1 to 1.3 V)  from the bandgap; draws no DC current
VREFP       out       VDD/2 + 0.354 VREF    to the array's reference switches
VREFN       out       VDD/2 - 0.354 VREF    to the array's reference switches
=========== ========= ===================== ==========================================

11.3 Electrical characteristics
-------------------------------

The table gives each row's limit, its figure at tt and its worst figure
with the corner where it occurs, from ``signoff run signoff/refbuf.toml``
in ``.ci/run`` on a clean clone of commit 8598265, on the cells as
schematics (the README's reference buffer table holds the same run). The benches feed VREF at 1.2 V through
10 kohm from a source on VSS, and the array is the kick bench's 2 pF per
side. The mismatch rows are 30 fixed seeds at tt.

================= =========================================== ========== ======= ======= ========== ======
Parameter         Condition                                   Limit      tt      Worst   Worst at   Unit
================= =========================================== ========== ======= ======= ========== ======
Span error        VREF 1.1 to 1.3 V, against 0.708 VREF,      0.1 at tt  0.074   0.129   ss_hot     %
                  without mismatch                            0.5
Centre error      against VDD/2, VREF 1.1 to 1.3 V, without   10         0.71    6.14    ss_hot     mV
                  mismatch
Decision error    nine codes converted in the fast frame,     0.415      1.05    9.02    ss_hot     mV
                  9 ns after each switching edge
Damping           output pole pair, Cd at the corner's MIM    >= 0.5     0.86    0.77    ff_cold
Phase margin      VREFP local loop                            >= 55      74.5    71.6    ff_cold    deg
Phase margin      VREFN local loop                            >= 55      78.4    76.2    ff_cold    deg
Phase margin      outer loop, span and centre                 >= 55      75.3    72.5    ff_hot     deg
Saturation margin output devices, loops, replica, VREF buffer >= 100     156     124     ss_cold    mV
Noise             VREFP - VREFN, 1 kHz to 100 MHz             100        133     145     ff_hot     uV rms
Rejection         from VDD or ground, DC to 1 MHz             >= 50              43.3    sample 6   dB
Start-up          span within 0.1 % after VDD in range        10         4.86    5.99    ss_cold    us
Supply current    idle                                        1.0        0.94    0.94    tt         mA
Supply current    converting at 5 MS/s                                   0.95                       mA
================= =========================================== ========== ======= ======= ========== ======

The span and centre errors are given without mismatch. With the 30 fixed
seeds at tt the span lies up to 2.79 % off 0.708 VREF and the centre up to
14.6 mV off VDD/2, beyond the project's own limits of 0.5 % and 10 mV for
them (``signoff sim signoff/refbuf.toml ref_dc --corner tt --samples 30``,
commit 37b82ab).

The decision error, the noise and the rejection are not met. They stand
in ``signoff/pending`` with their causes and recorded attempts
(``doc/failures/10-refbuf-kick.rst`` and
``doc/failures/11-refbuf-noise-rejection.rst``).

11.4 Decision error
-------------------

The plot shows VREFP - VREFN against its idle value through the conversion
with the worst decision at tt, and the error at every decision of the
nine conversions, from the kick bench of the same run.

.. image:: plots/ref_kick.png
