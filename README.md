# mysardrive

mysardrive is a fully differential class-AB ADC driver for one channel of a
fine-pixel CCD readout chip, built in IHP SG13G2 on sg13_hv MOS, rppd
resistors and cap_cmim capacitors. It takes the correlated-double-sampled
pixel voltage through the CDS source's 1 kohm per side, inverts it with a
gain of exactly 1, and drives the 2 pF sampling array of a 10-bit
charge-redistribution SAR ADC. A speed pin selects a fast mode, which
settles a 1 V step to 1 mV in 80 ns, or a slow mode at a third of the
current. It runs from 3.0 to 3.6 V over -20 to 85 C.

The project holds a second top cell, `refbuf`, the reference buffer of the
same SAR array. It makes VREFP and VREFN at VDD/2 +- 0.354 VREF, a span of
0.85 V at VREF = 1.2 V, from the chip's bandgap voltage, and holds them
while the array converts, with a fast local loop on each pin under a slow
outer loop that regulates a quarter-scale replica.

## Block diagram

```
 CDS source, 1 kohm per side, 1.2 V CM
    | INP, INN
    v
 feedback: Rin = 2 x 1 kohm, Rf = 3 x 1 kohm (rppd units) <---------------+
    | SUMP, SUMN                                                          | OUTP, OUTN
    v                                                                     |
 core (drawn): PMOS folded cascode -> Monticelli class-AB output ---------+--> 200 ohm TG -> 2 pF
       CMFB to VDD/2 (SENSEP, SENSEN), 1.54 pF Miller with rppd nulling      bottom-plate switch
       speed switches at the bias masters, 0.87 pF slow-mode Miller          (SAR array, bench load)
    ^ VBN, VBNP, VCN, VBNC, 10 uA each      ^ SPD, SPDB
    |                                       |
 bias: beta multiplier on rppd     shifter: SPEED (VDDD) -> VDD domain,
       with self-disabling start-up         slow mode without VDDD
                                            ^ SPEED
                                            |
 mode_control (VDDD, 100 MHz bit clock): request synchroniser, array frame,
       ready flag -> track and ready to the SAR logic

 refbuf: VREF (bandgap, 10 kohm) -> buffer -> 17/24 rppd ratio -> outer loop -> replica
         targets TP, TN -> local loops, CS pull-up and pull-down, 7.5 pF each -> VREFP, VREFN
         bias: its own beta multiplier                                         -> SAR array
```

OUTP - OUTN = -(INP - INN). The output common mode is held at VDD/2.

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 3.0 to 3.6 V | analog supply |
| VSS | supply | 0 V | ground of both supplies |
| VDDD | supply | 1.08 to 1.32 V | logic supply, feeds only the level shifter input |
| SPEED | in | VDDD logic | 1 = fast, 0 = slow; slow without VDDD; hold low while VDDD ramps |
| INP, INN | in | 1.2 V CM, 1.6 Vpp differential | from the CDS, each through its 1 kohm |
| OUTP, OUTN | out | VDD/2 CM | to the SAR sampling switches |

The reference buffer `refbuf` has these ports.

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V, 0 V | as the driver's |
| VREF | in | 1.2 V (1.1 to 1.3 V) | from the bandgap, draws no DC current |
| VREFP, VREFN | out | VDD/2 +- 0.354 VREF | to the array's reference switches |

## Results

The table below is written by `doc/results.py` from the report and the
values of one `signoff run signoff/mysardrive.toml`; its first lines name
the run and the commit. Every transistor bench simulates the extracted core
(`make extract`), with the bias, shifter and feedback cells as schematics,
at the five corners of the specification: tt (3.3 V, 27 C), ss_hot (3.0 V,
85 C), ss_cold (3.0 V, -20 C), ff_cold (3.6 V, -20 C) and ff_hot (3.6 V,
85 C). Mismatch rows are 30 fixed seeds at tt (10 at ff_cold for
pm_cm_slow_mismatch), and their tt column is empty. Rows from cosim_linear
on are the project's own, and rows marked stretch are the specification's
stretch goals. The datasheet, `doc/datasheet.rst`, gives the figures with
their conditions and its typical curves.

