# BLORA voltage reference

BLORA is a resistorless, buffered 1.23 V reference for the sensor-interface ADC of an automotive SKY130 chip. It adds the emitter-base voltage of one vertical PNP (pnp_05v5) to the PTAT drops of five stacked self-cascode composite transistors (SCCTs) of nfet_01v8 in weak inversion. A self-biased current generator sets every current in the IP, a capacitor-released start-up kicks it, and a two-stage Miller buffer drives VREF into the ADC's 100 pF. Seven trim levels set the temperature coefficient, and a low-power mode divides every current by four while keeping VREF within a millivolt.

- 1.230 V at the default level, tt, 27 C
- TC after trim 18 to 26 ppm/C at full rate over -40 to 125 C at every corner, 22 to 26 ppm/C over 30 mismatch samples
- 26.4 uA at full rate, 7.2 uA in low power (3.3 V, tt)
- PSRR 47 dB at 1 kHz, 45 uVrms of noise from 10 Hz to 100 kHz at full rate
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

The generator's current I_B (100 nA at tt and 27 C) is mirrored by W = 2 um, L = 4 um PMOS units on PB. Q1 carries 39 units. Each SCCT stage adds UT ln(1 + r), where r is its size ratio times its current ratio, and five stages with ln(1 + r) near 4.3 cancel the PNP's drift. The trim units feed stage 3, and low power steers two units of stage 4 and six of stage 5 into their middle nodes.

## Pins

| pin | direction | function |
|---|---|---|
| VDD | supply | 2.7 to 5.5 V |
| VSS | supply | ground, also Q1's collector |
| EN | in | high runs the reference, low turns every current off and pulls VREF to VSS |
| MODE | in | low for full rate, high for low power |
| TRIM0 to TRIM5 | in | thermometer code, the number of high lines (0 to 6) is the level, default 000011 (level 2) |
| VREF | out | buffered reference |

EN, MODE and TRIM are static CMOS levels of VDD. Any TRIM pattern is legal, because the six trim units are equal and only their number counts.

## Operating conditions

| parameter | min | max | unit |
|---|---|---|---|
| supply VDD | 2.7 | 5.5 | V |
| junction temperature | -40 | 125 | C |
| load on VREF | | 100 | pF |
| DC load current on VREF | | 0 | A |
| source impedance of the control pins | | 1 | kohm |

## Electrical characteristics

Minimum and maximum are taken over the three corners of the specification: tt (3.3 V, 27 C), ss_cold (ss, 2.7 V, -40 C, high resistance and capacitance) and ff_hot (ff, 5.5 V, 125 C, low resistance and capacitance). Typical is tt. Where a row fixes its own supply, temperature, mode or ramp, the worst value over those settings is given. The default level is 2 and the load is 100 pF.

The source column says what was simulated:
- extracted: the whole reference in ngspice, with all six blocks from their extracted layout and the routes between them from the macro's extraction;
- schematic: every block from its schematic;
- model: the real-number model in Icarus, fitted at that corner.

Run A is the CI run of commit 914c8ff (`.ci/run` in a clean clone with an empty HOME, `signoff run signoff/blora.toml`, 2026-12-25, SIGNOFF PASS), whose figures equal those of the CI run of commit 9bddd61. Run B is `make plots` of commit 9bddd61, with its plot bench of VREF over temperature run again with node shunts at commit 743f4e2. Its runs are listed in `doc/plots/RUN.md`.

