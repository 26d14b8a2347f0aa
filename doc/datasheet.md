# BLORA voltage reference

BLORA is a resistorless, buffered 1.26 V reference for the sensor-interface ADC of an automotive SKY130 chip. It adds the emitter-base voltage of one vertical PNP (pnp_05v5) to the PTAT drops of five stacked self-cascode composite transistors (SCCTs) of nfet_01v8 in weak inversion. A self-biased current generator sets every current in the IP, a capacitor-released start-up kicks it, and a two-stage Miller buffer drives VREF into the ADC's 100 pF. Seven trim levels set the temperature coefficient, and a low-power mode divides every current by four. At the same temperature and code, VREF in low power stays within 9.3 mV of its full-rate level (ff_hot, -40 C, run B).

- 1.263 V at the default level, tt, 27 C
- TC after trim 5.4 to 8.8 ppm/C at full rate over -40 to 125 C at every corner, 4.9 to 7.5 ppm/C over 30 mismatch samples
- a two-temperature production trim that picks a code within 8.7 ppm/C in every one of the 30 samples
- 26.9 uA at full rate, 7.3 uA in low power (3.3 V, tt)
- PSRR 47 dB at 1 kHz, 44 uVrms of noise from 10 Hz to 100 kHz at full rate
- no resistor, no external component except the ADC's load
- one drawn macro of 296 um by 149 um (0.0441 mm2) with its LEF and xschem symbol

## Block diagram

```
 VDD ─┬───────────────┬────────────────────────────┬──────────────────────┐
      │               │                            │                      │
 blora_ctrl     blora_startup ──kick──► blora_bias ◄──► blora_ota         │
 EN MODE TRIM         │  (cap-released)     │ PB (PMOS gate line)         │
      │               │                     ▼                             │
      └─ ENA LP TB ───┴──────────► blora_core: mirror array, trim and     │
                                  mode units, 5 SCCTs in an isolated      │
                                  p-well, Q1 ──► VCORE ──► blora_buffer ──► VREF (100 pF)
```

The generator's current I_B (100 nA at tt and 27 C) is mirrored by W = 2 um, L = 4 um PMOS units on PB. Q1 carries about 42.5 units. Each SCCT stage adds UT ln(1 + r), where r is its size ratio times its current ratio, and five stages with ln(1 + r) near 4.3 cancel the PNP's drift. The trim units feed stage 3 on top of three fixed units, and low power steers two units of stage 4 into S4 and six units and three series pairs of stage 5 into VCORE.

## Pins

| pin | direction | function |
|---|---|---|
| VDD | supply | 2.7 to 5.5 V |
| VSS | supply | ground, also Q1's collector |
| EN | in | high runs the reference, low turns every current off and pulls VREF to VSS |
| MODE | in | low for full rate, high for low power |
| TRIM0 to TRIM5 | in | thermometer code, the number of high lines (0 to 6) is the level, default 000111 (level 3) |
| VREF | out | buffered reference |

EN, MODE and TRIM are static CMOS levels of VDD. Any TRIM pattern is legal, because the six trim units are equal and only their number counts.

## Operating conditions

| parameter | min | max | unit |
|---|---|---|---|
| supply VDD | 2.7 | 5.5 | V |
| fall time of VDD from 5.5 V | 10 | | us |
| junction temperature | -40 | 125 | C |
| load on VREF | | 100 | pF |
| DC load current on VREF | | 0 | A |
| source impedance of the control pins | | 1 | kohm |

## Electrical characteristics

Minimum and maximum are taken over the three corners of the specification: tt (3.3 V, 27 C), ss_cold (ss, 2.7 V, -40 C, high resistance and capacitance) and ff_hot (ff, 5.5 V, 125 C, low resistance and capacitance). Typical is tt. Where a row fixes its own supply, temperature, mode or ramp, the worst value over those settings is given. The default level is 3 and the load is 100 pF.