<!-- results: begin -->
<!-- written by doc/results.py from `signoff run signoff/mysardrive.toml of .ci/run on a clean clone` at commit 445e561; edit the generator, not the table -->

| Row | Limit | tt | Worst | Unit | Worst at | Range over the run | Status |
|---|---|---|---|---|---|---|---|
| settle_fast | at most 80 | 30.02 | 39.91 | ns | ss_cold | 20.74 to 39.91 (5 runs) | met |
| thd_fast | at most -60 | -99.67 | -79.63 | dBc | ss_cold | -106.7 to -79.63 (5 runs) | met |
| pm_dm_fast | at least 55 | 73.94 | 72.01 | deg | ff_cold | 72.01 to 75.31 (5 runs) | met |
| pm_cm_fast | at least 55 | 66.37 | 64.28 | deg | ff_hot | 64.28 to 67.94 (5 runs) | met |
| pm_dm_slow | at least 55 | 75.75 | 74.51 | deg | ff_cold | 74.51 to 76.85 (5 runs) | met |
| pm_cm_slow | at least 55 | 61.71 | 59.52 | deg | ff_cold | 59.52 to 63.82 (5 runs) | met |
| psrr_vdd | at least 50 |  | 54.49 | dB | tt sample 19 | 54.49 to 87.95 (30 runs) | met |
| psrr_gnd | at least 50 |  | 56.8 | dB | tt sample 13 | 56.8 to 76.47 (30 runs) | met |
| settle_slow | at most 320 | 121.8 | 168 | ns | ss_cold | 85.74 to 168 (5 runs) | met |
| noise_fast | at most 200 | 173.4 | 192.8 | uV rms | ff_hot | 156.7 to 192.8 (5 runs) | met |
| idd_fast | at most 2 | 1.644 | 1.644 | mA | tt |  | met |
| idd_slow | at most 0.6 | 0.5678 | 0.5678 | mA | tt |  | met |
| psrr_vdd_10m | at least 30 |  | 41.89 | dB | tt sample 19 | 41.89 to 62.83 (30 runs) | met (stretch) |
| psrr_gnd_10m | at least 30 |  | 39.24 | dB | tt sample 19 | 39.24 to 63.25 (30 runs) | met (stretch) |
| offset_sigma | at most 2 |  | 7.078 | mV | tt, sigma of 30 samples |  | missed (stretch) |
| pixel_gain | at most 2 | 0.2309 | 0.2309 | mV | tt |  | met |
| pixel_linear | at most 2 | 0.01303 | 0.07984 | mV | ss_hot | 0.00264 to 0.07984 (5 runs) | met |
| startup | at least 1 | 9.787 | 7.687 | uA | ss_cold | 7.687 to 13.09 (5 runs) | met |
| model_settle | at most 15 | 4.562 | 4.562 | % | tt | 3.346 to 4.562 (5 runs) | met |
| sfdr_fast | no limit | 77.76 | 77.76 | dB | tt | 65.66 to 100.9 (5 runs) | measured (stretch) |
| sfdr_slow | no limit | 74.81 | 74.81 | dB | tt | 46.9 to 74.81 (5 runs) | measured (stretch) |
| ctrl_bench | at most 0 | 0 | 0 |  | tt |  | met |
| ctrl_reset | at most 0 | 0 | 0 |  | tt |  | met |
| ctrl_setup | at least 0 | 7.06 | 7.06 |  | tt |  | met |
| ctrl_hold | at least 0 | 0.1178 | 0.1178 |  | tt |  | met |
| ctrl_drc | at most 0 | 0 | 0 |  | tt |  | met |
| cosim_linear | at most 2 | 0.06924 | 0.1116 | mV | ss_hot | 0.06924 to 0.1116 (5 runs) | met |
| cosim_gain | at most 2 | 0.231 | 0.231 | mV | tt |  | met |
| cosim_valid | at least 24, at most 24 | 24 | 24 |  | tt | 24 to 24 (5 runs) | met |
| speed_edge | at most 1 | 0.002994 | 0.02314 | mV | ss_hot | 0.001094 to 0.02314 (5 runs) | met |
| speed_edge_changes | at least 4, at most 4 | 4 | 4 |  | tt | 4 to 4 (5 runs) | met |
| overrange | at most 1 | 0.06256 | 0.3523 | mV | ss_cold | 0.007814 to 0.3523 (5 runs) | met |
| settle_full | at most 65 | 38.12 | 51.5 | ns | ss_cold | 26.12 to 51.5 (5 runs) | met |
| headroom | at least 100 | 126.1 | 103.3 | mV | ss_cold | 103.3 to 138.3 (5 runs) | met |
| output_cm | at most 10 | 4.229 | 8.546 | mV | ff_hot | 1.505 to 8.546 (5 runs) | met |
| pixel_slow_gain | at most 2 | 0.1117 | 0.1117 | mV | tt |  | met |
| pixel_slow_linear | at most 2 | 0.01057 | 0.06822 | mV | ss_hot | 0.005747 to 0.06822 (5 runs) | met |
| mode_change | at most 200 | 81.09 | 101.9 | ns | ss_hot | 62.47 to 101.9 (5 runs) | met |
| startup_vocm | at most 100 | 4.229 | 8.546 | mV | ff_hot | 1.505 to 8.546 (5 runs) | met |
| startup_ready | at most 10 | 4.886 | 6.114 | us | ss_cold | 2.512 to 6.114 (5 runs) | met |
| pm_cm_slow_mismatch | at least 55 |  | 58.52 | deg | ff_cold sample 1 | 58.52 to 62.78 (10 runs) | met |
| model_ugf_fast | at most 40 | 30.38 | 38.8 | MHz | ff_cold | 24.25 to 38.8 (5 runs) | met |

