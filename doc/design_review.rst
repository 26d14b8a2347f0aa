Design review
=============

The plan was reviewed against the requirements before any circuit was drawn. Each reviewer worked
concrete cases through it by hand and reported only faults that could be shown with a failing case.
The table keeps each finding, the change made to the plan and what covers it now.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At tt and 3.3 V a PMOS-input OTA cannot lift PB above its inputs plus one VSG (about 1.8 V)
       while PB must sit near 2.4 V (4.3 to 4.6 V at 5.5 V). The OTA rails and every mirror runs
       far above its current.
     - blocker
     - NMOS-input OTA with a PMOS mirror load. DA and DB are lifted to 1.6 to 2.0 V by a
       diode-connected NMOS in each branch.
     - Project row bias_line (generator current over 2.7 to 5.5 V at each corner), rows linereg,
       iq_full, iq_low and bias_pm.
   * - 2
     - With the start-up capacitor open in DC, the zero-current state and a railed-OTA state are
       valid solutions of every DC, AC and noise bench, and a sweep keeps whichever it lands on.
     - major
     - The start-up capacitor is charged by a mirror of the running current against a weak sink,
       so the kick is on in DC whenever no current flows. DC, AC and noise benches start from
       .nodeset values of the running state and void any point whose supply current is below half
       of typical or whose VCORE is below 1 V.
     - The running-state check in trim, linereg, psrr, noise and biasline.
   * - 3
     - Seven equal trim units on one stage with the default at the fourth level reach only
       27 ppm/C of PTAT removal, so a corner or sample needing more has no code.
     - major
     - Equal units are kept. The default moves to the third level (TRIM = 000011), giving about
       +65 and -45 ppm/C of range. Half a step (12 ppm/C) is budgeted.
     - Rows tc_full, tc_full_mismatch and make trimscan.
   * - 4
     - The start-up row, timed from the pin first reaching 2.7 V, cannot be measured at ss_cold
       because the pin settles just under 2.7 V behind its source impedance.
     - major
     - The row is timed from the programmed end of the ramp until VCORE stays within 1% of its
       final value, at most 300 us.
     - Rows startup (10 us and 1 ms ramps) and settle.
   * - 5
     - At ff, 125 C and low power a 200-square up device at 25 nA has VGS = VDS = 0.11 V and
       leaves saturation.
     - major
     - The core unit is 400 nA (four times I_B) and every up device keeps VGS of at least 5 UT.
     - Project row updev_headroom, from the trim bench at every corner, both modes and every code.
   * - 6
     - At 125 C in low power the SCCT drain junction leakage is a fixed share of the up current and
       pushes tc_low toward its limit.
     - major
     - The 400 nA core unit cuts the share by four. Every device carries AD, AS, PD and PS and the
       isolated p-well junctions are in the netlist.
     - Row tc_low at ff_hot.
   * - 7
     - At ff_hot and 1 kHz the PMOS second stage passes VDD to VREF as f/GBW, about 41 dB with the
       first currents.
     - major
     - Buffer tail of 1 uA and second stage of 16 uA with a Miller capacitor near 8 pF.
     - Rows psrr and buffer_pm.
   * - 8
     - A supply dip to 1.0 V for 200 us with EN high collapses the loop while a capacitor released
       only by EN stays charged, so the reference stays dead.
     - major
     - The current-sensed release re-arms the kick on any collapse. EN low also discharges it.
     - Project rows dip_recovery, en_recovery and mode_recovery.
   * - 9
     - The mismatch row named no corners.
     - not a fault
     - The row runs at tt only.
     - Row tc_full_mismatch.
   * - 10
     - Noise at the first currents was about 56 uVrms against the 60 uVrms stretch goal.
     - minor
     - The 400 nA core unit brings the estimate near 36 uVrms.
     - Row noise (stretch).
   * - 11
     - A reference that never starts still passes a settling row measured against its own final
       value. At ff, 1 ms ramp, leakage could charge the start-up capacitor during the ramp and
       leave VCORE at a few tenths of a volt, within 1% of itself. A slow tail is hidden the same
       way when the run ends early.
     - major
     - The settle, startup and recovery benches measure against the DC operating point of the
       running state at the same corner, supply, temperature and mode, and void a run that does
       not end inside the band. tb voids a run whose VREF ends more than 0.5% from that point.
     - Rows settle, startup, en_recovery, mode_recovery and dip_recovery, and the settling
       measurement's own tests (a stuck signal must give no figure).
   * - 12
     - At the default code VREF in low power sat 13.0, 10.3 and 9.0 mV below full rate at
       ss_cold, tt and ff_hot, where the low-power steering is meant to restore the level as
       well as the slope. The step is largely non-PTAT, so more steering alone meets a 5 mV bar
       at all three corner temperatures only in a window of 0.25 mV.
     - major
     - SCCT devices twice as wide and a short stage-5 up device. Stage 5 is fed by eight units
       with six steered, taken from the VCORE injection. Attempts are in the design note on
       the mode step.
     - Project row mode_level_step (events bench, at most 5 mV at every corner) and row tc_low.
   * - 13
     - The loop and bias-line benches copied the top level's wiring by hand, so a change to
       cells/blora.spice could leave the stability figures on a stale circuit.
     - minor
     - benches/include/open_top.inc is written by scripts/open_top.tcl from the top level, and
       signoff compares the committed copy with one built in CI.
     - The rebuilt entry of the models configuration.
   * - 14
     - With the first cut's generator, I_B spread with sigma/mean of 23% at full rate and 27% in
       low power over 30 mismatch samples at tt, and three of the 30 trim samples left the
       running state, so tc_full_mismatch was met at exactly 0.90. The degeneration voltage
       (about 43 mV) was small against the offsets of the feeds, lifters, pair and OTA.
     - major
     - Pair and lifters near weak inversion with twelve times the W/L on the degenerated side,
       unequal branch feeds (16 and 24 units), a degeneration voltage of about 133 mV, a
       larger OTA, and a gate-diode feed switched up in low power. Attempts are in the design
       note on the generator's spread.
     - Project rows bias_mismatch_full and bias_mismatch_low (biasline bench, 30 samples,
       sigma/mean at most 0.10) and row tc_full_mismatch.
   * - 15
     - .noise at tt gave 130 uVrms from 10 Hz to 100 kHz, 71% of the power from the generator
       and 18% from its OTA, because I_B's relative noise reaches VREF through Q1's VEB.
     - minor
     - The same rework as finding 14, since a larger degeneration voltage lowers the gain from
       every noise voltage to I_B.
     - Row noise (stretch), 47.7 uVrms at tt after the rework.
   * - 16
     - The reworked generator adds 24 gate-diode feeds in low power. A start-up in low power at
       5.5 V drives all 32 into the triode gate G during the kick, and G reached 1.81 V above
       VSS at ss and -40 C (startup bench with lp = 1), over the 1.8 V limit of nfet_01v8.
     - major
     - Fixed at the third attempt by 9.6 pF from G to XA, branch A's diode node, which follows
       its running voltage from the first current of the kick. G then peaks at 1.59 V at ss,
       -40 C in the CI run of b1abd6d. Holding the extra feeds off until RUN left 8 of 30
       mismatch samples in a dead low-power state, and a longer low-power gate diode moved the
       mode step to 7.1 mV.
     - Project row scct_stress_low (startup bench at 5.5 V in low power, both ramps).
   * - 17
     - A change from full rate to low power at 5.5 V puts 32 feeds of the full-rate I_B into G
       for a few microseconds. Worked by hand with single-device operating points, G peaks at
       1.66 to 1.71 V, and would reach 1.8 V at ss if I_B at full rate rose to 120 nA.
     - minor
     - None needed. The events bench at 5.5 V gives a peak of G of 1.56 V at ss and 1.62 V at
       ff. The 12.8 pF on PB slows the step and must not be reduced for phase margin.
     - Project row mode_stress (events bench at 5.5 V, peak of G through both MODE changes).
   * - 18
     - The surge clamp on G takes about 6.5% of the gate-diode current at 125 C and none below
       27 C, so I_B falls at the hot end only and VEB bends by about 2.3 mV, worth up to 7 to
       11 ppm/C of TC in both modes.
     - minor
     - None. The TC rows keep their margin with it (full rate at most 24.9 ppm/C, low power at
       most 37.5 ppm/C at the corners).
     - Rows tc_full, tc_low and tc_full_mismatch.
   * - 19
     - Low-power supply current is 7.67 uA at tt against 8 uA, a 4% margin, because the
       generator draws 2.1 uA in low power and its current ratio is 3.74 rather than 4.
     - minor
     - XR2 lengthened to W = 0.75 um, L = 13.82 um and drawn so. The mode ratio of I_B is 4.00
       at tt, 3.58 at ss_cold and 4.20 at ff_hot (biasline bench, extracted). An XR1-wide XR2
       held the ratio at 3.96 to 4.00 but left a 5.8 mV mode step at ss_cold (design note on the
       mode ratio).
     - Row iq_low (7.18 uA at tt). Row mode_level_step (3.56, 2.16 and 4.27 mV at tt, ss_cold
       and ff_hot), rows bias_mismatch_low and tc_low.
   * - 20
     - The gate filter of finding 16 is a new path in the generator, so it was reviewed on its
       own. After EN returns at ss, -40 C and 5.5 V in low power, G reaches 1.58 V (1.74 V
       without the filter), and 1.43 V after a dip to 1.0 V, in a single review run on the
       schematic core. Neither event is measured in low power, and the events bench reads G only
       through the MODE changes.
     - minor
     - None to the circuit. The events bench now runs EN and the dip in both modes and reads the
       peak of G over the whole run.
     - Project row event_stress at 5.5 V: 1.499, 1.566 and 1.391 V at tt, ss_cold and ff_hot.
       The peak at ss_cold is the EN return in low power. The recovery rows take the worst of
       both modes.
   * - 21
     - ss_cold runs the MIM at its high corner (2.23 fF/um2), which favours the gate filter. At
       its low corner (1.78 fF/um2) the filter is about 20% smaller, and G in the low-power
       start-up at 5.5 V is estimated at 1.63 to 1.66 V.
     - minor
     - None. The crossing ss_cold_hv_rc_low (ss, -40 C, 5.5 V, res and cap low) is added.
     - bias_start at ss_cold_hv_rc_low in make crossings: G peaks at 1.576 V in low power
       (1.553 V at ss_cold_hv).
   * - 22
     - Above the filter's pole (the gate diode's gm over 9.6 pF, about 50 kHz) G is held to XA,
       which removes the gate path's cancellation of the degeneration and raises the loop gain by
       up to 5.5 dB near crossover. The generator's phase margin fell from 63 to 79 degrees to 60
       to 73 degrees. A gain shelf could cross 0 dB more than once, and the loop bench reads only
       the first crossing and gives no gain margin.
     - minor
     - None.
     - Row bias_pm at the three corners (63.6 to 75.3 degrees). bias_loop at the five crossings
       gives 64.0 to 78.9 degrees. A separate read of the same runs' loop gain found one 0 dB
       crossing in every case and gain margins of 10.3 to 15.9 dB. The bench itself still reads
       only the first crossing and prints no gain margin.
   * - 23
     - Above the same pole the gate feeds' current reaches DA through the filter, so fast surges
       in low power see about a third less restoring signal, and the 32 feeds' noise reaches the
       OTA's input at the top of the noise band.
     - minor
     - None.
     - Recovery rows in both modes (events bench). The noise bench prints the low-power noise,
       90.3 uVrms at tt, and the stretch row noise_low (60 uVrms) is missed, from a hump near
       50 kHz at the buffer's low-power crossover (design note on low-power noise).
   * - 24
     - With EN low, XOFFG pulls G down and the filter pulls XA to -0.27 V (low power) or
       -0.19 V (full rate) at ss and -40 C, where nothing discharges it within the 100 us. The
       XNA drain junctions are then forward biased and the filter keeps about 0.22 V, which adds
       to G's jump on re-enable.
     - minor
     - None.
     - Not covered. Finding 20 includes its effect on G.
   * - 25
     - The filter's terminal order matters once the generator is drawn. The top plate must be G,
       with the bottom plate (metal 3) on the low-impedance XA, and no route may run over the top
       plates.
     - minor
     - Netlist order is top plate on G. To keep when blora_bias is drawn.
     - LVS of the generator, when it is drawn.
   * - 26
     - The filter takes 4,800 um2 of MIM, and the generator now holds 22.4 pF of MIM, about
       11,000 um2.
     - minor
     - None. The plates can lie over the generator's devices.
     - Area estimate in the datasheet.