The source column says what was simulated:
- extracted: the whole reference in ngspice, with all six blocks from their extracted layout and the routes between them from the macro's extraction;
- schematic: every block from its schematic;
- model: the real-number model in Icarus, fitted at that corner.

Run A is the CI run of commit 3f5db1f (`.ci/run` in a clean clone with an empty HOME, 2026-12-25, 13 min 48 s on 8 cores, 102 passed and 0 failed, while `make plots` ran on two of the cores for its first minutes) (`signoff run signoff/blora.toml`, SIGNOFF OPEN with the one row of `signoff/pending`). Run B is `make plots` of commit 9f9af2a (the design of run A), whose runs are listed in `doc/plots/RUN.md`. Run P is `make mc SAMPLES=200 SEED=7` of the same design.

| parameter | conditions | min | typ | max | unit | source, run |
|---|---|---|---|---|---|---|
| VREF | default level, after start-up | 1.250 | 1.263 | 1.275 | V | extracted, A |
| TC, full rate | best level (4 at tt and ff_hot, 3 at ss_cold), box method, -40 to 125 C | 5.41 | 6.77 | 8.83 | ppm/C | extracted, A |
| TC, low power | at the full-rate level | 24.36 | 25.26 | 25.34 | ppm/C | extracted, A |
| TC at the level picked by the production trim | full rate | 5.41 | 6.77 | 9.06 | ppm/C | extracted, A |
| TC under mismatch | 30 fixed-seed samples at tt, best level each | 4.92 | | 7.52 | ppm/C | extracted, A |
| the same at the picked level | same 30 samples | 4.92 | | 8.65 | ppm/C | extracted, A |
| samples within 15 ppm/C at the best level, within 20 at the picked level | same 30 samples | | 30 and 30 of 30 | | | extracted, A |
| the same over 200 other samples | seed 7, best level / picked level TC 4.26 to 8.76 / 4.26 to 9.39 ppm/C | | 200 and 200 of 200 | | | extracted, P |
| bow of VREF(T) after the best straight line | full rate / low power, best level | 1.04 / 2.07 | 1.04 / 2.20 | 1.26 / 2.42 | mV | extracted, A |
| VREF in low power less full rate over temperature | range from -40 to 125 C, best level | 5.21 | 6.05 | 6.23 | mV | extracted, A |
| trim step next to the best level | larger of the two neighbours | 8.58 | 8.77 | 10.89 | ppm/C | extracted, A |
| VREF step between modes | default level, the corner's temperature | 1.11 | 2.44 | 3.73 | mV | extracted, A |
| line regulation | 2.7 to 5.5 V at 27 C, full rate | 0.32 | 0.34 | 0.38 | mV/V | extracted, A |
| PSRR at 1 kHz | full rate | 47.2 | 47.9 | 47.9 | dB | extracted, A |
| PSRR at 1 kHz | low power, tt only | | 35.8 | | dB | extracted, B |
| supply current, full rate | 3.3 V, tt only | | 26.86 | | uA | extracted, A |
| supply current, low power | 3.3 V, tt only | | 7.31 | | uA | extracted, A |
| supply current, full rate, at the corner's supply | tb bench after start-up | 23.1 | 26.9 | 30.1 | uA | extracted, A |
| generator current I_B, full rate / low power | 2.7 V at the corner's temperature | 82.9 / 23.1 | 100.7 / 25.2 | 116.1 / 27.6 | nA | extracted, A |
| I_B spread, sigma/mean | 30 samples at tt, 2.7 V, full rate / low power | | 0.062 / 0.065 | | | extracted, A |
| I_B change over supply | 2.7 to 5.5 V, both modes | 1.08 | 1.08 | 2.48 | % | extracted, A |
| start-up, VCORE within 1% | from the end of a 10 us ramp to the corner's supply; a 1 ms ramp gives 0 to 23 | 41.2 | 130.5 | 230.3 | us | extracted, A |
| settling, VREF within 0.5% | from the start of a 10 us ramp to 2.7 V, full rate | 189.1 | 231.1 | 260.6 | us | extracted, A |
| recovery after EN low for 100 us | VREF within 0.5%, worse mode | 85.4 | 187.5 | 296.2 | us | extracted, A |
| recovery after a MODE change | worst direction, within 0.5% | 15.3 | 17.9 | 20.9 | us | extracted, A |
| recovery after a dip to 1.0 V for 200 us | EN high, 1 us edges, within 0.5%, worse mode | 61.2 | 91.8 | 93.6 | us | extracted, A |
| buffer phase margin | into 100 pF, worse mode | 51.2 | 55.0 | 58.7 | deg | extracted, A |
| generator loop phase margin | worse mode | 66.0 | 70.8 | 74.0 | deg | extracted, A |
| output noise, full rate | 10 Hz to 100 kHz, from .noise, tt only | | 43.5 | | uVrms | extracted, A |
| output noise, low power | 10 Hz to 100 kHz, from .noise, tt only | | 87.2 | | uVrms | extracted, A |
| largest nfet_01v8 terminal pair, start-up at 5.5 V | full rate, 10 us and 1 ms ramps | 1.16 | 1.16 | 1.36 | V | extracted, A |
| the same in low power | | 1.44 | 1.48 | 1.54 | V | extracted, A |
| generator's triode gate through MODE changes | 5.5 V | 1.28 | 1.38 | 1.50 | V | extracted, A |
| generator's triode gate through EN, MODE and dip events in both modes | 5.5 V, dips with 1 us edges | 1.50 | 1.52 | 1.56 | V | extracted, A |
| smallest up-device VDS/UT | -40 to 125 C, both modes, every level | 5.85 | 6.35 | 6.84 | | extracted, A |
| model against transistors, full rate | largest error over -40 to 125 C at the model's chosen level | 0.21 | 0.32 | 0.46 | mV | model and extracted, A |
| model against transistors, low power | same | 0.19 | 0.22 | 0.28 | mV | model and extracted, A |
| start-up after EN, VREF within 0.5% | default level, the corner's supply | 58 | 148 | 246 | us | model, A |