| parameter | conditions | min | typ | max | unit | source, run |
|---|---|---|---|---|---|---|
| VREF | default level, after start-up | 1.215 | 1.230 | 1.239 | V | extracted, A |
| TC, full rate | best level (1 at tt and ss_cold, 2 at ff_hot), box method, -40 to 125 C | 18.0 | 25.7 | 25.7 | ppm/C | extracted, A |
| TC, low power | at the full-rate level | 23.5 | 41.1 | 41.1 | ppm/C | extracted, A |
| TC under mismatch | 30 fixed-seed samples at tt, best level each | 22.2 | | 26.0 | ppm/C | extracted, A |
| samples within 80 ppm/C | same 30 samples | | 30 of 30 | | | extracted, A |
| VREF step between modes | default level, the corner's temperature | 2.16 | 3.56 | 4.27 | mV | extracted, A |
| line regulation | 2.7 to 5.5 V at 27 C, full rate | 0.39 | 0.42 | 0.47 | mV/V | extracted, A |
| PSRR at 1 kHz | full rate | 47.1 | 47.9 | 47.9 | dB | extracted, A |
| PSRR at 1 kHz | low power, tt only | | 35.7 | | dB | extracted, B |
| supply current, full rate | 3.3 V, tt only | | 26.4 | | uA | extracted, A |
| supply current, low power | 3.3 V, tt only | | 7.18 | | uA | extracted, A |
| supply current, full rate, at the corner's supply | tb bench after start-up | 22.8 | 26.4 | 27.0 | uA | extracted, A |
| generator current I_B, full rate / low power | 2.7 V at the corner's temperature | 82.9 / 23.1 | 100.2 / 25.1 | 105.9 / 25.2 | nA | extracted, A |
| I_B spread, sigma/mean | 30 samples at tt, 2.7 V, full rate / low power | | 0.046 / 0.056 | | | extracted, A |
| I_B change over supply | 2.7 to 5.5 V, both modes | 1.06 | 1.06 | 2.31 | % | extracted, A |
| start-up, VCORE within 1% | from the end of a 10 us ramp to the corner's supply; a 1 ms ramp gives 0 to 21 | 39.1 | 129.4 | 228.5 | us | extracted, A |
| settling, VREF within 0.5% | from the start of a 10 us ramp to 2.7 V, full rate | 186.9 | 230.0 | 259.3 | us | extracted, A |
| recovery after EN low for 100 us | VREF within 0.5%, worse mode | 89.3 | 186.1 | 295.5 | us | extracted, A |
| recovery after a MODE change | worst direction, within 0.5% | 12.2 | 17.4 | 19.5 | us | extracted, A |
| recovery after a dip to 1.0 V for 200 us | EN high, within 0.5%, worse mode | 65.2 | 92.0 | 95.6 | us | extracted, A |
| VREF with EN low | | | 0.10 | 0.42 | uV | extracted, A |
| buffer phase margin | into 100 pF, worse mode | 51.5 | 55.1 | 58.9 | deg | extracted, A |
| generator loop phase margin | worse mode | 63.6 | 70.4 | 73.8 | deg | extracted, A |
| output noise, full rate | 10 Hz to 100 kHz, from .noise, tt only | | 44.5 | | uVrms | extracted, A |
| output noise, low power | 10 Hz to 100 kHz, from .noise, tt only | | 90.3 | | uVrms | extracted, A |
| largest nfet_01v8 terminal pair, start-up at 5.5 V | full rate, 10 us and 1 ms ramps | 1.12 | 1.25 | 1.45 | V | extracted, A |
| the same in low power | | 1.36 | 1.47 | 1.55 | V | extracted, A |
| generator's triode gate through MODE changes | 5.5 V | 1.28 | 1.37 | 1.39 | V | extracted, A |
| the same through EN, MODE and dip events in both modes | 5.5 V | 1.39 | 1.50 | 1.57 | V | extracted, A |
| smallest up-device VDS/UT | -40 to 125 C, both modes, every level | 5.68 | 6.20 | 6.70 | | extracted, A |
| model against transistors, full rate | largest error over -40 to 125 C at the model's chosen level | 0.14 | 0.15 | 0.27 | mV | model and extracted, A |
| model against transistors, low power | same | 0.29 | 0.29 | 0.74 | mV | model and extracted, A |
| start-up after EN, VREF within 0.5% | default level, the corner's supply | 58 | 147 | 244 | us | model, A |

## Typical curves

All curves are at tt from run B, with every block simulated from its extraction.

![VREF over temperature at every level, full rate](plot_vref_trim_full.png)

![VREF over temperature at every level, low power](plot_vref_trim_low.png)

In low power VREF bends upward above 110 C at every level, by about 2 mV at 125 C against the slope it has from 95 to 110 C. An earlier run traced about 0.5 mV of it to the generator's current, which turns up there too. The rest was not traced.

