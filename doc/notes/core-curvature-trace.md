# Core: where the curvature of VREF(T) comes from

VREF is Q1's VEB at the current of the 39 mirror units that return through it, plus five SCCT stage voltages, plus the buffer's offset. Each stage gives UT ln(1 + r) and a departure from it. The law term is proportional to T, so a stage bows only through its departure. With the slope set to its best value, VREF(T) still bows by 3.6 to 4.2 mV over -40 to 125 C at full rate, which alone is 18 to 21 ppm/C of box TC. We split that bow node by node in the whole reference, and then by cause with edited copies of the extracted netlist.

In short, at full rate Q1's VEB bows by about 6.6 mV (concave) and the five stages give back about 3.1 mV (convex). The generator's surge clamp makes 56 to 64% of what is left, because it bends I_B at the hot end, and through I_B both VEB and the stages. In low power, junction leakage of the stack's up-device drains lifts VREF above 110 C, and leakage on the generator's branch B lifts I_B.

## Runs

- Run T1. `signoff sim signoff/blora.toml model --corner C --samples 0 -j 1 --out build/trace/model_C` for tt, ss_cold and ff_hot, commit d3d13ae with the blocks built from it. Its model figures equal run A's (0.15/0.29, 0.14/0.74 and 0.27/0.30 mV).
- Run T2. `tclsh build/trace/variants.tcl RUN_DIR VARIANT LEVEL MODES build/trace/split/C`, the whole reference from run T1's header and extracted netlist, one operating point every 5 C from -40 to 125 C and at 27 C, both modes, at the best level of the trim bench (1 at tt and ss_cold, 2 at ff_hot). Each corner keeps its own supply (3.3, 2.7 and 5.5 V) over the whole range. The deck prints VREF, VCORE, S0 to S4, Q1's current, the triode gate G and the clamp and gate-diode currents. Edited copies of the netlist take the clamp out, zero the area and perimeter of chosen drain and source diffusions, add an ideal current at a node, or resize the clamp. It runs at reltol 1e-5 with a 1e12 ohm shunt on every node, as the model bench's comparison deck does, because without the clamp the -40 C point otherwise fell to the off state. Bows and c come from `tclsh build/trace/bow.tcl LOG [BASE_LOG]` and the corrections from `build/trace/corrections.tcl`. These decks and scripts, `clamp_estimate.tcl` and their tcltest tests are in build/trace of the working tree on commit d3d13ae and are not committed.
- Run T3. The clamp path and the gate diode alone as kit devices at drawn sizes, swept in G with the three corners' models at -40, 27 and 125 C. One up-device finger's drain junction at 1 V and tt is in the same run.
- Run T4. The events bench's stimulus and a 10 us start-up ramp to 5.5 V in each mode on run T2's netlists, peak of G only, in decks of build/trace.

Every figure of runs T1, T2 and T4 simulates all six blocks from their extraction, with the route loads. Run T3 is schematic.

## Bow and c

The bow of a part is the range of part(T) - s T with s chosen to make it smallest. It is given negative for a curve that peaks inside the range. The coefficient c is the least-squares weight of UT ln(T/T0) (T0 = 300.15 K) in part(T) = a + b T + c UT ln(T/T0). On the 5 C grid, one unit of c bows by 0.94 mV. The c values add exactly over the parts, and the bows do not, because the parts peak at different temperatures.

## Split at the best slope (run T2)

Bow in mV with c in parentheses. The current's share is NF UT ln(I_Q1), which is part of VEB. VEB at a fixed current has c = -5.62 at tt, which matches the Q1 fit's XTI of 5.61 in run T1.