## Typical curves

All curves are at tt from run B, with every block simulated from its extraction.

![VREF over temperature at every level, full rate](plot_vref_trim_full.png)

![VREF over temperature at every level, low power](plot_vref_trim_low.png)

In low power VREF bends upward above 110 C at every level. The design note on where the curvature comes from traces it to junction leakage: the drains of the stack's up devices leak into the p-well, which is 5% of stage 5's up current at 125 C in low power, and leakage on the generator's branch B raises I_B by about 2%.

![PSRR against frequency](plot_psrr.png)

PSRR at 1 kHz is 47.9 dB at full rate and 35.8 dB in low power. The specification's 40 dB applies at full rate only. The rejection falls to its minimum of about -1 dB near 80 kHz in low power and 320 kHz at full rate, where supply ripple reaches VREF unattenuated, and rises again above as the 100 pF load takes over.

![Start-up after a 10 us supply ramp](plot_startup.png)

![Output noise density](plot_noise.png)

## Trim

TRIM sets how many of the six switched units of stage 3 feed its up device, on top of three units that always do. Fewer units raise the stage's current ratio and so the PTAT slope of VREF. The level is the number of high TRIM lines. Level 3 (000111) is the default. The best full-rate level is 4 at tt and ff_hot and 3 at ss_cold (run A), and 3 or 4 in each of the 30 mismatch samples.

Each step up lowers VREF and makes the curve more CTAT. The step of the box slope is 18.2, 13.6, 10.7, 8.8, 7.3 and 6.2 ppm/C from level 0 to 6 at tt (run A), so a part that lands at levels 2 to 5 is within 5.5 ppm/C of its best slope. A part's level is picked in production from VREF at 27 and 125 C at the default level (`doc/production_trim.md`). That note gives the procedure, the accuracy it needs and its yield, including run P.