![PSRR against frequency](plot_psrr.png)

PSRR at 1 kHz is 47.9 dB at full rate and 35.7 dB in low power. The specification's 40 dB applies at full rate only. The rejection falls to its minimum of about -1 dB near 80 kHz in low power and 320 kHz at full rate, where supply ripple reaches VREF unattenuated, and rises again above as the 100 pF load takes over.

![Start-up after a 10 us supply ramp](plot_startup.png)

![Output noise density](plot_noise.png)

## Trim

TRIM sets how many of the six switched units of stage 3 feed its up device. Fewer units raise the stage's current ratio and so the PTAT slope of VREF. The level is the number of high TRIM lines. Level 2 (000011) is the default and gives the smallest TC at ff_hot, and level 1 gives it at tt and ss_cold.

Each step up lowers VREF, by 19 mV from level 0 to 1 and by 3.4 mV from level 5 to 6 at tt, and makes the curve more CTAT. The change of VREF from 27 to 125 C moves by 6.6 mV from level 0 to 1 and by 1.1 mV from level 5 to 6. A part's level can therefore be chosen from VREF at two temperatures at the default level, with the tables below giving what each other level does at each corner. A production trim procedure is not part of this release.

The tables below are `doc/trim_table.md`, which `make plots` writes with `doc/plots/trim_table.tcl` from run B. Full-rate figures and the low-power VREF at 27 C and TC come from the trim bench (an operating point every 15 C), and the low-power VREF at -40 and 125 C from the plot bench that solves an operating point every 5 C.

### tt

| level | full rate, -40 C (V) | 27 C (V) | 125 C (V) | TC (ppm/C) | low power, -40 C (V) | 27 C (V) | 125 C (V) | TC (ppm/C) |
|---|---|---|---|---|---|---|---|---|
| 0 | 1.2513 | 1.2594 | 1.2642 | 62.0 | 1.2455 | 1.2554 | 1.2666 | 101.4 |
| 1 | 1.2365 | 1.2407 | 1.2389 | 25.7 | 1.2309 | 1.2369 | 1.2393 | 41.1 |
| 2 | 1.2281 | 1.2301 | 1.2249 | 26.0 | 1.2227 | 1.2266 | 1.2248 | 20.0 |
| 3 | 1.2224 | 1.2229 | 1.2154 | 37.3 | 1.2172 | 1.2195 | 1.2152 | 26.1 |
| 4 | 1.2182 | 1.2176 | 1.2084 | 48.8 | 1.2130 | 1.2143 | 1.2081 | 34.0 |
| 5 | 1.2149 | 1.2134 | 1.2029 | 60.0 | 1.2098 | 1.2101 | 1.2026 | 41.2 |
| 6 | 1.2122 | 1.2100 | 1.1984 | 69.1 | 1.2072 | 1.2068 | 1.1981 | 47.8 |

The best full-rate level at tt is level 1.

### ss_cold

| level | full rate, -40 C (V) | 27 C (V) | 125 C (V) | TC (ppm/C) | low power, -40 C (V) | 27 C (V) | 125 C (V) | TC (ppm/C) |
|---|---|---|---|---|---|---|---|---|
| 0 | 1.2381 | 1.2452 | 1.2486 | 51.4 | 1.2357 | 1.2444 | 1.2543 | 90.4 |
| 1 | 1.2233 | 1.2265 | 1.2234 | 18.0 | 1.2211 | 1.2259 | 1.2270 | 28.8 |
| 2 | 1.2150 | 1.2160 | 1.2094 | 32.7 | 1.2129 | 1.2156 | 1.2125 | 23.1 |
| 3 | 1.2093 | 1.2088 | 1.1999 | 47.2 | 1.2074 | 1.2085 | 1.2028 | 33.8 |
| 4 | 1.2051 | 1.2034 | 1.1929 | 61.7 | 1.2033 | 1.2033 | 1.1957 | 43.1 |
| 5 | 1.2018 | 1.1992 | 1.1873 | 73.0 | 1.2000 | 1.1992 | 1.1902 | 51.4 |
| 6 | 1.1991 | 1.1958 | 1.1829 | 82.3 | 1.1974 | 1.1958 | 1.1857 | 59.6 |

