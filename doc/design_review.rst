=======================================
mysardrive design review of the plan
=======================================

1 Result
========

A design review of the plan, made before any design work from the
requirements and the plan alone, found the faults below. Each finding is a
failing case worked through by hand. All of them were fixed in the plan, no limit was eased, and
each is tied to the bench, run or check that shows the fix. A second reading
of the plan and specification added the cases C1 to C4; they were taken up
with the first transistor-level build.

2 Findings
==========

The table gives each finding, its severity, the fix and what covers it.
Bench names are those of ``signoff/mysardrive.toml``; a run named "design
notes" is recorded in ``doc/design_notes.rst`` with its corner and commit.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The 200 ohm top switch dumps signal-dependent channel charge on the
       2 pF array as it opens, a 0.7 to 2.9 % gain error against a 2 mV
       pixel limit.
     - blocker
     - Bottom-plate sampling: the bottom switch opens 2 ns before the top
       switch and the held sample is the voltage across the capacitor.
     - ``pixel`` bench (pixel_gain, pixel_linear); ``make pedestal`` runs it
       with the bottom switch held closed (design notes, section 5).
   * - R2
     - With the CMFB sense resistors on the output net inside the core, a
       probe at the core outputs could not open the common-mode loop, so
       pm_cm had no crossing.
     - blocker
     - SENSEP and SENSEN are core pins, tied to the outputs in the top cell;
       the loop probes sit between the core pins and everything outside.
     - ``loop`` bench, pm_cm_fast and pm_cm_slow with a 0 dB crossing at
       every corner; the planted fault ``cmfb_degeneration`` must fail
       pm_cm_fast.
   * - R3
     - Scaling only tail, sinks, stacks and CMFB left the PMOS branch
       sources at their slow value, starving the output branches in fast
       mode.
     - serious
     - Speed is switched at the bias diodes, so every mirror of the first
       stage, the class-AB stacks and the CMFB scale together.
     - ``idd`` and ``step_fast``; branch currents in both modes from a
       transient (design notes, section 3).
   * - R4
     - Without VDDD the level shifter had no defined state and both speed
       phases could sit high together.
     - serious
     - SPDB is made from SPD in the VDD domain; a weak pull-down holds the
       latch in slow mode while VDDD is absent.
     - ``startup`` bench with VDDD present, absent and 100 us late; it prints
       the SPD state (spd_absent_v, spd_late_before_v, spd_late_after_v).
   * - R5
     - ``ready`` had no timing basis, no bench changed SPEED, and an 80 ns
       track phase in a 100 ns period left no time for conversion.
     - serious
     - 200 ns array period, SPEED changes only in a hold phase, the ready
       counts cover the mode-change and start-up figures, reset is held
       until VDD is in range.
     - ``mode_change`` bench and project row; ctrl_sim checks that ready
       never rises before its count (``doc/notes/mode_control.rst``).
   * - R6
     - Small 1 kohm units give about 1 % worst-case Rf/Rin mismatch over 30
       seeds, which turns VDD/2 ripple into 52 dB of differential error.
     - serious
     - Unit resistor of 10 um by 38.24 um (382 um2), Rin three units and Rf
       four; two and three since Rf of 3 kohm was chosen (T4).
     - ``psrr`` over 30 seeds; ``offset`` stretch row.
   * - R7
     - A spot flicker budget at 1 kHz forced an input pair so large that the
       summing-node pole fell below the loop bandwidth.
     - serious
     - Flicker budgeted as an integrated figure; summing-node capacitance
       capped at 0.4 pF per side.
     - ``noise`` row at every corner, ``loop`` rows; summing-node capacitance
       stated in the design notes, section 4.
   * - R8
     - A second pole at three times the loop bandwidth, with the Miller zero
       near it, gave 33 to 52 degrees.
     - serious
     - rppd nulling resistor in series with each Miller capacitor, output gm
       of 6 mS or more per side in fast mode, 62 degree target at tt.
     - ``loop`` bench at every corner, both modes, both loops, top switch
       closed and open.
   * - R9
     - Clocking the array through a 1 ms ramp takes 13 to 32 minutes a
       corner.
     - serious
     - The start-up bench holds the switches closed and steps the 1 ms ramp
       at 1 us; faults aim at AC and short transient rows.
     - ``startup`` bench; ``.ci/run`` prints its wall time.
   * - R10
     - 100 V/us of slew was out of reach within the noise budget.
     - minor
     - 40 V/us per output fast and 10 V/us slow at the slow corners, as
       design targets.
     - ``step_fast`` and ``step_slow`` at ss_hot and ss_cold.
   * - R11
     - The slow-mode current budget left out the 112 uA of feedback current.
     - minor
     - Budget of 0.50 mA with bias, output stage and CMFB rescaled.
     - ``idd`` row idd_slow at tt.
   * - C1
     - Outputs held at VDD during power-up turn the input pair off; if the
       folded sinks then draw more than the branch sources, the output
       gates stay low and the outputs latch at VDD.
     - serious
     - The sinks are split into a fixed part of 80 uA, below the 100 uA
       branch source, and a CMFB part of 120 uA that the NMOS-input CMFB
       turns fully off when the outputs are high.
     - ``startup`` bench run with both outputs held at VDD for 3 us; project
       row startup_vocm after every ramp.
   * - C2
     - The only array timing is an 80 ns track phase, which is too short
       for slow mode, and nothing selects a longer one.
     - serious
     - A slow frame of 440 ns with a 320 ns track phase, selected by SPEED
       and changed only while ``ready`` is low.
     - ``pixel_slow`` bench and its project rows; ctrl_sim checks both
       frames and that the frame changes only while ``ready`` is low.
   * - C3
     - ``ready`` can rise inside a track phase that began during a mode
       change and validate that sample.
     - serious
     - When its count has expired, ``ready`` rises only at the next
       track-phase start.
     - ctrl_sim, for every count and phase alignment, and the cosim
       bench, which leaves the first frame after each change out.
   * - C4
     - The reset count was tied to iref_ua, a current, not a time, so a slow
       start could pass the row and still be flagged valid.
     - serious
     - The time from VDD within 1 % of its final value until bias and
       outputs have settled is measured over every ramp and corner, and
       the reset count is derived from it.
     - ``startup`` bench, project row startup_ready; the controller's
       start-up count of 12 us covers its 10 us limit.