The tables below are `doc/trim_table.md`, which `make plots` writes with `doc/plots/trim_table.tcl` from run B. Full-rate figures and the low-power VREF at 27 C and TC come from the trim bench (an operating point every 15 C), and the low-power VREF at -40 and 125 C from the plot bench that solves an operating point every 5 C.

### tt

| level | full rate, -40 C (V) | 27 C (V) | 125 C (V) | TC (ppm/C) | low power, -40 C (V) | 27 C (V) | 125 C (V) | TC (ppm/C) |
|---|---|---|---|---|---|---|---|---|
| 0 | 1.2753 | 1.2801 | 1.2853 | 47.2 | 1.2702 | 1.2774 | 1.2868 | 78.8 |
| 1 | 1.2696 | 1.2728 | 1.2757 | 29.1 | 1.2646 | 1.2702 | 1.2771 | 59.5 |
| 2 | 1.2653 | 1.2674 | 1.2686 | 15.9 | 1.2604 | 1.2649 | 1.2699 | 45.3 |
| 3 | 1.2619 | 1.2632 | 1.2630 | 8.0 | 1.2571 | 1.2607 | 1.2642 | 34.2 |
| 4 | 1.2592 | 1.2597 | 1.2584 | 6.8 | 1.2544 | 1.2573 | 1.2597 | 25.3 |
| 5 | 1.2569 | 1.2568 | 1.2546 | 11.2 | 1.2522 | 1.2545 | 1.2559 | 17.8 |
| 6 | 1.2549 | 1.2543 | 1.2513 | 17.5 | 1.2503 | 1.2520 | 1.2527 | 11.5 |

The best full-rate level at tt is level 4.

### ss_cold

| level | full rate, -40 C (V) | 27 C (V) | 125 C (V) | TC (ppm/C) | low power, -40 C (V) | 27 C (V) | 125 C (V) | TC (ppm/C) |
|---|---|---|---|---|---|---|---|---|
| 0 | 1.2634 | 1.2675 | 1.2712 | 37.2 | 1.2621 | 1.2685 | 1.2767 | 69.5 |
| 1 | 1.2577 | 1.2603 | 1.2616 | 18.9 | 1.2565 | 1.2614 | 1.2669 | 49.9 |
| 2 | 1.2534 | 1.2549 | 1.2545 | 9.1 | 1.2523 | 1.2560 | 1.2597 | 35.6 |
| 3 | 1.2501 | 1.2507 | 1.2489 | 8.8 | 1.2490 | 1.2519 | 1.2541 | 24.4 |
| 4 | 1.2473 | 1.2472 | 1.2443 | 14.7 | 1.2463 | 1.2484 | 1.2495 | 15.3 |
| 5 | 1.2450 | 1.2443 | 1.2405 | 22.1 | 1.2441 | 1.2456 | 1.2457 | 11.1 |
| 6 | 1.2431 | 1.2418 | 1.2372 | 28.5 | 1.2422 | 1.2431 | 1.2425 | 14.5 |

The best full-rate level at ss_cold is level 3.

### ff_hot

| level | full rate, -40 C (V) | 27 C (V) | 125 C (V) | TC (ppm/C) | low power, -40 C (V) | 27 C (V) | 125 C (V) | TC (ppm/C) |
|---|---|---|---|---|---|---|---|---|
| 0 | 1.2867 | 1.2918 | 1.2974 | 50.3 | 1.2774 | 1.2848 | 1.2940 | 78.0 |
| 1 | 1.2810 | 1.2846 | 1.2879 | 32.6 | 1.2719 | 1.2778 | 1.2843 | 59.1 |
| 2 | 1.2767 | 1.2792 | 1.2808 | 19.4 | 1.2677 | 1.2725 | 1.2772 | 45.1 |
| 3 | 1.2734 | 1.2749 | 1.2752 | 11.1 | 1.2644 | 1.2683 | 1.2716 | 34.2 |
| 4 | 1.2706 | 1.2715 | 1.2707 | 5.4 | 1.2618 | 1.2649 | 1.2671 | 25.3 |
| 5 | 1.2683 | 1.2686 | 1.2669 | 8.2 | 1.2595 | 1.2621 | 1.2633 | 18.0 |
| 6 | 1.2664 | 1.2661 | 1.2637 | 12.9 | 1.2576 | 1.2597 | 1.2601 | 11.7 |