The best full-rate level at ss_cold is level 1.

### ff_hot

| level | full rate, -40 C (V) | 27 C (V) | 125 C (V) | TC (ppm/C) | low power, -40 C (V) | 27 C (V) | 125 C (V) | TC (ppm/C) |
|---|---|---|---|---|---|---|---|---|
| 0 | 1.2641 | 1.2730 | 1.2779 | 65.9 | 1.2546 | 1.2652 | 1.2768 | 102.8 |
| 1 | 1.2493 | 1.2542 | 1.2529 | 30.5 | 1.2401 | 1.2469 | 1.2492 | 43.9 |
| 2 | 1.2409 | 1.2437 | 1.2389 | 24.7 | 1.2320 | 1.2365 | 1.2352 | 23.5 |
| 3 | 1.2353 | 1.2365 | 1.2295 | 34.5 | 1.2265 | 1.2295 | 1.2254 | 25.1 |
| 4 | 1.2310 | 1.2312 | 1.2225 | 43.3 | 1.2223 | 1.2243 | 1.2181 | 32.6 |
| 5 | 1.2277 | 1.2270 | 1.2170 | 52.9 | 1.2191 | 1.2202 | 1.2127 | 39.0 |
| 6 | 1.2250 | 1.2236 | 1.2125 | 61.8 | 1.2165 | 1.2168 | 1.2082 | 45.7 |

The best full-rate level at ff_hot is level 2.

## Model

`model/blora.sv` is a real-number SystemVerilog model of the whole IP. It computes VREF from the equation of the core:

VREF = VEB(39 I_unit, T) + sum over k of V_k + V_OS

- VEB = NF UT ln(I/IS0) - XTI UT ln(T/T0) + EG (1 - T/T0), at the current of the 39 mirror units that return through Q1.
- I_unit(T, VDD) is the generator's unit current, a fitted quintic of ln I against temperature with a supply coefficient.
- V_k = w_k UT ln(1 + r_k) + the stage's departure from the weak-inversion law. r_k is the drawn size ratio times the unit ratio I_down/I_up, counted from TRIM (stage 3) and MODE (stages 4 and 5) exactly as the mirror is wired. The departure is a cubic in temperature, a term in UT ln(I_unit) for the inversion level, and for stages 3 to 5 the terms that the level moves.
- V_OS is the buffer's offset against temperature and supply.

EN low gives 0 V. After EN rises, VREF stays at 0 for the fitted start-up delay and then settles with the start-up time constant, and after a MODE change it settles with the time constant of the new mode. Below 2.0 V of supply the model is off.

The model bench in `signoff/blora.toml` fits every parameter at the corner it runs, from block simulations of the drawn core's own devices: the generator's current and gate voltage, Q1 alone, the SCCT stack fed by mirror units wired as the architecture says at every level and mode, the buffer alone, and one transient of the whole reference for the time constants. It then runs the model in Icarus, chooses the level of the smallest full-rate TC, and compares the model with the whole reference in transistors at that level over -40 to 125 C.

| corner | chosen level | model TC, full rate (ppm/C) | transistors TC, full rate (ppm/C) | largest error, full rate (mV) | largest error, low power (mV) | start-up delay / time constant (us) | mode time constant, to low / to full (us) |
|---|---|---|---|---|---|---|---|
| tt | 2 | 26.2 | 26.1 | 0.15 | 0.29 | 133.2 / 2.6 | 3.0 / 9.7 |
| ss_cold | 1 | 18.7 | 17.9 | 0.14 | 0.74 | 226.3 / 3.4 | 3.0 / 9.2 |
| ff_hot | 2 | 25.1 | 24.7 | 0.27 | 0.30 | 47.3 / 2.0 | 3.3 / 10.9 |

These figures are from run A. The limit is 1.5 mV in each mode at every corner. The largest error is in low power at ss_cold and 125 C, on the upturn of VREF above 110 C. The planted fault of the model bench returns the off trim units into S3 instead of S2, in both the schematic and the layout of the core, so that LVS still matches. Run A caught it through the full-rate row, since stage 3 then carries 31 units at every level where the model's architecture has 24 + N.