Review of the macro floorplan and the curvature plan
----------------------------------------------------

The plan's sections on the drawn macro and on curvature correction with a production trim were
reviewed in the same way, against the requirements, the locked rows and the first release's
netlists and trim tables. Findings 30, 31 and 33 concern the curvature work, which was built
later with the changes reviewed below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 27
     - The macro's LVS cannot pass while the top level holds ideal wire-load capacitors and no
       block subcircuits, because the LVS refuses the capacitors and a flat match needs every
       block.
     - major
     - cells/blora.spice holds instances only. The route capacitances sit in
       benches/include/blora_wired.inc, which scripts/route_loads.tcl writes from the extraction of
       the macro's routes. The macro's schematic is generated from cells/ by make views.
     - LVS of blora_top, and the rebuilt entry of blora_wired.inc in signoff/blora.toml.
   * - 28
     - An area aim of 0.035 mm2 does not add up. The three large blocks in one row take about
       325 um by 110 um before the ring, and the generator's devices nearly fill its MIM's area.
     - minor
     - Aim 0.040 mm2, budget 0.045 mm2. Stacked MIM (cap_mim_m3_2 over cap_mim_m3_1) in the
       generator and the buffer.
     - The macro's area from signoff (blora_top).
   * - 29
     - A block drawn one finger a device and written with nf in its schematic runs in a different
       model bin, so its schematic and extraction part by about 8 mV of VCORE at ss_cold and
       ff_hot.
     - minor
     - Every row of signoff/blora.toml simulates the six extracted blocks. The generator, OTA,
       start-up, buffer and control block write their devices as drawn. The core's schematic
       keeps nf, so a run on its schematic alone carries the error.
     - Rows of signoff/blora.toml on the extraction, LVS of each block.
   * - 30
     - Re-spaced trim units would break the rule of seven equal units, and patterns with the same
       count of ones would give different levels. With equal units on the up device the steps are
       46, 26, 18, 13, 10 and 9 ppm/C.
     - major
     - Units stay equal. Finer steps come from landing parts at levels 4 to 6 or from feeding the
       units into the stage's middle node. Half a step at most 6.5 ppm/C.
     - Row trim_step (the larger step next to the best level, at most 13 ppm/C at every corner).
       Stage 3 has three fixed units and six equal trim units, and the corners and the 30
       samples land at levels 2 to 4.
   * - 31
     - At the best code VREF in low power minus VREF at full rate rises by 6.5 to 7.1 mV from -40
       to 125 C, and the surge clamp bends VEB by 2.3 mV at ff and 125 C, more than a 1 mV bow
       budget.
     - major
     - Budgets for the mode tilt (3 mV) and the clamp's bend (knee clear of the working gate at
       ff and 125 C). Low-power target 25 ppm/C.
     - Row tc_low_fine, open at 25.34 ppm/C (finding 34), and rows scct_stress, scct_stress_low,
       mode_stress and event_stress. The clamp's knee was raised by a third diode. The trim bench
       prints the bow and the mode tilt, which miss their budgets (1.04 to 1.26 mV and 5.2 to
       6.2 mV).
   * - 32
     - Low-power supply current left 30 nA of room for a correction stage that needs at least
       54 nA, and a correction current that does not follow MODE moves its stage's ratio by four.
     - major
     - The generator's mode ratio goes back to 4 first (finding 19). The correction gets 0.7 uA
       at full rate and 0.3 uA in low power, divided by four by MODE.
     - Rows iq_full, iq_low and mode_level_step.
   * - 33
     - A one-temperature trim cannot pick the level, because the mismatch samples that want levels
       1 and 2 are interleaved in VREF at 27 C and a threshold from the corners falls below all of
       them.
     - major
     - Two insertions (27 and 125 C) at the default code, with the measured slope mapped to a
       level through the per-level steps.
     - Rows tc_picked and tc_picked_mismatch on the trim bench's post script, and the 200-sample
       run of make mc recorded in the datasheet.

