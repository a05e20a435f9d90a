=========================
mysardrive core layout
=========================

1 Design
========

The ``core`` cell is drawn by ``layout/core.tcl``, a Magic script that places
every device of ``cells/core.spice`` from the kit's generators
(``sg13_hv_nmos``, ``sg13_hv_pmos``, ``rppd``, ``cap_cmim``) and wires them.
The cell is a mirror image about its vertical axis. The OUTP half is on the
left and the OUTN half on the right, every device of one half has its twin
at the mirrored place on the other, and every wire of a twin net has its
twin's wire at the mirrored place. Devices and nets without a twin are
drawn symmetric themselves, or split in two halves, one on each side.

Every MOS is built from single-finger units of the schematic's unit width
(``w/ng``), so LVS merges the units of one device back into the schematic's
device. Where a device is shared out over both halves and its unit count
does not divide, it takes twice (or more) as many units of half the width.
Resistors are split into an even number of series bars of at most 15 um,
so that both ends lie at the bottom of the bar row. Capacitors larger than
the generator's 30 um limit are drawn as arrays whose plates are joined in
the script. Every size sits in the device table at the top of the script
and every position is computed from the generators' extents, so a resized
device needs an edit of that table only.

``make layout`` runs the script into ``build/layout``. It fails with its own
message when PDK_ROOT is not set or when Magic did not load the ihp-sg13g2
technology (without the kit Magic falls back to its ``minimum`` technology
and exits 0). ``layout/extblock.py`` then adds EXTBlock (111/0) over the
poly and PolyRes of each rppd cell, grown by 0.18 um, labels each resistor
body, and writes ``build/layout/core.gds``. Magic also writes the cell's
LEF, ``build/layout/core.lef``, which ``signoff/core.toml`` checks.

2 Floorplan
===========

The devices are placed in ten horizontal bands. A band has a centre island
on the axis, drawn as the OUTP half, a middle part and the mirror image of
the OUTP half, and side islands listed outward from it, mirrored on the
right. Only the bias row is drawn as listed, because its devices have no
twins. Each island has its own guard ring: substrate taps on VSS around NMOS
and resistors, n-well taps around PMOS with the well on the island's bulk
net. A normal band sends drains and sources up and gates down, a flipped
band the other way round, so a flipped band under a normal one shares its
gate channel with it. The two rows of a matched group lie in these two bands
inside one guard ring, with only the gate channel between them.

The bands are listed below from the bottom up.

==== ======= ============================================== ==========================================
Band Rows    Centre island                                  Side islands (OUTP half, outward)
==== ======= ============================================== ==========================================
0    normal  bias masters, replicas and stacks, as listed   (none)
1    flipped folded sinks, lower row                        NMOS cascodes
2    normal  folded sinks, upper row                        output NMOS, floating NMOS, switches
3    flipped CMFB tail, error pair, vbc diode and cascode   degeneration resistor; vref capacitors
4    normal  CMFB loads and the mirror into vbc             sense resistor; divider; sense capacitor
5    flipped branch sources, lower row                      PMOS cascodes
6    normal  branch sources, upper row                      output PMOS and switches; floating PMOS;
                                                            nulling resistors
7    flipped input pair, lower row (tail well)              tail, lower row
8    normal  input pair, upper row (tail well)              tail, upper row
9    normal  Miller and slow-mode capacitors                (none)
==== ======= ============================================== ==========================================

A routing channel lies below every band. Its lower half takes the Metal2
stubs rising from the band below and its upper half those falling from the
band above, each stub ending on a Metal3 track of its net, so no two stubs
can meet. The capacitors leave through tabs under each plate, the bottom
plate on Metal5 and the top plate on TopMetal1, and reach their tracks on
Metal4. A net with tracks in more than one half channel, and every port,
has vertical Metal4 spines. The spines stand beside the bands, those of the
OUTP half on the left and their twins at the mirrored places on the right,
a net without a twin on both sides. A net whose terminals all lie near the
axis, and a twin pair whose centre-island terminals do, has its spines
beside the axis instead: vbc on the axis, then SUMN, dump, srcp, xsp and
foldp at 0.65 um steps to the left, the shortest nearest the axis, with
their twins to the right. Side islands reach those spines over mirrored
tracks. The Miller band leaves 6 um free on the axis for the input nets'
spines to pass to their pins.