| part | tt full | tt low | ss_cold full | ss_cold low | ff_hot full | ff_hot low |
|---|---|---|---|---|---|---|
| Q1 VEB | -6.59 (-7.01) | -6.31 (-6.81) | -6.39 (-6.81) | -6.19 (-6.68) | -6.85 (-7.29) | -6.54 (-7.05) |
| of it, Q1's current | -1.36 (-1.39) | -1.02 (-1.16) | -1.17 (-1.20) | -0.93 (-1.05) | -1.61 (-1.65) | -1.23 (-1.39) |
| stage 1 | +0.43 (+0.38) | -0.57 (-0.25) | +0.42 (+0.37) | -0.57 (-0.24) | +0.39 (+0.31) | -0.68 (-0.39) |
| stage 2 | +0.42 (+0.39) | -0.34 (-0.11) | +0.41 (+0.38) | -0.34 (-0.10) | +0.40 (+0.34) | -0.41 (-0.20) |
| stage 3 | +0.80 (+0.80) | +0.98 (+0.79) | +0.78 (+0.79) | +1.01 (+0.80) | +0.71 (+0.72) | +0.45 (+0.44) |
| stage 4 | +0.86 (+0.88) | +1.83 (+1.32) | +0.84 (+0.86) | +1.89 (+1.34) | +0.85 (+0.86) | +1.77 (+1.27) |
| stage 5 | +0.65 (+0.65) | +2.27 (+1.35) | +0.64 (+0.64) | +2.36 (+1.38) | +0.64 (+0.64) | +2.23 (+1.32) |
| buffer offset | +0.06 (+0.04) | +0.23 (+0.13) | +0.07 (+0.04) | +0.24 (+0.14) | +0.09 (+0.08) | +0.26 (+0.18) |
| sum of the parts | -3.38 (-3.87) | -1.91 (-3.58) | -3.25 (-3.72) | -1.60 (-3.36) | -3.78 (-4.34) | -2.91 (-4.43) |
| VREF | -3.74 (-3.87) | -3.60 (-3.58) | -3.57 (-3.72) | -3.49 (-3.36) | -4.24 (-4.34) | -4.09 (-4.43) |
| VREF's residual from the c fit | 0.68 | 2.43 | 0.61 | 2.59 | 0.78 | 1.92 |

At full rate the bows of the parts add up to 89 to 91% of VREF's bow, and VREF is close to the UT ln T shape (0.6 to 0.8 mV residual). In low power they add up to only 46 to 71%, because stages 4 and 5 carry a knee above 110 C that the other parts do not have. The level moves little. At level 2, tt and ss_cold bow by 3.85 and 3.69 mV at full rate, and ff_hot at level 1 by 4.14 mV.

## Causes (run T2)

Each row is as drawn less the netlist without that cause, or the netlist with it less as drawn. Bow in mV with c in parentheses.

| cause | tt full | tt low | ss_cold full | ss_cold low | ff_hot full | ff_hot low |
|---|---|---|---|---|---|---|
| surge clamp, on VREF | -2.35 (-2.31) | -1.89 (-1.95) | -1.99 (-1.93) | -1.65 (-1.70) | -2.70 (-2.67) | -2.14 (-2.20) |
| surge clamp, on VEB alone | -1.32 (-1.29) | -1.31 (-1.28) | -1.13 (-1.09) | -1.16 (-1.13) | -1.50 (-1.48) | -1.43 (-1.41) |
| stack junctions (nfet_01v8 of the core) | +0.06 (+0.03) | +3.56 (+1.93) | +0.07 (+0.04) | +3.73 (+2.01) | -0.10 (-0.06) | +2.82 (+1.52) |
| mirror and switch junctions of the core | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| junctions of the other five blocks | +0.29 (+0.15) | +1.20 (+0.61) | +0.32 (+0.16) | +1.23 (+0.62) | +0.27 (+0.14) | +1.21 (+0.61) |
| p-well to deep n-well junction, estimate | +0.04 (+0.02) | +0.14 (+0.07) | +0.04 (+0.02) | +0.14 (+0.07) | +0.03 (+0.02) | +0.14 (+0.07) |