The best full-rate level at ff_hot is level 4.

## Model

`model/blora.sv` is a real-number SystemVerilog model of the whole IP. It computes VREF from the equation of the core:

VREF = VEB(I_Q1, T) + sum over k of V_k + V_OS

- VEB = NF UT ln(I/IS0) - XTI UT ln(T/T0) + EG (1 - T/T0), at the current of every mirror unit, trim unit and series pair that returns through Q1 (35 + 6h + s units).
- I_unit(T, VDD) is the generator's unit current, a fitted quintic of ln I against temperature with a supply coefficient.
- V_k = w_k UT ln(1 + r_k) + the stage's departure from the weak-inversion law. r_k is the drawn size ratio times the unit ratio I_down/I_up, counted from TRIM (stage 3, 3 + n h units on the up device) and MODE (stages 4 and 5) exactly as the mirror is wired. h is one trim unit's current and s that of the three series pairs on F5, both in units, measured from the extracted devices at every temperature and mode and fitted as cubics. The departure is a cubic in temperature, a term in UT ln(I_unit) for the inversion level, and for stages 3 to 5 the terms that the level moves.
- V_OS is the buffer's offset against temperature and supply.

EN low gives 0 V. After EN rises, VREF stays at 0 for the fitted start-up delay and then settles with the start-up time constant, and after a MODE change it settles with the time constant of the new mode. Below 2.0 V of supply the model is off.

The model bench in `signoff/blora.toml` fits every parameter at the corner it runs, from block simulations of the drawn core's own devices: the generator's current and gate voltage, Q1 alone, the SCCT stack fed by mirror units wired as the architecture says at every level and mode, the buffer alone, and one transient of the whole reference for the time constants. It then runs the model in Icarus, chooses the level of the smallest full-rate TC, and compares the model with the whole reference in transistors at that level over -40 to 125 C.

| corner | chosen level | model TC, full rate (ppm/C) | transistors TC, full rate (ppm/C) | largest error, full rate (mV) | largest error, low power (mV) | start-up delay / time constant (us) | mode time constant, to low / to full (us) |
|---|---|---|---|---|---|---|---|
| tt | 4 | 7.4 | 6.8 | 0.32 | 0.22 | 134.0 / 2.6 | 3.0 / 9.7 |
| ss_cold | 2 | 9.1 | 9.0 | 0.21 | 0.28 | 227.6 / 3.5 | 3.0 / 9.2 |
| ff_hot | 4 | 5.8 | 5.4 | 0.46 | 0.19 | 47.3 / 1.9 | 3.1 / 10.3 |

Run M is `signoff sim signoff/blora.toml model --corner CORNER --samples 0 -j 1` at tt, ss_cold and ff_hot on commit abfc18b, and the figures of this section are from it. Run A gives the same model figures. The limit is 1.5 mV in each mode at every corner. The shares at 27 C are h = 1.011, 1.013 and 1.013 and s = 1.42, 1.44 and 1.39 at full rate (tt, ss_cold, ff_hot), and s = 1.53, 1.54 and 1.49 in low power. The planted fault of the model bench returns the off trim units into S3 instead of S2, in both the schematic and the layout of the core, so that LVS still matches. At tt it missed model_full by 1.23 mV over the limit (2.73 mV) in a run of the bench with the patch applied, since stage 3's down device then carries every trim unit at every level. At level 6 no unit is off, so the fault does nothing there.

`make model CORNER=tt` runs the same bench at one corner, prints the model and the transistors at -40, 27 and 125 C in each mode, and writes the model's VREF over the whole grid of temperature (5 C steps and 27 C), supply (2.7, 3.3, 4.4 and 5.5 V), level and mode to `build/model/grid_tt.txt`, with the box TC of every curve.

