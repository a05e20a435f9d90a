=========================
mysardrive core layout
=========================

1 Design
========

The ``core`` cell is drawn by ``layout/core.tcl``, a Magic script that places
every device of ``cells/core.spice`` from the kit's generators
(``sg13_hv_nmos``, ``sg13_hv_pmos``, ``rppd``, ``cap_cmim``) and wires them.
Every MOS is built from single-finger units of the schematic's unit width
(``w/ng``), so LVS merges the units of one device back into the schematic's
device. Long rppd bars are split into series segments of at most 15 um, and
Miller capacitors larger than the generator's 30 um limit are drawn as 2 by 2
arrays whose plates are joined in the script. Every size sits in the device
table at the top of the script, and every position is computed from the
generators' extents, so a resized device needs an edit of that table only.

``make layout`` runs the script into ``build/layout``, adds EXTBlock (111/0)
over the poly and PolyRes of each rppd cell, grown by 0.18 um, and writes
``build/layout/core.gds``, which ``signoff/core.toml`` signs off.

2 Floorplan
===========

The devices are placed in nine horizontal bands, each centred on the core's
vertical axis. A band holds one or more islands, and each island has its own
guard ring: substrate taps on VSS around NMOS and resistors, n-well taps
around PMOS, with the well on the island's bulk net. The bands are listed
below from the bottom up.

==== ============================================================================
Band Contents
==== ============================================================================
0    output NMOS, NMOS cascodes, floating NMOS and speed switches (mirrored);
     CMFB tail and error pair at the sides
1    folded sinks, lower row; vbc diode and its cascode, VCN triode units,
     PMOS-stack sink and NMOS stack at the sides
2    folded sinks, upper row; VBN, VBNP and VBNC masters with their switches,
     VCN replicas at the sides
3    tail and branch sources, lower row; VBP diode, VCP replica, PMOS stack
     and CMFB loads at the sides
4    tail and branch sources, upper row; floating PMOS in their own wells
5    output PMOS, PMOS cascodes and speed switches (mirrored)
6    input pair, lower row (tail well); sense, divider, degeneration and
     nulling resistors at the sides (mirrored)
7    input pair, upper row (tail well); sense bypass capacitors and the
     vref decoupling capacitors
8    Miller capacitors and slow-mode capacitors (mirrored)
==== ============================================================================

A routing channel lies between every two bands. Drains, sources and guard
rings leave their band upwards on Metal2, gates leave downwards, and each
stub ends on a Metal3 track of its net. The lower tracks of a channel take the
stubs of the band below and the upper tracks those of the band above, so no
two stubs can meet. Tracks that do not overlap share one height. A net with
more than one track has a vertical Metal4 spine beside the bands: the nets of
the OUTP half (SUMN, foldp, gpp, gnp, srcp, OUTP and the capacitor nodes) on
the left, their OUTN twins on the right, and every other net on the side of
its terminals. On each side a critical spine is placed between two quiet
ones (supplies and bias lines) where there are enough of them.

The capacitors leave through tabs under each array, the bottom plate on
Metal5 and the top plate on TopMetal1, and reach their tracks on Metal4. Every
port is labelled on the Metal4 spine or Metal3 track of its net in the top
cell, SENSEP and SENSEN included.

3 Matching
==========

Each matched group is drawn in two rows, and each row is balanced on its own:
its units of the two sides have the same centroid, so the group has one
centroid in both axes. A balanced row is a run of ``a b b a`` blocks, and an
odd count takes a three-unit head ``a b b - a a b`` whose gap is a dummy. The
second row swaps the sides of the first (ABBA over BAAB). Every row ends in a
dummy unit whose terminals are all on the island's bulk net.

The groups are listed below with the arrangement the current schematic gives.

=================== ============== ==================== =======================
Group               Devices        Lower row            Upper row
=================== ============== ==================== =======================
input pair          xm1, xm2       ABBA ABBA ABBA       BAAB BAAB
folded sinks        xmsfn, xmsfp   (ABBA) x 3           (BAAB) x 2
                    xmscn, xmscp   (ABBA) x 2           (BAAB) x 2
