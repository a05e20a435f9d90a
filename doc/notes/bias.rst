=========================
mysardrive bias reference
=========================

1 Design
========

The ``bias`` cell is a constant-gm beta multiplier on rppd. Two loop branches
of 2.5 uA each run through a cascoded PMOS mirror and a cascoded NMOS pair in
which the wide device (four unit transistors, ``xmna1`` to ``xmna4``) carries a
42 kohm loop resistor in its source. The narrow device ``xmref`` is the
reference transistor, and its drain current is the loop reference current.

Every cascode gate is made by an rppd in series with the diode branch, 200 kohm
on the PMOS side and 175 kohm on the NMOS side, so no extra branch is needed.
The 0.5 V and 0.44 V across them at tt set the drain voltage of the
mirror device below the cascode, and because the current goes as 1/R, that
drop follows the overdrive over the corners. The body of the upper resistor
sits on VDD, and the PMOS mirror and cascode gate lines are decoupled to VDD
with 1.4 pF cap_cmim each. Both measures keep the PMOS gates on the supply at
1 MHz (see section 4).

Each of the four outputs is a cascoded PMOS source four times the size of a
loop mirror device (40 um by 2 um, eight fingers) under a 20 um by 1 um
cascode, and sources about 10 uA into a diode-connected NMOS of the core.

The start-up is a long PMOS (``xmkick``) that feeds the NMOS side of the loop
while its gate, the sense node, is low. A 0.34 pF cap_cmim holds the sense node
at ground as VDD ramps. Once the loop runs, ``xmsense`` copies the loop current
onto the sense node and charges it to VDD, after which the kick device has no
gate drive. An off NMOS bleeds the sense node so that leakage cannot charge it
before the loop starts. Nothing in the start-up carries more than leakage once
the loop is up.

2 Ports
=======

The cell is ``.subckt bias VDD VSS VBN VBNP VCN VBNC`` with the ports below.
Each port is named after the core line that its current sets up.

====== ====== ===============================================================
Port   Dir    Function
====== ====== ===============================================================
VDD    supply analog supply, 3.0 to 3.6 V
VSS    supply ground
VBN    out    10 uA reference current sourced from VDD into a core NMOS diode
VBNP   out    as VBN
VCN    out    as VBN
VBNC   out    as VBN
====== ====== ===============================================================

Each output holds its current within 2 % for a pin voltage from 0.4 V up to
VDD - 0.7 V.

3 Reference current probe
=========================

The loop reference current is read in a transient with the probe below, where
``xdut`` is the instance name of the cell in the testbench.

.. code-block:: text

   @n.xdut.xmref.nsg13_hv_nmos[ids]

The ``bias_startup`` bench saves it, and fails unless each output current is
four times the probe reading within 5 %. It reads 2.459 uA at tt against
9.835 uA per output.

4 Block-bench figures
=====================

The table gives the block-bench figures at each corner, all from the
schematic (``make blocks`` and the same decks at ff_hot, bias cell of commit
3320b08). The bench column names the deck in ``benches/block`` that printed
the figure, and each deck was run at every corner with
``benches/block/run.sh``.

========================= ============ ======= ======= ======= ======= ======= ========== =============== ===============
Figure                    Bench        tt      ss_hot  ss_cold ff_cold ff_hot  ff_hot_low ss_passive_fast ff_passive_slow
========================= ============ ======= ======= ======= ======= ======= ========== =============== ===============
iref_ua (uA)              bias_startup 2.447   2.498   1.922   2.507   3.271   3.270      2.974           2.051          
iout1_ua (uA)             bias_current 9.787   9.993   7.687   10.03   13.09   13.08      11.9            8.205          
itotal_ua (uA)            bias_current 44.04   44.97   34.59   45.13   58.89   58.85      53.54           36.92          
vload_v (V)               bias_current 0.817   0.838   0.862   0.791   0.776   0.776      0.892           0.745          
compliance_err_pct (%)    bias_current 0.116   0.086   0.196   0.117   0.104   0.074      0.067           0.258          
sensitivity_pct_per_v     bias_current 0.114   0.105   0.145   0.190   0.097   0.101      0.121           0.206          
ripple_1mhz_pct_per_v     bias_current 1.19    0.873   1.19    1.58    1.15    1.17       1.27            1.12           
start_fast_us (us)        bias_startup 0.589   0.702   0.646   0.501   0.547   0.654      0.676           0.519          
start_slow_us (us)        bias_startup 317.8   360.7   386     278.6   260.1   312        359.7           283.1          
vdd_at_start_v (V)        bias_startup 1.049   1.082   1.158   1.003   0.936   0.936      1.079           1.019          
startup_leak_na (nA)      bias_startup 6e-07   2e-05   2e-09   2e-08   1e-04   1e-04      2e-07           2e-06          
========================= ============ ======= ======= ======= ======= ======= ========== =============== ===============

The output current is 9.79 uA at tt and spreads from -21 % (ss_cold) to +34 %
(ff_hot) over the corners, which is the expected 1/R tracking of a
constant-gm reference with the rppd corner and temperature. The total block
current, outputs included, stays within 60 uA at every corner, with the least
margin at ff_hot (58.9 uA).

The compliance figure is the spread of each output current, highest minus
lowest over lowest, while all four pins are swept from 0.4 V to VDD - 0.7 V,
and the worst of the four outputs is given. The supply sensitivity is the
change of each output current for a VDD step of -0.2 V, in percent per volt,
worst of the four. The ripple figure is the 1 MHz amplitude of an output
current for 10 mV of VDD ripple at 1 MHz, in percent per volt, taken by
quadrature over twenty periods.

5 Start-up
==========

The ``bias_startup`` bench ramps VDD from 0 V in 1 us and in 1 ms (at 1 us
maximum step) and reads the loop 10 us after VDD settles. The loop reaches
1 uA at a supply of 0.89 to 1.09 V on the slow ramp at every corner, so it
never stays in its zero-current state. The start figures are the times at
which the reference current first reaches 1 uA. The bench fails if a meas did
not run, if the loop stays below 1 uA, or if the probe disagrees with the
mirror ratio. With the kick device removed, the same bench fails at tt on
both ramps, which shows that the start-up, and not a numerical accident,
starts the loop.

Note that the start-up relies on the sense node starting low, which a VDD
ramp from 0 V guarantees. If the loop stopped while VDD stayed up, only the
leakage of the bleed device would discharge the sense node and restart it.
That case was not simulated.