The grids of run M, written by `scripts/model_table.tcl`, give these box TCs at 3.3 V, each against VREF at 27 C. From 2.7 to 5.5 V the supply moves a TC by at most 2.3, 3.8 and 2.5 ppm/C at tt, ss_cold and ff_hot. Each grid is fitted at its corner's own supply (3.3, 2.7 and 5.5 V), and the other supplies rest on the model's supply coefficients of the generator's current and the buffer's offset. None of the 168 curves is over its limit.

| level | tt, full | tt, low | ss_cold, full | ss_cold, low | ff_hot, full | ff_hot, low |
|---|---|---|---|---|---|---|
| 0 | 47.9 | 77.4 | 38.3 | 68.9 | 50.1 | 78.5 |
| 1 | 29.2 | 58.9 | 19.8 | 50.2 | 31.5 | 60.3 |
| 2 | 15.7 | 45.0 | 9.5 | 36.2 | 18.0 | 46.6 |
| 3 | 7.7 | 34.1 | 9.1 | 25.2 | 9.7 | 35.7 |
| 4 | 7.4 | 25.1 | 15.2 | 16.1 | 6.4 | 26.8 |
| 5 | 12.7 | 17.6 | 23.0 | 11.9 | 10.1 | 19.4 |
| 6 | 19.3 | 11.8 | 29.6 | 14.3 | 16.6 | 13.0 |

In low power the best level is two or three above the full-rate one, because low power carries about 5 to 6 mV more PTAT over the range. One code serves both modes, so low power at the full-rate code sits near 25 ppm/C.

## Area

Every block is drawn by its own Magic script in `layout/` and the macro is assembled from them by `layout/blora.tcl`. The macro measures 295.85 um by 149.03 um, 44,089 um2 (0.0441 mm2) by signoff's figure for `signoff/blora_top.toml` in run A. The block sizes below are the bounding boxes of their GDS.

| block | size (um) | area (um2) | set by |
|---|---|---|---|
| blora_core | 135.3 x 109.3 | 14,793 | SCCT stack, mirror array and 10 pF MIM over them |
| blora_bias | 85.0 x 85.1 | 7,238 | 22.6 pF of stacked MIM over the devices |
| blora_buffer | 64.3 x 65.0 | 4,180 | 11 pF stacked Miller MIM over the devices |
| blora_ota | 55.9 x 37.2 | 2,079 | common-centroid pair and load rows |
| blora_ctrl | 55.2 x 14.0 | 773 | one row of gates |
| blora_startup | 29.4 x 22.6 | 664 | timer MIM and the kick devices |
| blocks together | | 29,727 | |

The rest of the macro is the routing channel between the two rows of blocks (about 17 um high), the gaps between blocks and the supply ring. The plan's aim of 0.040 mm2 is missed by 10%, and the 0.045 mm2 budget is met.

![macro layout](blora_layout.png)

The macro as assembled by `layout/blora.tcl`, plotted by `make layout-png` from the GDS that `make macro` writes. The core is on the left with Q1 at its lower left corner. The generator (centre top) and the buffer (right top) carry their stacked MIM plates, and the control block, the start-up and the OTA sit in the bottom row. The channel between the rows holds the metal-3 tracks, and the VDD and VSS rings run on metal 4.

## Integration

BLORA is placed as the hard macro blora. `make macro` writes its GDS and a LEF abstract (`build/gds/blora.gds`, `build/gds/blora.lef`), and `cells/blora.sym` is its xschem symbol, with the pins in the order of `cells/blora.spice`. Magic writes the LEF from the drawn macro with its inside hidden as obstructions, and it passes signoff's LEF checks in `signoff/blora_top.toml`.

| pin | layer | edge | position (um) | width (um) |
|---|---|---|---|---|
| EN | metal 2 | bottom | x = 149.62 | 0.32 |
| MODE | metal 2 | bottom | x = 162.07 | 0.32 |
| TRIM0 to TRIM5 | metal 2 | bottom | x = 167.35 to 193.75, 5.28 apart | 0.32 |
| VREF | metal 3 | right | y = 44.20 | 0.32 |
| VDD | metal 4 | top | outer ring, the whole top side | 1.2 |
| VSS | metal 4 | bottom | inner ring, the whole bottom side | 1.2 |