- Surge clamp. At 125 C the clamp takes 6.7%, 5.6% and 7.8% of the gate-diode current at tt, ss_cold and ff_hot (full rate, 7.1% in low power at ff_hot), and 0.3 to 0.5% at 27 C. Through the generator's loop, I_B at 125 C is 7.5 to 10.6% higher without the clamp, and VREF at 125 C is 4.5 to 6.4 mV higher. Of ff_hot's full-rate bow of 4.24 mV, the clamp makes 2.70 mV (c = -2.67), 1.50 mV of it through VEB and the rest through the stages' inversion level. At full rate and without the clamp, Q1's current follows T^0.25 to T^0.32 within 1.3%. As drawn it follows T^0.09 to T^0.20 with departures of 3.3 to 4.2%.
- Q1 and the stages. Without the clamp, VEB at its own current has c = -5.7 to -5.8 and the stages +3.9 to +4.1 at full rate, so the full-rate bow falls to 1.42, 1.61 and 1.55 mV (c = -1.57, -1.80 and -1.66) at tt, ss_cold and ff_hot.
- Q1's own leakage. Q1's base and collector are both VSS, so its base-collector junction sees no voltage, and its emitter-base law is in the VEB row.
- The p-well junction is in neither netlist. A copy of the kit's pw2dn diode without its series resistance (84 um by 92 um, S0 to VDD) adds 0.13% to Q1's current at 125 C at full rate and 0.53% in low power, or 0.05 and 0.18 mV of VREF.
- Buffer offset. It stays under 0.3 mV of bow everywhere.

## Low-power upturn

In low power VREF at 125 C sits 3.8 to 5.1 mV above what it would be without the stack's junctions, and 5.4 to 6.7 mV above it without any junction (run T2). Zeroing one net's nfet_01v8 diffusion at a time at tt gives:

| diffusion zeroed (tt, low power) | VREF at 125 C (mV) | VREF at 110 C (mV) | I_B at 125 C |
|---|---|---|---|
| every stack nfet_01v8 | -4.85 | -1.45 | 0.00% |
| G1 / G2 | -1.26 / -1.07 | -0.39 / -0.33 | 0.00% |
| G3 / G4 / G5 | -2.24 / -2.30 / -2.07 | -0.68 / -0.69 / -0.62 | 0.00% |
| S1 / S2 / S3 / S4 / VCORE | +0.33 / +0.69 / +1.05 / +1.63 / +0.54 | +0.10 / +0.21 / +0.32 / +0.49 / +0.16 | 0.00% |
| every junction of the generator, OTA and start-up | -1.16 | -0.33 | -2.22% |
| generator, S only | -0.68 | -0.19 | -1.30% |
| generator, XB / DB | -0.32 / -0.18 | -0.09 / -0.05 | -0.62% / -0.34% |
| generator, R1, G, XA, DA, GT, GX | under 0.02 each | | under 0.04% each |
| low-power switch XSW taken out | -0.04 | -0.02 | -0.08% |
| XCLS taken out (channel and diffusion) | -0.29 | -0.16 | -0.56% |

- The up-device drains at G1 to G5 leak into the p-well, which is S0. That current leaves the stage's up device and bypasses every down device below it. An up device carries 50 nA (stages 3 to 5) or 100 nA (stages 1 and 2) in low power, against 200 to 800 nA at full rate, so the same leakage moves r four to sixteen times as much. One drain half-finger of an up device (0.29 um2) leaks about 7 pA at 125 C and 1 V at tt (run T3). G5's 104 um2 of diffusion then leaks about 2.6 nA, which is 5% of stage 5's up current in low power. The down devices' drains at S1 to S4 and VCORE push the other way, because their leakage lowers the ratios of the stages below, and take back about half.
- The generator's upturn comes from leakage to VSS on branch B below its feed, first from the dummy and clamp diffusions on S (XNB's dummy ring and XCLS), then from XB and DB. That current bypasses the triode, so the loop raises I_B by 2.2% at 125 C. The off switch XSW does nothing measurable.
- The p-well junction, not simulated, would add about 0.18 mV at 125 C in low power.

At full rate the same leakage moves VREF by under 0.5 mV at 125 C.

## Corrections