3 Second round
==============

After the first transistor build, the revised plan was read again with the
build's figures, and its operating point was read device by device at five
corners in both modes, with the inputs at common mode and at +-0.8 V
differential. The table gives the findings S1 to S9 of that reading and the
operating-point cases O1 to O9, each with its fix and what covers it.
Figures before and after are in ``doc/design_notes.rst``, section 4.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The NMOS cascodes sit in triode in fast mode, the branch sources at
       the triode edge, the bias mirrors at 39 to 77 mV, and the output
       common mode 27 to 47 mV low.
     - serious
     - At least 100 mV of saturation margin on every signal-path device and
       bias mirror, at every corner and both modes; output common mode
       within 10 mV of VDD/2.
     - ``headroom`` bench, project rows headroom and output_cm.
   * - S2
     - The hot fast corner, with the most current and the least cascode
       headroom, was not among the corners.
     - serious
     - A fifth locked corner, ff_hot.
     - Every corner row at ff_hot.
   * - S3
     - noise_fast had 4.7 % of margin at ff_hot before extraction, with a
       fast loop of 28 to 45 MHz over the corners.
     - serious
     - The fast loop is set to 26 MHz at tt (21 to 33 MHz over the
       corners) by larger Miller capacitors.
     - noise_fast at ff_hot on the extracted core (183.0 uV).
   * - S4
     - The mixed-signal run was to be held to minus the input at every
       corner, where the gain is exactly 1 only at tt.
     - serious
     - Valid samples are held to the line fitted to that run at every
       corner, and to minus the input at tt only.
     - ``cosim`` bench: project rows cosim_linear at every corner and
       cosim_gain at tt.
   * - S5
     - A one-pole model cannot agree with the transistors within 15 %.
     - serious
     - The model carries the non-dominant pole, the nulling zero and an
       output resistance, fitted at each corner.
     - model_settle at every corner (``doc/notes/model.rst``).
   * - S6
     - A speed request held through reset bypassed the start-up count.
     - serious
     - SPEED stays low until the start-up count expires; a pending request
       is then applied as an ordinary change.
     - ctrl_sim, with a fast request held through reset.
   * - S7
     - The model's supply rejection would come from matched halves at four
       corners.
     - serious
     - Rejection poles from mismatch seeds at every corner, or from a stated
       Rf/Rin imbalance.
     - The stated imbalance of 0.178 % (``make imbalance``) and the
       parameter table of ``doc/notes/model.rst``.
   * - S8
     - Every Miller capacitor had its MIM top plate on the output, so the
       Metal5 bottom plate's substrate parasitic loaded the gate side.
     - minor
     - Bottom plates on the outputs (and on the slow-mode switch nodes).
     - LVS of the drawn core against ``cells/core.spice``, where each
       cap_cmim names its top plate first.
   * - S9
     - A non-centroid pair passes DRC, LVS and every row.
     - minor
     - A project check on the built GDS holds the input pair, the folded
       sinks and the branch sources each to one centroid.
     - ``make layout-check`` in CI.
   * - O1
     - NMOS cascodes in triode in fast mode (-23 mV at tt, -230 mV at
       ff_hot), open-loop gain down to 64 dB at ff_hot.
     - serious
     - Cascodes 6 times wider, folded sinks and their masters 3 times wider
       at a lower density, output NMOS longer to raise the lower
       output-gate node, VCN replica retuned per mode.
     - headroom row; core_gain row of ``signoff/core.toml``.
   * - O2
     - Branch sources at the triode edge in both modes, set by the VCP
       replica's triode device.
     - serious
     - Branch sources and PMOS cascodes twice as wide; the VCP replica
       carries 5 uA in slow mode instead of 2.5 uA.
     - headroom row.
   * - O3
     - Output common mode 27 to 47 mV below VDD/2; the VBC mirror carried
       7 to 20 % more than half the CMFB tail; the CMFB tail in triode at
       ss_hot.
     - serious
     - The sink masters are cascoded at the fold-node level, so the sinks
       copy them at their own drain voltage; the CMFB pair is wider and
       less degenerated, with its sense resistors bypassed by 300 fF and
       its reference decoupled to both supplies.
     - output_cm row; pm_cm rows.
   * - O4
     - Bias mirrors with 39 to 77 mV of margin.
     - serious
     - Cascode-gate resistors raised to 200 kohm (PMOS) and 175 kohm (NMOS).
     - headroom row, which reads every bias-cell device.
   * - O5
     - Miller capacitors faced the wrong way (S8).
     - minor
     - Turned round.
     - LVS.
   * - O6
     - Supply current at ff_hot 2.19 mA fast and 0.77 mA slow.
     - minor
     - No change that costs nothing was found; the constant-gm bias sets it.
       The figure is stated.
     - ``idd`` at every corner, design notes section 4.
   * - O7
     - The loop bench's operating point at ff_cold came only from the
       transient fallback.
     - serious
     - The fallback was at ss_cold with the array open; an open plate is
       now held by a DAC stand-in, and a 1 Tohm node shunt gives the
       extraction's floating metal a DC level (design notes section 4).
     - ``loop`` bench logs at every corner; the psrr and pixel runs that
       still fall back are listed in ``signoff/pending``.
   * - O8
     - noise_fast had no margin at ff_hot (S3).
     - serious
     - 26 MHz fast loop.
     - noise_fast.
   * - O9
     - Held pixel samples showed 0.15 to 0.2 % of gain error against
       0.02 % at DC.
     - minor
     - The top switch's charge reaches the held reading through the bottom
       plate's parasitic, which a SAR never converts; the pixel benches read
       the sample after a conversion stand-in (design notes section 6).
     - ``pixel`` and ``pixel_slow`` benches.