Positions are pin centres from the macro's lower left corner, as in its LEF.

- Supplies. VDD is the outer ring and VSS the inner ring, both 1.2 um wide on metal 4 and 0.6 um apart. The chip's grid should reach both rings from metal 5 through via 4 wherever the rings are free of the metal-5 obstruction, which covers the generator and the buffer. The supply current is at most 30 uA, so the ring's width is set by the drawing rules rather than by current.
- Keep-out. Nothing may be routed over the macro on metal 1 to metal 4, and nothing on metal 5 over the generator and the buffer, whose MIM plates use metal 5 (the LEF's obstruction). VREF must leave on metal 3 from the right edge and should not run beside a switching line, because its 100 pF load is the only filter after the buffer.
- Inputs. EN, MODE and TRIM are static levels of VDD. A pin that is not driven must be tied at the top level, because the macro holds no pull resistor.
- VREF. The ADC's 100 pF must be placed at the macro's VREF pin, with its ground return on VSS.
- Substrate. Q1's collector is the substrate, so the macro's VSS and the substrate taps around it must be the same net.

## Not met, not drawn or not verified

Every row of the specification is met in run A. `signoff/pending` holds one project row, and these limits of the release are known:

- The project's row of 25 ppm/C for the low-power TC at the best full-rate code is missed at tt (25.26 ppm/C) and ff_hot (25.34 ppm/C). Three attempts are recorded in the design note on curvature correction. The specification's 120 ppm/C is met with a wide margin.
- The plan's budgets for the curvature work are missed: the bow at the best slope is 1.04 to 1.26 mV against 1 mV, and VREF in low power less VREF at full rate spans 5.2 to 6.2 mV over temperature against 3 mV.
- The project's stretch row noise_low is missed. Output noise in low power is 87.2 uVrms at tt from 10 Hz to 100 kHz, against the 60 uVrms goal that the full-rate row meets (design note on low-power noise). The row gates nothing.
- A fall of VDD from 5.5 V in 1 us in low power fails the 1.8 V rating of the SCCT stack, because the p-well to deep n-well capacitance drags S0 below VSS while the 10 pF on VCORE holds VCORE up.
- en_recovery keeps a small margin at ss_cold (296.2 us against 300, set by the EN event in low power).
- The macro's area of 0.0441 mm2 meets the 0.045 mm2 budget but not the 0.040 mm2 aim.
- The p-well to deep n-well junction of the core is extracted as capacitance only, so its leakage into S0 at 125 C (a few nA against Q1's 4.3 uA) is not simulated. In low power, leakage of the stack's up-device drains and of the generator's branch B lifts VREF above 110 C (design note on where the curvature comes from).
- The schematic of blora_core writes each stack device as one instance with nf, and ngspice bins it by its total width. A run on the core's schematic differs from its extraction by several millivolts of VCORE at ss_cold and ff_hot. No row runs it.
- The generator's loop bench reads only the first 0 dB crossing and prints no gain margin. A separate read of the crossing runs found one crossing and 10.3 to 15.9 dB of gain margin in every case, before the curvature correction.
- Low-power PSRR at 1 kHz is 35.8 dB at tt (run B). The specification sets 40 dB at full rate only.
- The crossings of the specification's ranges (`doc/crossings.md`) were run before the curvature correction and not again.
- The trim bench runs low power only at the best full-rate level and at level 0. At ss_cold the production trim picks level 2, one below the best. The model bench's comparison in transistors gives 35.7 ppm/C in low power there (run M), inside the specification's 120 ppm/C. Mismatch samples skip low power.
- The model is off below 2.0 V of supply and takes its supply dependence from the generator's current and the buffer's offset alone. Its grid at other supplies than the fitted one is not compared with transistors.