Worst bow in mV over the three corners after the best single correction common to them, one mode at a time, fitted on run T2's curves with `corrections.tcl`. The knee term is a slope added above a knee temperature, with the knee searched in 10 C steps.

| curves | no correction | c UT ln(T/T0) | knee term |
|---|---|---|---|
| full rate, as drawn | 4.24 | 1.06 (c = +4.15) | 1.04 (60 C, +10.6 mV per 100 C) |
| full rate, clamp taken out | 1.61 | 0.36 (c = +1.51) | 0.39 (50 C, +3.8 mV per 100 C) |
| low power, as drawn | 4.09 | 2.74 (c = +1.70) | 2.46 (0 C, +9.8 mV per 100 C) |
| low power, clamp and every junction taken out | 3.94 | 0.32 (c = +4.04) | 1.05 (40 C, +9.6 mV per 100 C) |

Checked in transistors (run T2) with an ideal source that scales a current by (T/T0)^dm at each point. Bow at the best slope in mV, tt / ss_cold / ff_hot:

| change | full rate | low power |
|---|---|---|
| clamp taken out | -1.42 / -1.61 / -1.55 | -2.77 / -2.93 / -2.55 |
| clamp out, Q1's current times (T/T0)^1.5 | +0.36 / -0.30 / -0.39 | -3.16 / -3.31 / -2.46 |
| clamp out, the twelve VCORE units times (T/T0)^0.43 | -0.26 / -0.32 / -0.31 | -3.42 / -3.58 / -2.69 |
| clamp out, the twelve VCORE units times (T/T0)^0.6 | +0.85 / +0.66 / +0.75 | +3.87 / +4.04 / +3.07 |
| as drawn, Q1's current times (T/T0)^3.7 | +0.98 / +0.95 / -1.03 | +3.11 / +3.37 / -2.23 |
| clamp redrawn, both devices W=0.5 L=20 | -1.50 / -1.68 / -1.66 | -2.74 / -2.90 / -2.60 |

- (c) Q1's current. Scaling Q1's current alone adds 1.07 of c per unit of exponent at full rate and 1.04 in low power, with a fit residual under 0.02 mV, which is the cleanest shape. With the clamp as drawn it needs Q1's current to rise by (T/T0)^3.7 more than I_B, and the clamp's knee still leaves about 1 mV. With the clamp fixed it needs (T/T0)^1.5, so Q1's current would follow about T^1.8 instead of T^0.3, and it leaves 0.30 to 0.39 mV.
- (a) A current ratio. The twelve VCORE injection units feed every stage's down device and Q1 (12 of 20 units in stage 5 down to 12 of 39 in Q1). Scaling them moves every ratio and every stage's inversion level, and gives 3.8 of c per unit of exponent at full rate and 4.1 in low power. An exponent 0.43 above I_B's (about T^0.7 for those units) leaves 0.26 to 0.32 mV at full rate. A single stage's ratio acts at r/(1 + r), about 0.99, so one stage alone would need an exponent difference of about 1.5 before the change in its inversion level is counted.
- (b) A knee term fits the curve as drawn as well as c only because the clamp is a knee of the opposite sign. Once the clamp is fixed it fits no better than c, and on the leakage-free low-power curves it leaves 1.05 mV where c leaves 0.32 mV.

We would fix the clamp first and then add the c correction as (a), with the VCORE injection units taken from a current whose exponent is about 0.43 higher than I_B's. That needs the smallest exponent difference of the forms tried and leaves at most 0.32 mV at full rate, about 1.6 ppm/C of bow. Correction (c) with (T/T0)^1.5 on Q1's current is the fallback. Its shape depends only on the PNP's law, but the stack has no path that changes Q1's current without changing the stage currents. Both raise the full-rate PTAT slope (by 126 and 137 uV/C at ff_hot), so the trim must be recentred.

Neither corrects low power. Without leakage and clamp, low power needs c = +4.0 against +1.5 at full rate. Its stages run at a quarter of the full-rate inversion level and give back only +1.7 to +1.8 of c, against +3.9 to +4.1 at full rate. The knee of the leakage stays until the up-device drains at G3 to G5 are made smaller or their low-power currents larger. With the full-rate correction, low power keeps 2.5 to 3.6 mV of bow.