4 Controller and model
======================

The mode controller, its testbench and flow, and the Verilog-A model with
its fitting bench were read by a reviewer who had no part in them, with the
requirements and the plan. The reviewer worked sequences through the RTL,
ran mutants of it against the testbench, reran the flow's timing on the
routed netlist, and ran the fitted model's cards through the driver's
benches. The table gives the findings M1 to M13.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The model bench called ``measure/sfdr.py``, which was not yet
       committed, so a clean clone got no model figure.
     - blocker
     - Committed with its tests.
     - ``.ci/run`` from a clean clone.
   * - M2
     - The fitted third-order term sat in the dominant-pole resistor,
       where its input-referred error stays at its DC value. The model's
       thd_fast did not move with it (-92.7 dBc at tt for any c3).
     - serious
     - The term acts on the model's output, in a form that stays monotonic
       at any swing, as ``doc/notes/model.rst`` writes it. The model bench
       prints the model's own thd_fast for comparison.
     - The model note's comparison table.
   * - M3
     - The long records measure the slew limiter's knee, which is not
       fitted: sfdr_slow at tt was 65.0 dB, and 121.1 dB with ten times
       the slew rate. Only the 20 % to 80 % slope of a 2 V step is fitted.
     - serious
     - Not fixed after three recorded attempts (``doc/notes/model.rst``
       section 6). The SFDR figures are stretch rows, and the note and the
       datasheet say that they rest on a knee fitted to no transistor record.
     - ``signoff/pending`` row model_knee.
   * - M4
     - The supply high-pass node sat on 6.3 pS against the solver's 1 pS
       node shunt, so part of the supply's DC reached the input.
     - minor
     - The high-pass nodes sit on 1 mS
       (``doc/failures/05-model-supply-node.rst``).
     - The model's operating point at ss_cold, and its pixel_slow offset.
   * - M5
     - settle_err_pct compared the worse edge of each run, so two
       mismatched edges could read 0 %.
     - minor
     - The error is taken per edge and the worse is printed; the signed
       figure is printed beside it (settle_diff_pct).
     - model_settle.
   * - M6
     - The mode blend was linear in the zeros, so a zero that changes side
       between the modes would pass through 0 during a change.
     - minor
     - Zeros blend as 1/f.
     - The model's equations.
   * - M7
     - ``benches/model/ratio.sp`` computed the inverse of the ratio it names,
       so the imbalance had the opposite sign.
     - minor
     - Inverted. The worst magnitude, 0.178 %, is unchanged.
     - ``make imbalance``.
   * - M8
     - The supply-coupling fit's misfit was printed but never gated.
     - minor
     - The fit fails beyond 3 dB or 20 deg.
     - ``tests/test_model_fit.py``.
   * - M9
     - The model note promised a parameter table that it did not have.
     - minor
     - Added, from a named run.
     - ``doc/notes/model.rst`` section 3.
   * - M10
     - The testbench could not tell the request synchroniser's depth: a
       one-flip-flop and a three-flip-flop synchroniser both passed.
     - minor
     - After the start-up count, SPEED one edge after every hold start
       must equal the request sampled two edges before that hold start.
     - ctrl_sim; both mutants now fail (``doc/notes/mode_control.rst``).
   * - M11
     - No instance put a hold or track start near the expiry of the
       start-up count, so a count one cycle long or short passed.
     - minor
     - Instances whose start-up counts place those edges at, before and
       after the expiry, with the count timed from the synchronised
       release.
     - ctrl_sim; both mutants now fail.
   * - M12
     - A second request during a change was produced at every second
       offset only.
     - minor
     - The first request has a fixed alignment, and the second runs over
       every offset from 0 to 78 cycles in both directions.
     - ctrl_sim.
   * - M13
     - A change count shorter than the hold phase would let the frame
       change while ``ready`` is high, and nothing stopped it.
     - minor
     - Elaboration-time errors for CHANGE_CYCLES below 12 and
       STARTUP_CYCLES below 1, in Icarus and in Yosys.
     - ``tests/test_logic_simulate.py``.
   * - M14
     - SPEED moved on the sampling edge, and from a kit buffer it shifted
       the valid sample by 4.5 mV at ff_hot.
     - serious
     - SPEED applied one cycle into the hold phase.
     - speed_edge at every corner, and ctrl_sim.