`make model CORNER=tt` runs the same bench at one corner, prints the model and the transistors at -40, 27 and 125 C in each mode, and writes the model's VREF over the whole grid of temperature (5 C steps and 27 C), supply (2.7, 3.3, 4.4 and 5.5 V), level and mode to `build/model/grid_tt.txt`, with the box TC of every curve.

The grids of run C (`signoff sim signoff/blora.toml model --corner CORNER -j 1` at tt, ss_cold and ff_hot on commit 9bddd61, whose model figures equal run A's; the grid files are written by `scripts/model_table.tcl`, the script that `make model` calls) give these box TCs at 3.3 V, each against VREF at 27 C. From 2.7 to 5.5 V the supply moves a TC by at most 3.1, 5.5 and 3.9 ppm/C at tt, ss_cold and ff_hot. Each grid is fitted at its corner's own supply (3.3, 2.7 and 5.5 V), and the other supplies rest on the model's supply coefficients of the generator's current and the buffer's offset.

| level | tt, full | tt, low | ss_cold, full | ss_cold, low | ff_hot, full | ff_hot, low |
|---|---|---|---|---|---|---|
| 0 | 64.1 | 88.8 | 54.6 | 78.0 | 68.3 | 93.2 |
| 1 | 26.7 | 39.5 | 19.2 | 28.2 | 31.3 | 44.6 |
| 2 | 26.3 | 20.4 | 32.6 | 21.2 | 25.6 | 25.6 |
| 3 | 37.8 | 24.9 | 47.6 | 32.0 | 35.8 | 23.1 |
| 4 | 50.2 | 33.3 | 62.4 | 42.5 | 45.8 | 30.8 |
| 5 | 61.9 | 41.5 | 74.2 | 51.8 | 56.6 | 37.8 |
| 6 | 71.5 | 48.8 | 83.9 | 59.7 | 66.1 | 44.2 |

Four curves of the grid are over their limit: level 6 at full rate at ss_cold, from 81.9 ppm/C at 5.5 V to 84.5 ppm/C at 2.7 V. Level 6 is never the best level there, so no row of the specification is missed, but a part trimmed to level 6 at ss_cold would be.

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

Every row of the specification is met in run A, and `signoff/pending` holds no row. These limits of the release are known:

- The project's stretch row noise_low is missed. Output noise in low power is 90.3 uVrms at tt from 10 Hz to 100 kHz, against the 60 uVrms goal that the full-rate row meets, because of a hump near 50 kHz at the buffer's low-power crossover (design note on low-power noise). The row gates nothing.
- Three rows keep small margins: en_recovery at ss_cold (295.5 us against 300, set by the EN event in low power), mode_level_step at ff_hot (4.27 mV against 5) and iq_low at tt (7.18 uA against 8). The mode step is about 3.5 mV larger than before the generator's mode ratio was restored to 4, because the core was centred on the old ratio of 3.74.
- The macro's area of 0.0441 mm2 meets the 0.045 mm2 budget but not the 0.040 mm2 aim.
- The p-well to deep n-well junction of the core is extracted as capacitance only, so its leakage into S0 at 125 C (a few nA against Q1's 3.9 uA) is not simulated.
- The schematic of blora_core writes each stack device as one instance with nf, and ngspice bins it by its total width. A run on the core's schematic differs from its extraction by about 8 mV of VCORE at ss_cold and ff_hot. No row runs it.
- The generator's loop bench reads only the first 0 dB crossing and prints no gain margin. A separate read of the crossing runs found one crossing and 10.3 to 15.9 dB of gain margin in every case.
- Low-power PSRR at 1 kHz is 35.7 dB at tt (run B). The specification sets 40 dB at full rate only.
- In low power VREF bends upward by about 2 mV above 110 C at every level, not yet traced in full.
- The whole reference's trim bench at the crossing corners (doc/crossings.md) was last run on the first cut.
- The model is off below 2.0 V of supply and takes its supply dependence from the generator's current and the buffer's offset alone. Its grid at other supplies than the fitted one is not compared with transistors.
- A production trim procedure and second-order curvature correction are later work.