<!-- results: end -->

Supply current is limited at tt only. At ff_hot, where the constant-gm bias
gives the most current, it is 2.32 mA in fast mode and 0.81 mA in slow mode
(`signoff sim signoff/mysardrive.toml idd --corner ff_hot` on the extracted
re-sized core, commit d052752).
The SFDR figures are the Verilog-A model's, on an unfitted knee of its
current limit (`doc/notes/model.rst`, section 6).

The core alone is signed off by `signoff/core.toml`: DRC in Magic and
KLayout, LVS in netgen, extraction, its LEF, and an open-loop gain of at
least 80 dB (81.4 dB at worst, ss_cold). It is drawn as a mirror image about
its vertical axis and is 245 um by 276 um (`doc/notes/core_layout.rst`,
`doc/core_layout.png`). The driver's figures above were taken on that
drawing with the re-sized first stage of `doc/design_notes.rst`, section 11. The mode controller is synthesisable SystemVerilog
(`logic/mode_control.sv`, `doc/notes/mode_control.rst`), the core's
macromodel is Verilog-A (`model/mysardrive_amp.va`, `doc/notes/model.rst`).
Everything that is open, and why, stands in `signoff/pending`, which CI
prints.

### Reference buffer

The table below is written by `doc/results.py --marker refbuf-results` from
the report and the values of one `signoff run signoff/refbuf.toml`; its
first line names the run and the commit. The buffer is simulated as
schematics at the driver's five corners, and its rows are the project's
own, since no locked limit names it. Rows that are not met stand in
`signoff/pending` with their reasons; `doc/notes/refbuf.rst` gives the
design and `doc/failures/08` to `10` the attempts.