5 Drawn core
============

A review of the drawn core read the layout script and its extraction and
ran cases that the benches did not run: the full-scale step, overrange
samples, the slow-mode common-mode loop over mismatch at ff_cold, and the
extracted core with the coupling of each twin net averaged with its twin's.
The third round of the plan review (T1 to T9) followed from it. The table
gives the findings of the drawn core (D1 to D7) and the third-round cases,
those of the reference buffer (T5 to T7) included.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1, T3
     - A 1.6 V differential step settled to 1 mV in 75.4 ns at ss_cold,
       2.6 ns before the bottom plate opens; the outputs slewed at about
       18 V/us each cold.
     - serious
     - Rf of 3 kohm from a recorded study and a first stage at 1.4 times
       the current with a narrower pair and 1.54 pF Miller capacitors,
       drawn and extracted (``doc/design_notes.rst`` sections 10 and 11).
     - settle_full at every corner (65 ns).
   * - D2, T3
     - After a +-2.0 V overrange sample the next in-range sample was off
       its line by 11 to 129 mV at the slow corners, because the outputs
       were still slewing when the bottom plate opened.
     - serious
     - As D1; the slew current is half the tail current.
     - overrange at every corner (1 mV).
   * - D3, T2
     - The slow-mode common-mode margin at ff_cold was 55.85 deg on the
       extracted core and 53.06 deg at the worst of 30 seeds, because vbc
       carried 161 fF of wiring and dump and mirr coupled by 29 fF.
     - serious
     - The CMFB is drawn as one island beside the folded sinks, with dump
       and mirr apart.
     - pm_cm_slow_mismatch (10 seeds at ff_cold) and pm_cm_slow.
   * - D4, T1
     - Twin nets had different neighbours: gpp had 55.3 fF to VSS against
       12.5 fF on gpn, srcp 46.3 fF to tail against 1.2 fF. The worst VDD
       rejection sample fell from 65.4 dB on the schematic to 55.4 dB.
     - serious
     - The core is redrawn as a mirror image, with VDD and VSS reaching
       both halves the same way and no signal beside tail or ctail.
     - The twin table of ``doc/notes/core_layout.rst`` (5 %), and psrr.
   * - D5
     - The input pair's rows held 12 and 8 units in two bands, each guard
       ring had one via, and the output drains ran on 0.26 um lines. The
       extraction is capacitance only, so no bench saw the drop or the
       current density.
     - minor
     - One band of equal pair rows, rings tied along their length, and
       rails and output wires sized for a stated current density.
     - The centroid check and ``layout/current_density.py`` in CI.
   * - D6
     - The 1 Tohm shunt on every node served only the rppd bodies, and it
       would hide a floating gate.
     - minor
     - The bodies are kept with their resistors in the extraction, and the
       shunt is removed from both configurations.
     - The extracted netlist has no node without a device.
   * - D7
     - ``make test`` failed on a fresh clone, ``make -n test`` ran pytest,
       and the README named no requirement. Magic without the kit loads
       its minimum technology and exits 0.
     - minor
     - ``make test`` builds what it needs, no recipe runs under ``-n``, the
       README lists the requirements, and ``make layout`` stops when Magic
       has not loaded the kit.
     - ``.ci/run`` from a clean clone.
   * - T4
     - Rf of 2 kohm lifts the slow-mode current to 0.591 mA at tt.
     - serious
     - Rf of 3 kohm is chosen (0.536 mA on the first core at 4 kohm's
       sizes, 0.568 mA with the re-sized first stage).
     - idd_slow, and the study of ``doc/design_notes.rst`` section 10.
   * - T8
     - A ``started`` register left out of reset passes the reset test,
       because Icarus takes the else branch of an ``if`` on X.
     - minor
     - Not built yet: the flow script is to check that every flip-flop of
       the routed netlist is a reset type.
     - Listed in ``signoff/pending``.
   * - T5
     - A span equal to the driver's nominal 1.6 Vpp clips full-scale pixels
       by 14 to 27 LSB at the resistor corners, and by 54 to 67 LSB with
       VREF at 1.1 V.
     - serious
     - The span is 0.708 VREF, 0.85 V at 1.2 V, from a ratio of 17 to 24
       rppd units, with VREF trimmed to 1 %.
     - ref_span and ref_span_tt in ``signoff/refbuf.toml`` (VREF swept
       from 1.1 to 1.3 V).
   * - T6
     - An NMOS follower on VREFP needs its gate at 3.2 to 3.4 V at 3.0 V and
       -20 C, and a PMOS follower on VREFN needs it near ground.
     - serious
     - Common-source PMOS pull-up on VREFP and NMOS pull-down on VREFN
       inside fast local loops (``cells/refbuf_out.spice``), chosen by the
       study of ``doc/notes/refbuf_study.rst``.
     - ref_headroom at every corner, every output device and loop device
       at least 100 mV in saturation.
   * - T7
     - A local loop that passes an Rout x Cd rule rings with Cd and is
       52 mV off at the decision.
     - serious
     - A decay and damping condition on the pin's pole pair, the phase of
       the output impedance in the study, and the decision error simulated
       on a converting array.
     - ref_damping and the four ref_pm rows (``ref_loop``), and ref_kick.
       ref_kick is not met and is listed in ``signoff/pending``.
   * - T9
     - The model settles 6.5 % faster on a 0.1 V step.
     - minor
     - Not built yet: the model's closed-loop fit.
     - Listed in ``signoff/pending``.