Review of the curvature correction
----------------------------------

The change to the plan (surge clamp with a third diode, stage 5 up device at L=1, stage 3 with
three fixed units, half-width trim units and six narrow units on F5) was reviewed against the
requirements by working cases through the candidate netlists on schematics. The design was then
changed as the fixes say, and the trim and events benches were run again on the extraction.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 34
     - The narrow PMOS mirror devices (W=1 L=4 trim units, W=0.42 L=8 units on F5) fall in
       model bins that draw about 40% of their current from the substrate at ff with 4 V across
       them, against 0.9% for the W=2 L=4 unit. At ff and 27 C line regulation reached 1.18 mV/V
       at full rate and 2.38 mV/V in low power, and the mode step moved by 3.3 mV with supply.
     - major
     - Every PB mirror device is W=2 L=4 again. The trim units are full units, and the lift on
       F5 comes from three pairs of units in series. The mode tilt then grew to 5.2 to 6.2 mV,
       and the low-power TC row stays open at 25.34 ppm/C after three recorded attempts.
     - Row linereg at every corner (0.32 to 0.38 mV/V); low power measured by the same deck at
       0.13 to 0.15 mV/V (design note on curvature correction); rows mode_level_step and
       tc_low_fine; signoff/pending.
   * - 35
     - The mode step depended on the code (5.16 mV at level 0 at ss, -40 C), because a half-width
       unit's current relative to a full unit changes with mode.
     - major
     - Full W=2 L=4 trim units (finding 34).
     - Row mode_level_step at the default code; the model's comparison at its chosen level.
   * - 36
     - The plan's mode-step figures named W=0.42 L=9 units while the netlist had L=8, and the
       figures mixed schematic and extracted views.
     - minor
     - The narrow units were removed. Figures in the design note name their runs and views.
     - Rows on the extraction in signoff/blora.toml.
   * - 37
     - The plan's unit weights were wrong: a half-width unit carried 0.84 to 0.95 of a unit and a
       narrow unit 0.21 to 0.42, and the supply budget followed the wrong weights.
     - minor
     - The model measures the share of the trim units and of the series units on F5 from the
       extracted devices at each corner and mode. Supply current is 26.86 and 7.31 uA at tt.
     - Rows model_full, model_low, iq_full and iq_low.
   * - 38
     - The production trim's constants come from the three corner runs that its corner row then
       judges, so that row is no hold-out test. The procedure did not say what the tester must
       deliver.
     - minor
     - The 30 mismatch samples and the 200-sample run, which never feed the table, are the
       hold-out tests. The procedure's note gives the accuracy the insertion needs.
     - Rows tc_picked_mismatch; the 200-sample run in the datasheet.
   * - 39
     - Junction areas and comments of the candidate netlist still described the old finger
       counts and half units.
     - minor
     - Areas recomputed from the finger counts, comments rewritten.
     - LVS of blora_core.