Each kind of track is placed by one rule, so that a twin has the same
neighbours as its twin:

* a twin pair whose terminals lie on both sides of the axis (the input
  pair's gates, the fold nodes at the sinks and the pair, the branch
  sources' drains, dump and mirr under the mirror into vbc, which sits on
  the axis) gets two tracks over the same span, with a VCN line on each
  side of each, so that neither sees the other's neighbours;
* tail and ctail get a supply track on each side;
* a twin net on one side gets the mirror image of its twin's track;
* a net without a twin is drawn symmetric about the axis, or as a pair of
  mirrored tracks to its spines on both sides; the bias row's own local
  nets keep their span, and a VCN line goes between them and any twin
  track;
* a net without a twin that runs in both halves of a channel gets one track
  between the halves, in an order in which no stub from below passes one
  from above (VSS under the sinks, VBN and vbc between the sinks' rows,
  vcms and vref above the error pair, VDD above the CMFB loads, vbp between
  the rows of the branch sources and of the pair);
* vcms and vref are never on neighbouring tracks.

Every port has its pin on the cell's lower or upper edge, whichever is
nearer, on the Metal4 of its own spine; a port without a twin has a pin on
each side.

3 Rules
=======

The drawing follows five rules. The table gives each and where it is met.

=== ======================================= ===============================================================
No. Rule                                    Met by
=== ======================================= ===============================================================
1   mirror image: every twin net has the    mirrored islands, tracks and spines, section 2; the twin table
    same neighbours as its twin             of section 5 holds every twin within 5 %
2   the CMFB is one compact island group    bands 3 and 4 above the sinks: error pair, tail and vbc diode
    beside the folded sinks                 in one island, loads and mirror in the next, resistors and
                                            capacitors at their sides; dump and mirr on opposite sides
3   the input pair is one band of equal     two rows of ten units and two dummies in one ring (section 4)
    rows, a common centroid with dummies
4   guard rings tied along their length;    Metal1 and tap contacts all the way round each ring, a Metal2
    rails and outputs within their current  strap with a via every micron down both sides, tied at both
    density                                 outer corners; section 6 for the widths
5   pins on the cell boundary, a LEF        section 2; ``build/layout/core.lef``, the lef check of
                                            ``signoff/core.toml``
=== ======================================= ===============================================================

Magic extracts every rppd body as a node of its own that no device line
names, so the body's capacitance hung on a floating node, which the
configurations once hid with a 1 Tohm shunt on every node. Each body is now
labelled in the GDS, and ``layout/fold_bodies.py`` splits every capacitor
on it between the two nets of its bar. Any other node that touches no
device stops the extraction, so the configurations carry no node shunt.
The kit's rppd model already holds the body's own capacitance to the
substrate, so its share of the extracted body capacitance is counted twice,
about 1.5 fF on each 14.75 um bar.

4 Matching
==========

Each matched group is drawn in two rows of equal length. Seen from the axis,
the lower row of the OUTP half runs ``a b b a a b b a ...`` and the upper
row holds the other side in every column, and the OUTN half is the mirror
image with the sides swapped. Every column then holds one unit of each side
and the halves mirror each other, so both sides share one centroid in both
axes. Every row ends in a dummy unit whose terminals are all on the island's
bulk net, its gate strapped to its source inside the unit.

The groups are listed below with the arrangement the current schematic gives
(OUTP half, from the axis outward).

=================== ============== ======================== ======================== ================
Group               Devices        Lower row                Upper row                Units a row
=================== ============== ======================== ======================== ================
input pair          xm2, xm1       A B B A A, dummy         B A A B B, dummy         10 and 2 dummies
folded sinks        xmsfp, xmsfn   A B B A A B B            B A A B B A A            26 and 2 dummies
                    xmscp, xmscn   A B B A A B, dummy       B A A B B A, dummy