<!-- refbuf-results: begin -->
<!-- written by doc/results.py from `signoff run signoff/refbuf.toml of .ci/run on a clean clone` at commit 445e561; edit the generator, not the table -->

| Row | Limit | tt | Worst | Unit | Worst at | Range over the run | Status |
|---|---|---|---|---|---|---|---|
| ref_kick | at most 0.415 | 1.054 | 9.017 | mV | ss_hot | 0.141 to 9.017 (5 runs) | missed |
| ref_startup | at most 10 | 4.856 | 5.987 | us | ss_cold | 3.744 to 5.987 (5 runs) | met |
| ref_span_tt | at most 0.1 | 0.0735 | 0.0735 | % | tt |  | met |
| ref_span | at most 0.5 | 0.0735 | 0.1288 | % | ss_hot | 0.07351 to 0.1288 (5 runs) | met |
| ref_centre | at most 10 | 0.7148 | 6.139 | mV | ss_hot | 0.7148 to 6.139 (5 runs) | met |
| ref_damping | at least 0.5 | 0.859 | 0.774 |  | ff_cold | 0.774 to 0.9395 (5 runs) | met |
| ref_pm_local_p | at least 55 | 74.51 | 71.64 | deg | ff_cold | 71.64 to 77.66 (5 runs) | met |
| ref_pm_local_n | at least 55 | 78.42 | 76.25 | deg | ff_cold | 76.25 to 80.75 (5 runs) | met |
| ref_pm_outer_dm | at least 55 | 80.15 | 78.65 | deg | ff_cold | 78.65 to 81.44 (5 runs) | met |
| ref_pm_outer_cm | at least 55 | 75.35 | 72.47 | deg | ff_hot | 72.47 to 77.5 (5 runs) | met |
| ref_headroom | at least 100 | 156.5 | 124.1 | mV | ss_cold | 124.1 to 162.2 (5 runs) | met |
| ref_noise | at most 100 | 133.4 | 145.1 | uV rms | ff_hot | 124 to 145.1 (5 runs) | missed |
| ref_psrr_vdd | at least 50 |  | 43.32 | dB | tt sample 6 | 43.31 to 48.27 (30 runs) | missed |
| ref_psrr_gnd | at least 50 |  | 43.32 | dB | tt sample 6 | 43.31 to 48.27 (30 runs) | missed |
| ref_idd | at most 1 | 0.9381 | 0.9381 | mA | tt |  | met |
| ref_idd_converting | no limit | 0.9508 | 0.9508 | mA | tt |  | measured (stretch) |

<!-- refbuf-results: end -->

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine
(`signoff help`). Only a run whose last line is SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the open list in
`signoff/pending`. The configuration `signoff/mysardrive.toml` includes the
locked limits `signoff/mysardrive.limits.toml`, lists the leaf cells and the
benches, and adds the project's own rows and the planted faults.

## Commands

The commands below need these tools and settings:

- ngspice, signoff, Magic, netgen, KLayout, OpenVAF, Icarus Verilog, Yosys,
  OpenROAD, make and patch;
- Python 3 with numpy, scipy and pytest (`requirements.txt`, which adds
  matplotlib for the plots);
- `PDK_ROOT`, the folder that holds the ihp-sg13g2 kit;
- `FLOW_HOME`, the `flow` folder of the OpenROAD flow scripts;
- `PYTHON_EXE`, a Python that can import the KLayout module (`klayout.db`).

The main job runs every bench of `signoff/mysardrive.toml` at the typical
corner on the machine's cores, in one `signoff sim` call, and ends with one
table of every figure against its limit (`build/run/spec/table.md`):

    make run

On the 8-core machine it took 353 s (5.9 min) at commit cb9fa46, the
layout and extraction included.

The tests draw the core and check its common centroid, extract it and
build the controller for the mixed-signal run. They then run the unit tests
of the measurement, fitting and flow code and `signoff run` on each
configuration in `signoff/`, and print `signoff/pending` last:

    make test