## Surge clamp

The clamp (XCG, thick W=4 L=2, over XCN, thin W=1 L=0.5) takes 7.8% of the gate-diode current at ff, 125 C, because both of its thresholds fall with temperature while the working G stays near 1.1 to 1.2 V. Run T3 gives each candidate's share at the clamp-free working point at ff, 125 C (919 nA into G, where the drawn clamp takes 8.2%). It also gives G's peak if the surge current is taken as quasi-static, equal to what the drawn clamp and the gate diode carry at today's peaks (run A: 1.50 V at tt, 1.57 V at ss_cold, 1.39 V at ff_hot, events at 5.5 V).

| clamp path (thick over thin, W and L in um) | share at ff, 125 C | peak tt / ss_cold / ff_hot (V) | current at G = 1.8 V, ff 125 C / tt 27 C |
|---|---|---|---|
| 4/2 over 1/0.5, as drawn | 8.2% | 1.500 / 1.570 / 1.390 | 3.94 / 1.31 uA |
| 1/8 over 0.5/20 | 0.60% | 1.524 / 1.573 / 1.514 | 0.15 / 0.06 uA |
| 0.5/20 over 0.5/20 | 0.31% | 1.525 / 1.573 / 1.520 | 0.07 / 0.03 uA |
| 0.5/20 over 1/0.5 | 1.23% | 1.522 / 1.573 / 1.506 | |
| 4/2 over a second thick 4/2 | 3.9% | 1.521 / 1.573 / 1.456 | |
| none | 0 | 1.526 / 1.573 / 1.527 | 0 |

Run T4 checks the bound with no clamp at all. The events stimulus at 5.5 V peaks G at 1.518 V at tt and 1.506 V at ff_hot (1.499 and 1.390 V with the drawn clamp, equal to run A), and at 1.579 V at ss_cold (1.578 V drawn). A 10 us ramp to 5.5 V in low power peaks it at 1.482 V at tt, 1.559 V at ss_cold and 1.441 V at ff_hot (1.469, 1.558 and 1.351 V drawn, equal to run A's scct_stress_low). The drawn clamp carries under 1% of the current at ss, -40 C and 1.57 V, so the gate diode itself holds today's worst peak.

Within the events stimulus and the 10 us ramp, the surges that remain after the PB coupling capacitor, the mirror kick and the gate filter no longer need the clamp. A two-diode clamp whose knee is clear of the working gate at ff, 125 C barely conducts at 1.8 V at any corner, because its knee moves by about 0.5 V between ss, -40 C and ff, 125 C, while the working gate moves by 0.1 V. The drawn clamp reaches 100 nA at 1.73 V at ss, -40 C, 1.50 V at tt, 27 C and 1.19 V at ff, 125 C. Our estimate is thick W=0.5 L=20 over thin W=0.5 L=20, the gate diode's own size. It takes 0.25 to 0.30% at 125 C (run T2) and leaves 0.06 to 0.11 mV of bow. By the no-clamp bound of run T4, every gate peak stays at or under 1.52 V at tt and ff_hot and 1.58 V at ss_cold. At 1.8 V and ff, 125 C it carries only 2.6% of the gate diode's current, so its job in practice passes to the gate diode, as it already has at ss_cold. Taking the clamp out gives nearly the same figures.

## Not run

- No cell was changed. The clamp, leakage and correction figures come from edited copies of run T1's extracted netlist or from ideal sources, so a redrawn clamp still needs DRC, LVS and the startup and events benches through signoff. The 1 ms ramp and the MODE changes in low power were not run with the clamp changed.
- Mismatch samples were not run. All trace runs are at one level per corner and the corner's own supply.
- The p-well junction is a local copy of the kit's model without its series resistance, run once, and is an estimate.
- No circuit for the corrections was designed. Their figures are ideal sources scaled from each point's own Q1 current.