branch sources      xmbp, xmbn     A B B A A B B, dummy     B A A B B A A, dummy     14 and 2 dummies
=================== ============== ======================== ======================== ================

``make layout-check`` extracts the flattened GDS in Magic and runs
``layout/centroid.py`` on the result. It finds each group from connectivity
alone, splits it by drain net, and fails if the two sides' centroids are more
than 0.1 um apart, if a group is missing or if the extraction cannot be read.

5 Twin nets
===========

``layout/twins.py`` sums the extracted capacitors of each twin net by
neighbour and holds every twin to its twin: the capacitance to each
neighbour, the neighbour taken through the twin map (OUTP to SUMN against
OUTN to SUMP, and the CMFB's own pairs dump/mirr and dg1/dg2 likewise), must
agree within 5 %, larger over smaller, wherever the larger is 1 fF or more.
``make twins`` runs it on the extraction and rewrites the second table
below.

The first drawing (Magic's extraction at commit 5afd9d7) gave the table
below.

.. twins-before begin

Generated by ``python3 layout/twins.py`` from Magic's extraction of the
first drawing (commit 5afd9d7). Each cell gives the capacitance of the first
twin and of the second, and in brackets the larger over the smaller (a dash
where both are under 1 fF). The worst neighbour leaves out those under 1 fF
on both twins. Pairs outside 5 %: OUTP/OUTN, gpp/gpn, gnp/gnn, srcp/srcn,
foldp/foldn, ycpp/ycpn, ycnp/ycnn, xsp/xsn, SUMN/SUMP, SENSEP/SENSEN.

=============== ================== =================== ================== ================== ========= ==================== ======================
Twins           VDD (fF)           VSS (fF)            tail (fF)          ctail (fF)         twin (fF) total (fF)           worst neighbour
=============== ================== =================== ================== ================== ========= ==================== ======================
OUTP / OUTN     28.7 / 30.1 (1.05) 53.4 / 56.5 (1.06)  2.1 / 0.0 (>99)    33.1 / 0.0 (>99)   0.0       216.0 / 204.6 (1.06) ctail 33.1 / 0.0 (>99)
gpp / gpn       72.1 / 19.4 (3.72) 55.3 / 12.5 (4.41)  0.3 / 0.0 (-)      0.1 / 0.0 (-)      0.0       209.8 / 139.3 (1.51) VCN 0.0 / 7.1 (>99)
gnp / gnn       0.0 / 0.0 (-)      86.3 / 19.8 (4.36)  0.2 / 0.0 (-)      40.7 / 0.1 (>99)   0.0       194.9 / 149.6 (1.30) vcms 0.0 / 8.3 (>99)
srcp / srcn     23.1 / 20.8 (1.11) 5.1 / 8.0 (1.57)    46.3 / 1.2 (39.59) 0.1 / 0.0 (-)      3.2       142.2 / 109.3 (1.30) sp1 11.3 / 0.0 (>99)
foldp / foldn   16.7 / 0.0 (>99)   108.8 / 83.0 (1.31) 47.2 / 28.7 (1.65) 0.2 / 10.5 (55.94) 3.4       294.6 / 269.1 (1.09) VBNP 14.4 / 0.0 (>99)
ycpp / ycpn     7.2 / 0.0 (>99)    9.0 / 10.0 (1.12)   0.4 / 0.0 (-)      0.0 / 0.0 (-)      0.0       50.7 / 40.2 (1.26)   VDD 7.2 / 0.0 (>99)
ycnp / ycnn     0.2 / 0.0 (-)      16.0 / 22.6 (1.41)  0.6 / 0.1 (-)      0.6 / 0.0 (-)      1.3       114.9 / 127.0 (1.11) mirr 0.0 / 9.2 (>99)
xsp / xsn       1.2 / 2.3 (1.92)   15.7 / 20.2 (1.29)  2.5 / 0.1 (19.85)  0.4 / 0.0 (-)      1.3       120.8 / 132.1 (1.09) dump 0.0 / 10.9 (>99)
SUMN / SUMP     18.2 / 0.0 (>99)   12.2 / 18.3 (1.50)  13.1 / 13.0 (1.01) 0.0 / 0.0 (-)      7.5       63.6 / 61.7 (1.03)   VDD 18.2 / 0.0 (>99)
SENSEP / SENSEN 0.9 / 0.0 (-)      4.7 / 8.0 (1.68)    26.6 / 0.2 (>99)   0.0 / 0.0 (-)      0.0       56.9 / 47.6 (1.20)   dg1 0.0 / 8.0 (>99)
=============== ================== =================== ================== ================== ========= ==================== ======================

.. twins-before end

The redrawn core (commit 827d404) gives the table below.

.. twins-after begin

Generated by ``python3 layout/twins.py`` from the extraction of ``make
extract`` (``build/extracted/core_merged.spice``). Each cell gives the
capacitance of the first twin and of the second, and in brackets the larger
over the smaller (a dash where both are under 1 fF). The worst neighbour
leaves out those under 1 fF on both twins. Every pair agrees within 5 %.

=============== ================== ================== ================== ============= ========= ==================== ========================
Twins           VDD (fF)           VSS (fF)           tail (fF)          ctail (fF)    twin (fF) total (fF)           worst neighbour
=============== ================== ================== ================== ============= ========= ==================== ========================
OUTP / OUTN     45.7 / 45.8 (1.00) 89.3 / 89.3 (1.00) 0.0 / 0.0 (-)      0.0 / 0.0 (-) 0.0       214.5 / 214.5 (1.00) foldp 1.3 / 1.4 (1.01)
gpp / gpn       17.6 / 17.6 (1.00) 11.4 / 11.4 (1.00) 0.0 / 0.0 (-)      0.0 / 0.0 (-) 0.0       138.2 / 138.2 (1.00) VSS 11.4 / 11.4 (1.00)
gnp / gnn       0.4 / 0.4 (-)      21.4 / 21.6 (1.01) 0.0 / 0.0 (-)      0.0 / 0.0 (-) 0.0       188.3 / 186.0 (1.01) foldp 64.2 / 61.7 (1.04)
srcp / srcn     34.5 / 34.5 (1.00) 2.4 / 2.4 (1.00)   0.0 / 0.0 (-)      0.0 / 0.0 (-) 1.3       93.9 / 94.1 (1.00)   xsp 6.9 / 7.1 (1.02)
foldp / foldn   1.3 / 1.3 (1.01)   77.9 / 77.5 (1.00) 25.7 / 25.7 (1.00) 0.0 / 0.0 (-) 0.8       351.5 / 348.4 (1.01) gnp 64.2 / 61.7 (1.04)
ycpp / ycpn     0.7 / 0.7 (-)      10.1 / 10.1 (1.00) 0.0 / 0.0 (-)      0.0 / 0.0 (-) 0.0       40.1 / 40.1 (1.00)   VSS 10.1 / 10.1 (1.00)
ycnp / ycnn     2.6 / 2.6 (1.00)   12.9 / 12.9 (1.00) 0.0 / 0.0 (-)      0.0 / 0.0 (-) 0.0       97.6 / 97.6 (1.00)   VSS 12.9 / 12.9 (1.00)
xsp / xsn       4.4 / 4.4 (1.00)   25.1 / 25.2 (1.00) 1.1 / 1.1 (1.00)   0.0 / 0.0 (-) 0.3       77.8 / 77.9 (1.00)   SUMN 1.2 / 1.2 (1.03)
SUMN / SUMP     0.3 / 0.3 (-)      1.6 / 1.6 (1.00)   10.9 / 10.9 (1.00) 0.0 / 0.0 (-) 4.5       36.7 / 36.6 (1.00)   xsp 1.2 / 1.2 (1.03)
SENSEP / SENSEN 0.2 / 0.2 (-)      17.3 / 17.3 (1.00) 0.0 / 0.0 (-)      0.0 / 0.0 (-) 0.0       58.0 / 58.0 (1.00)   VSS 17.3 / 17.3 (1.00)
=============== ================== ================== ================== ============= ========= ==================== ========================

.. twins-after end

6 Current density
=================

Extraction is capacitance only, so no tool sees the current in a wire.
``layout/current_density.py`` traces each net of ``layout/currents.toml``
from its pin label through the metal and via layers of the built GDS and
holds every piece of it to the net's worst DC current: on trunk layers
(tracks and spines) the whole current, on unit layers (device metal, stubs
and ring straps) the share of one transistor unit. A line narrower than the
narrow width carries the narrow current. A missing GDS, net or layer fails.
``make layout-check`` runs it.

The limits come from the SG13G2 Process Specification, section 2.15 Maximum
Current Densities, for 11 years at 105 C, and are used unchanged at the
core's 85 C. They are listed below.

============= ============= ============================
Layer         Density       Narrow lines
============= ============= ============================
Metal1        1 mA/um       0.36 mA up to 0.36 um wide
Metal2 to 5   2 mA/um       0.6 mA up to 0.30 um wide
============= ============= ============================

The currents are the worst at 85 C in fast mode, at ff_hot (3.6 V), where the
constant-gm bias gives the core its largest current, and in slewing, where
one output device carries its whole output current. The table gives each net
with the widths it needs and the widths drawn.

====== ======== ============= ============= ======================= =========================
Net    Current  Unit share    Trunk needs   Drawn trunk             Reason
====== ======== ============= ============= ======================= =========================
VDD    2.2 mA   0.09 mA       1.10 um       1.40 um tracks, spines  whole core; 1/12 of 1 mA
VSS    2.2 mA   0.13 mA       1.10 um       1.40 um tracks, spines  returns the VDD current;
                                                                    1/8 of 1 mA
OUTP   1.0 mA   0.13 mA       0.50 um       0.80 um tracks, spines  0.42 mA at rest, about
                                                                    1 mA in slewing
OUTN   1.0 mA   0.13 mA       0.50 um       0.80 um tracks, spines  as OUTP
====== ======== ============= ============= ======================= =========================

Every stub is 0.26 um of Metal2, which carries 0.6 mA. The via counts are
not checked; supply junctions are 1.4 um squares of Via3.

7 Wiring capacitance
====================

The table gives the total extracted capacitance of the critical nets on the
first drawing (Magic's extraction at commit 5afd9d7) and on the redrawn core
(the extraction of ``make extract`` at commit 827d404), each twin pair in one
row.

=============== ================ ================
Nets            First (fF)       Redrawn (fF)
=============== ================ ================
SUMN / SUMP     63.6 / 61.7      39.7 / 39.6
gpp / gpn       209.8 / 139.3    135.4 / 135.3
gnp / gnn       194.9 / 149.6    173.4 / 173.4
foldp / foldn   294.6 / 269.1    211.1 / 211.3
srcp / srcn     142.2 / 109.3    66.5 / 66.7
OUTP / OUTN     216.0 / 204.6    213.9 / 213.9
vcms            140.1            30.4
vref            139.5            104.6
vbc             161.5            67.2
dump / mirr     104.6 / 94.1     38.6 / 41.0
dg1 / dg2       129.3 / 90.7     35.0 / 34.7
ctail           158.3            62.2
tail            334.8            302.0
=============== ================ ================

The CMFB's inner nodes carry a quarter to a half of their first wiring,
and vcms a fifth, since its one track lies between the halves of the
channel above the error pair and its sense capacitors sit beside the loads.
The summing nodes carry two thirds of theirs. The twin pairs carry equal
totals, where the first drawing's OUTP half carried up to 70 fF more.

These nodes still count in the common-mode margin. On an earlier state of
this drawing, in which vcms carried 157 fF on two tracks and side spines,
removing the capacitance of vcms, of vbc or of dump and mirr from the
extraction raised pm_cm_slow at ff_cold by 3.2, 1.3 and 1.4 deg, and moving
the capacitance of the VCN lines to VSS by 1.0 deg (``signoff sim
signoff/mysardrive.toml loop --corner ff_cold`` on edited copies of the
extraction, not kept). The vcms track between the channel halves came from
that study.

The CMFB reference vref couples to the error pair's sources by 1.4 fF and
to vcms by 2.8 fF. In the first drawn core, with vref held only by its
75 kohm divider, the reference followed the common-mode signal near the
loop's crossover through 67 fF to dg1 and dg2, and pm_cm_fast fell from
66 deg on the schematic to 51.5 deg at tt. Copies of the extracted netlist
with 0.49 pF from vref to each supply gave 61.7 deg, and with the sense
bypass doubled as well 63.7 deg, so both went into the schematic and the
layout.

8 Extracted netlist
===================

``make extract`` writes Magic's netlist with ``signoff extract`` (the
configuration's own extracted netlist switched off with ``-D extracted=``),
folds the rppd bodies into their resistors (``layout/fold_bodies.py``) and
joins the parallel single-finger units of each MOS into one instance with
the summed width, the unit count as ng and the summed junction areas
(``layout/merge_units.py``). The result,
``build/extracted/core_merged.spice``, is the netlist that both
``signoff/core.toml`` and ``signoff/mysardrive.toml`` simulate. With one
instance per unit, step_fast took 259 s at tt and the loop bench 411 s on the
first drawing; joined, they took 70 s and 56 s, and loop margins agreed
with the unjoined netlist within 0.05 deg.

9 Adding a device
=================

A device is added in four places, none of them a coordinate:

1. its line in the device table, with the schematic's sizes and nets;
2. its units in a band of the floorplan: in a centre island's OUTP half
   (the mirror image then takes its twin), in its middle part (drawn as
   listed, across the axis), in a side island, or in the bias row;
   ``run NAME`` gives all its units and ``share NAME PARTS`` a part of them;
3. its twin, if it has one, in ``device_twins``, OUTP half first, and any
   new twin net in ``net_twins``;
4. a port, if it is one, in ``ports``.

The script stops with a message when a unit is placed twice or not at all,
or when two twins differ in size. A matched pair is drawn by ``matched A
B``, which gives both rows of the OUTP half. The channels, tracks, spines,
shields and pins follow from the placement. A new band or island that
makes the core wider than the Miller band widens the cell.

10 Results
==========

The figures below come from ``signoff run signoff/core.toml`` of ``make
test`` at commit d052752 (the re-sized first stage of
``doc/design_notes.rst`` section 11), after ``make layout-check`` and ``make
twins`` (which runs ``make extract``). It ends SIGNOFF PASS: DRC (Magic and the kit's KLayout
deck), LVS in netgen, extraction, the LEF and the core_gain row pass, and
the planted fault ``layout_crossed_finger`` fails LVS as it must. The
results are listed below.

=============================== ==============================================
Figure                          Value
=============================== ==============================================
bounding box                    245.4 um by 275.9 um, pins included
                                (244.2 um by 275.3 um with the first sizes)
``core.area_um2``               67,711 (first sizes 67,226; first drawing
                                55,516)
``core.wiring_fF``              4,476 (first sizes 4,095)
``make layout``                 about 15 s
sign-off run                    about 40 s on 8 cores
``make layout-check``           every group's centroids 0.000 um apart;
                                every rail and output wide enough
twin table (section 5)          every pair within 5 %, worst 4.2 % (gnp and
                                gnn to the fold nodes)
=============================== ==============================================

The cell is 10 % taller than the 250 um aimed at. The mirror image needs a
spine on each side for every net without a twin, a quiet line on each side
of every twin pair that crosses the axis, and a supply track on each side
of tail and ctail, and the matched groups' gate channels and the capacitor
tabs take their own height.

The ``core_gain`` row (at least 80 dB) is measured by ``benches/core/gain.sp``
on the extracted core in closed loop with the schematic feedback, bias and
shifter cells, the CDS source and the array load, SPEED high. The table
gives the gain at each corner in the same run; with the first sizes the
redrawn core gave 87.5 dB at worst (ff_hot), and the first drawing 88.46,
87.58, 87.57, 89.08 and 87.52 dB. The re-sized stage loses about 6 dB: its
CMFB sinks carry 180 uA at 0.6 um, against 120 uA at 1 um, which lowers the
output resistance at the fold nodes; 1.4 dB of margin is left at ss_cold.

======== ============
Corner   gain (dB)
======== ============
tt       82.30
ss_hot   81.51
ss_cold  81.37
ff_cold  82.77
ff_hot   81.59
======== ============

Without the node shunt, the gain bench's operating point has converged by
gmin stepping at some corners and only by ngspice's transient fallback
(``optran`` in the configuration) at others, which signoff notes; which
corners need it moves with small changes of the wiring (at commit 623a1f5
none did, at commit c75f07a ss_hot and ff_cold did, and at commit d052752
none did). The bench settles both input levels in a transient, so the
figure does not rest on that operating point.

The driver's loop rows and supply rejection on the schematic core and on
the drawn one are compared below, in the table that ``make compare`` writes
(``layout/compare.py``): ``signoff sim signoff/mysardrive.toml loop psrr
--schematic`` against the ``signoff run`` whose values it is given, with the
bias, shifter and feedback cells as schematics in both. Each cell reads
schematic / extracted.

.. schematic against extracted: begin
   written by layout/compare.py from ``signoff sim signoff/mysardrive.toml loop psrr --schematic at commit 86a8aa8`` and ``signoff run signoff/mysardrive.toml of .ci/run on a clean clone of commit 86a8aa8``; edit the generator, not the table

================ =========== =========== =========== =========== ===========
Figure           tt          ss_hot      ss_cold     ff_cold     ff_hot
================ =========== =========== =========== =========== ===========
pm_dm_fast (deg) 75.3 / 73.9 76.8 / 75.3 75.9 / 74.5 73.3 / 72.0 74.0 / 72.6
pm_cm_fast (deg) 71.9 / 66.4 73.2 / 67.9 73.1 / 67.9 70.5 / 64.6 70.3 / 64.3
pm_dm_slow (deg) 77.0 / 75.7 78.1 / 76.9 76.7 / 75.5 75.8 / 74.5 76.8 / 75.4
pm_cm_slow (deg) 68.2 / 61.7 69.9 / 63.8 69.1 / 63.1 66.5 / 59.5 66.8 / 59.7
================ =========== =========== =========== =========== ===========

========================= =====================
Worst of 30 samples at tt schematic / extracted
========================= =====================
psrr_vdd (dB)             61.0 / 54.5
psrr_gnd (dB)             64.5 / 56.8
psrr_vdd_10m (dB)         51.5 / 41.9
psrr_gnd_10m (dB)         50.3 / 39.2
========================= =====================

.. schematic against extracted: end

Against its schematic, the drawn re-sized core loses 1.2 to 1.5 deg of
differential margin, 5.2 to 7.1 deg of common-mode margin, 6.5 dB of the
worst VDD rejection sample and 7.7 dB of the worst ground sample. With the first sizes, the first drawing had lost 9 to 10 deg of
common-mode margin and 10 dB of the worst VDD rejection sample against its
schematic (commit 78e495b), and the redrawn core won back about half of
each (commit 827d404): pm_cm_slow at ff_cold read 65.8 / 55.9 / 60.7 deg and
the worst VDD sample 65.4 / 55.4 / 60.9 dB (schematic / first drawing /
redrawn). The rest is the wiring of the CMFB's inner nodes and of the
shield lines (section 7). On an intermediate state of the drawing with
0.34 um tracks, the VDD rejection read 58.0 dB, so the worst sample moves
by a few dB with small changes of the wiring.