A failed build stops the command at once. After that, every part runs even
when an earlier one fails, and the command fails when any part did. Sign-off uses every core of the machine unless `TEST_JOBS`
sets a count (`make test TEST_JOBS=2`).

`.ci/run` checks for the tools and settings above, installs make, patch and
the Python packages of `requirements.txt`, runs `make test` and prints its
wall time. From a clean clone of commit 445e561 with an empty HOME it took
1901 s (31.7 min) on the 8-core machine. It ended with SIGNOFF PASS for the
core and the driver and SIGNOFF OPEN for the reference buffer, whose unmet
rows stand in `signoff/pending`. The driver's configuration took 948 s for
its rows and 375 s for its planted faults. The clean-clone runs of commits
8598265 and 86a8aa8 took 850 s and 654 s. The rise since 8598265 is larger
than the new speed_edge bench's share, about 560 s of run time over its
five corners spread over eight cores, and its cause was not traced.

`make layout` draws the core with `layout/core.tcl` in Magic into
`build/layout/`, `make layout-check` adds the common-centroid check of the
matched groups and the current-density check of the rails and outputs,
`make extract` writes the extracted core that the benches simulate, `make
twins` holds the twin nets' extracted coupling within 5 % and writes its
table into the layout note, `make cosim` builds the controller's two
wrappers for ngspice's d_cosim, and `make layout-png` renders `doc/core_layout.png`. `make plots` runs the
benches at tt and draws the datasheet's curves into `doc/plots/`.

Longer runs are make targets whose results are recorded in the notes.
`make blocks` runs the block testbenches at every corner and crossing,
`make crossings` runs the driver's short benches at the crossings of the
specification's ranges, `make pedestal` runs the pixel bench with the
bottom-plate switch held closed, `make imbalance` runs the feedback
cell's ratio over the 30-sample tt mismatch run that the model bench states,
and `make compare`, after a `signoff run` of the driver, runs its loop and
rejection benches on the schematic core and writes the schematic against
extracted table into `doc/notes/core_layout.rst`. After a `signoff run` of
the driver, `python3 doc/results.py` and `python3 model/note_tables.py`
(each with `--run` and `--commit`) write the results table above and the
model note's tables from its report and logs.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit per block; `core.spice` is the drawn cell; `refbuf*.spice` and `bias.spice` make the reference buffer |
| `layout/` | Magic script of the core, EXTBlock, body folding, unit joining, centroid, twin and current-density checks, picture |
| `logic/` | the mode controller in SystemVerilog, its testbench and reset test, and their runner |
| `flow/` | the controller's configuration and constraints for the stock OpenROAD flow, and its script |
| `model/` | the Verilog-A macromodel of the core, its wrapper and the fitting code |
| `benches/` | ngspice decks of the driver, one per bench; `common/` holds the CDS source and the array load |
| `benches/model/` | block runs of the model bench, the long record and the feedback-ratio run |
| `benches/cosim/` | the bench-side wrappers of the controller for d_cosim, in the mixed-signal run and the speed_edge bench |
| `benches/block/` | block testbenches, run by `benches/block/run.sh` at a corner of `corners/` |
| `benches/refbuf/` | decks of the reference buffer and the generator of the array's switch controls; `benches/common/sar_array.spice` is one side of the array |
| `benches/refbuf_study/` | the recorded study of the reference buffer's output candidates |
| `measure/` | settling, THD, rejection, loop-gain, pixel, overrange, SFDR, valid-sample and speed-change measurements (numpy, scipy) |
| `tests/` | pytest cases of the measurement, fitting, layout and flow code; `cases/` holds their inputs, `faults/` the planted faults |
| `signoff/` | sign-off configuration, locked limits and the open list |
| `doc/` | datasheet, design review, design notes, block, layout, model, controller and reference-buffer notes, failure notes, plots |