branch sources      xmbn, xmbp     ABBA ABBA ABBA       BAAB BAAB
=================== ============== ==================== =======================

The tail units fill both branch-source rows on either side, so the two rows
have the same width. The output stage (band 0 and band 5), the resistor
islands of band 6 and the capacitors of band 8 are drawn as mirror images
about the axis, the OUTP half on the left.

``make layout-check`` extracts the flattened GDS in Magic and runs
``layout/centroid.py`` on the result. It finds each group from connectivity
alone (the input pair is the largest PMOS set whose bulk is its source and not
VDD, the folded sinks drain from VSS into the pair's drains, the branch
sources sit on the tail's gate and feed the source of another PMOS), splits it
by drain net, and fails if the two sides' centroids are more than 0.1 um
apart, if a group is missing or if the extraction cannot be read.

4 Results
=========

The figures below come from ``signoff run signoff/core.toml`` in the CI run
at commit 78e495b (clean clone, empty HOME). DRC (Magic and the kit's
KLayout deck), LVS in netgen and extraction pass, and the planted fault
``layout_crossed_finger`` fails LVS as it must.

The results are listed below.

=========================== ============================
Figure                      Value
=========================== ============================
bounding box                242 um by 229 um
``core.area_um2``           55516
``make layout``             about 25 s
sign-off run                about 110 s
=========================== ============================

The ``core_gain`` row (at least 80 dB) is measured by ``benches/core/gain.sp``
on the extracted core in closed loop with the schematic feedback, bias and
shifter cells, the CDS source and the array load, SPEED high. Both input
levels are settled in a transient, because the summing nodes move by tens of
microvolts, which a DC sweep misread at ff_hot. The table gives the gain at
each corner (the same CI run at commit 78e495b).

======== ============ ============
Corner   gain (dB)    gain (V/V)
======== ============ ============
tt       88.46        -26,487
ss_hot   87.58        -23,938
ss_cold  87.57        -23,918
ff_cold  89.08        -28,443
ff_hot   87.52        -23,765
======== ============ ============

The bench was checked against two known cases at tt. With an ideal core of
gain -10,000 in place of the drawn one it reads 80.0 dB, so neither the
feedback factor nor the sign enters the figure. On the schematic core
(``signoff sim signoff/core.toml gain --corner tt --schematic``) it reads
88.45 dB against 88.46 dB on the extracted core.

``make layout-check`` on the same GDS passes every group with its two sides'
centroids 0.000 um apart.

5 Wiring capacitance
====================

The wiring capacitance of the critical nets was read from
``build/extracted/core.spice``, written by ``signoff extract signoff/core.toml
core`` on the layout of commit 78e495b. The table gives each net's total
wiring capacitance and its largest couplings.

======== ========== ==================================================
Net      Total (fF) Largest couplings (fF)
======== ========== ==================================================
SUMP     61.7       VSS 18.3, tail 13.0, SUMN 7.5, SENSEN 7.2
SUMN     63.6       VDD 18.2, tail 13.1, VSS 12.2, SUMP 7.5
gpp      209.8      VDD 72.1, VSS 55.3, foldp 23.7, OUTP 17.4
gnp      194.9      VSS 86.3, ctail 40.7, foldp 34.9, gpp 14.2
gpn      139.3      foldn 26.6, srcn 24.3, gnn 23.8, VDD 19.4
gnn      149.6      foldn 45.2, VCN 24.6, gpn 23.8, VSS 19.8
foldn    269.1      VSS 83.0, gnn 45.2, tail 28.7, gpn 26.6
foldp    294.6      VSS 108.8, tail 47.2, gnp 34.9, gpp 23.7
vref     139.5      dg1 38.7, VSS 32.8, dg2 28.6, vcms 10.7
vcms     140.1      dg1 44.7, SENSEN 19.1, VSS 18.6, VDD 16.1
======== ========== ==================================================

The summing nodes are balanced within 2 fF and couple to each other by
7.5 fF. The output-gate nodes of the OUTP half carry 45 to 70 fF more than
their OUTN twins (gpp 70 fF more than gpn, mostly towards VDD) and foldp
26 fF more than foldn. The output bands are mirror images, but the side
islands of bands 3 and 4 and the order of the tracks are not, so the two
halves' wiring differs.

The CMFB reference vref couples to the error pair's sources (dg1, dg2) by
67 fF. In the first drawn core, with vref held only by its 75 kohm divider,
the reference followed the common-mode signal near the loop's crossover,
and pm_cm_fast fell from 66 deg on the schematic to 51.5 deg at tt. Copies of
the extracted netlist with 0.49 pF from vref to each supply gave 61.7 deg, and
with the sense bypass doubled as well 63.7 deg, so both went into the
schematic and the layout.

6 Extracted netlist
===================

``make extract`` writes ``build/extracted/core.spice`` with ``signoff
extract`` and joins the parallel single-finger units of each MOS into one
instance with the summed width, the unit count as ng and the summed
junction areas (``layout/merge_units.py``). signoff checks that netlist
against the schematic and simulates it in every bench of
``signoff/mysardrive.toml``. With one instance per unit, step_fast took
259 s at tt and the loop bench 411 s, against 45 s and 32 s on the
schematic; joined, they take 70 s and 56 s, and loop margins agree with
the unjoined netlist within 0.05 deg.

7 Schematic against extracted core
==================================

The table gives the figures of the rows most affected by wiring, on the
schematic core (``signoff sim signoff/mysardrive.toml step_fast loop noise
thd_fast --schematic`` at the five corners, commit 9a73148) and on the
extracted core (the sign-off run of CI at commit 78e495b, whose core is the
same). Each cell reads schematic / extracted.

================== =============== =============== =============== =============== ===============
Figure             tt              ss_hot          ss_cold         ff_cold         ff_hot
================== =============== =============== =============== =============== ===============
settle_fast (ns)   43.2 / 43.4     53.9 / 53.9     57.0 / 57.3     33.2 / 33.2     31.4 / 31.2
pm_dm_fast (deg)   76.4 / 74.9     77.8 / 76.3     77.2 / 75.7     74.4 / 72.9     74.8 / 73.2
pm_cm_fast (deg)   71.7 / 63.5     73.2 / 65.5     73.1 / 65.5     69.8 / 61.1     69.7 / 60.8
pm_dm_slow (deg)   78.6 / 77.6     79.7 / 78.6     78.5 / 77.5     77.4 / 76.3     78.3 / 77.1
pm_cm_slow (deg)   68.1 / 58.8     70.2 / 61.5     69.2 / 60.6     65.8 / 55.9     66.5 / 56.4
noise_fast (uV)    161.3 / 161.3   170.2 / 170.1   143.1 / 143.0   153.3 / 153.4   182.8 / 183.0
thd_fast (dBc)     -103.3 / -103.1 -80.1 / -79.9   -79.1 / -78.7   -108.6 / -108.2 -99.2 / -99.5
================== =============== =============== =============== =============== ===============

Extraction leaves settling, noise and distortion within a few tenths and
costs 1 to 1.5 deg of differential margin. The common-mode loop loses 8 to
10 deg, because wiring loads the CMFB's inner nodes (vcms, mirr, vbc and
the pair's sources). pm_cm_slow keeps 0.85 deg above its 55 deg limit at
ff_cold, the thinnest margin of every row.

Supply rejection moves too. Over the 30 mismatch samples at tt, psrr_vdd
falls from 65.4 dB on the schematic to 55.4 dB on the extracted core, and
psrr_gnd from 62.5 dB to 60.4 dB (schematic: ``signoff sim
signoff/mysardrive.toml ... --schematic`` of every bench at commit
9c4251e; extracted: the CI run above). The schematic's halves
are matched but for the mismatch draw, while the drawn halves' wiring
differs (section 5).
