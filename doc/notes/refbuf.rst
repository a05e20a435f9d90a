=====================================
mysardrive reference buffer (refbuf)
=====================================

1 Design
========

``refbuf`` holds the references of the SAR array, VREFP and VREFN, while the
array converts what the driver delivered. Its span is VREFP - VREFN = 0.708
VREF (0.85 V at VREF = 1.2 V) and its centre is VDD/2, the driver's output
common mode. The span is larger than the driver's 1.6 Vpp full scale,
because the driver's gain moves with the on-chip resistors against the
fixed 1 kohm source.

The array draws its charge out of VREFP and into VREFN at every bit trial,
about 1 pC per pin when the MSB is returned and the next weight is tried
in one edge. VREFP therefore has a common-source PMOS pull-up and VREFN a
common-source NMOS pull-down, each inside a fast local loop. A follower pair
cannot make these levels at 3.0 V and -20 C, because an NMOS follower on
VREFP would need its gate above VDD.

The block has three loops:

- Two fast local loops, one per pin (``refbuf_out``). Each is a
  five-transistor error amplifier whose mirror is bridged by an rppd. The
  resistor sets the gain and the pole of the inner node, which is the
  output device's gate, so the loop recovers from a kick without ringing.
  A 5.6 kohm string between the pins carries the idle current of both
  output devices, about 150 uA, and its tap gives the common mode.
- A quarter-scale replica of the two local loops (``refbuf_replica``), whose
  pins carry no array.
- A slow outer loop (``refbuf_ref``) that regulates the replica's pins. It is
  a folded-cascode fully differential amplifier with resistive feedback. A
  ratio of 17 to 24 rppd units of 8 kohm from the buffered VREF and from VSS
  makes the span 0.7083 VREF whatever the common mode. Its CMFB holds the
  replica's string tap at VDD/2 from an rppd divider. Its outputs TP and TN
  are the targets of both the replica and the main local loops.

The outer loop must not regulate the loaded pins. An integrating loop that
sees the pins holds their average, the droop after every kick included, and
at 5 MS/s that lifts the span at every decision by about 2 mV
(``doc/failures/08-refbuf-average-droop.rst``). The replica carries the same
offsets as the main loops, since its devices are single fingers of the main
devices' finger width and its loads are a quarter of theirs. VREFP carries
a dummy of the outer loop's span network at four times the replica's
current for this reason.

The block takes its four 10 uA reference currents from its own instance of
the driver's ``bias`` cell. It has one mode, because the bit cycle is the
same in both of the driver's frames.

2 Ports
=======

The top cell ``refbuf`` has the ports below.

=========== ========= ========================== =======================================
Port        Direction Level                      Function
=========== ========= ========================== =======================================
VDD         supply    3.0 to 3.6 V               analog supply, shared with the driver
VSS         supply    0 V                        ground, shared with the bandgap
VREF        in        1.2 V (1.1 to 1.3 V)       from the bandgap; draws no DC current
VREFP       out       VDD/2 + 0.354 VREF         to the array's reference switches
VREFN       out       VDD/2 - 0.354 VREF         to the array's reference switches
=========== ========= ========================== =======================================

The benches feed VREF through 10 kohm from a source on VSS.

3 Blocks
========

The table gives each cell and its design current at tt.

================= ======================================================= ==========
Cell              Contents                                                Current
================= ======================================================= ==========
``bias``          the driver's beta multiplier, four 10 uA outputs        50 uA
``refbuf_ref``    VREF buffer, span network, folded cascode, CMFB,        about 190 uA
                  VDD/2 divider, target capacitors
``refbuf_replica`` quarter-scale local loops and string                   about 140 uA
``refbuf_out``    local loops (200 uA tails), output devices, span        about 580 uA
                  string, dummy network, 7.5 pF decoupling per pin
``refbuf``        top: the four cells and estimated wire loads            0.94 mA
================= ======================================================= ==========

4 Sizes
=======

The local loop is a two-pole loop, the inner node and the pin with Cd. A
bit trial's kick must decay from about 200 mV differential to 0.415 mV in
9 ns, which needs a decay rate near 7e8 per second with a damping of 0.5 or
more. The error amplifiers' pairs are wide (120 um NMOS, 240 um PMOS at
100 uA each) for gm and for the span's white noise. The mirrors and output
devices run at a high overdrive, so the mirror adds little noise and the
output device's gate is a small part of the inner node. The inner-node
resistors are four narrow bars in parallel, 16 kohm on VREFP and 13 kohm
on VREFN, because a wide bar's own capacitance to substrate slowed the
inner node. A smaller Cd gives a larger kick but a faster decay, and the
decay wins. The pulse tests and the kick bench of the design runs led to
7.5 pF per pin (``doc/failures/10-refbuf-kick.rst``).

The outer loop crosses over near 0.27 MHz. Differential capacitors between
TP and TN hold the targets against the error amplifiers' kick-back, which
is differential too, and small capacitors to VSS set the common-mode loop.
The span network's ground-side resistor returns to VSS, the bandgap's
ground, so a ground step moves VREF and the network together.

The recorded study of the two output candidates, the common-source loop
above (A) and a level-shifted flipped voltage follower (B), is in
``doc/notes/refbuf_study.rst``. It was run on the cell as drawn here, with
ideal targets, and it prefers B: four to five times lower output impedance
and the decay condition met in five of six cases, against one of six for
A, for about 0.12 mA more and with ideal current sources in B. B is the
next step for the kick row (section 6).

5 Results
=========

The rows are the project's own and run in ``signoff/refbuf.toml`` at the
driver's five corners. The README's reference buffer table gives every
row's figure from the last ``signoff run`` of that configuration, and the
datasheet's section 11 gives them with their conditions. Rows that are not
met stand in ``signoff/pending`` with their figures and reasons. In short,
the span, centre, loop, damping, headroom, start-up and current rows are
met, and the kick, noise and rejection rows are not.

6 Open points
=============

The worst decision error is about 1 mV at tt and 9 to 10 mV at ss_hot,
where the local loops are slowest, against 0.415 mV
(``doc/failures/10-refbuf-kick.rst``). The kick needs about twice the local
loops' decay rate. Candidate B of the study reaches it with ideal bias,
and its real bias and replica must fit the 1.0 mA row, which the present
cell meets with 0.94 mA.

The span noise is 126 to 148 uV rms against 100 uV. Below 1 MHz it is the
flicker noise of the replica's small devices and of the folded cascode,
which the outer loop passes to the targets, and the thermal noise of the
8 kohm span network within the outer loop's bandwidth. Above 1 MHz it is
the local loops' white noise.

The rejection from VDD is 43.3 dB at the worst of 30 seeds. The pins'
common mode follows VDD/2 through the CMFB up to about 8 MHz, and the local
loops' offsets move with it, differently on the PMOS and NMOS sides. The
replica cancels this only where the outer loop has gain, so the main pins
keep it at 1 MHz. Holding the common mode still at 1 MHz gains 4 to 8 dB
(``doc/failures/11-refbuf-noise-rejection.rst``).
