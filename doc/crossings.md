# Crossings of the specification's ranges

The three corners of the specification tie supply, temperature and passives to the process: slow devices run cold at 2.7 V with high resistance and capacitance, fast devices hot at 5.5 V with low resistance and capacitance. The ranges also allow the combinations below, so we run each block's shortest bench there once, outside CI.

| corner | process | supply (V) | temperature (C) | res and cap |
|---|---|---|---|---|
| ss_cold_hv | ss | 5.5 | -40 | high |
| ff_hot_lv | ff | 2.7 | 125 | low |
| ss_rc_low | ss | 2.7 | -40 | low |
| ff_rc_high | ff | 5.5 | 125 | high |

The block benches are plain decks in `benches/blocks/`, listed with these corners and the three of the specification in `benches/blocks.toml`. That configuration sits outside `signoff/`, so CI does not run it, and it has no rows. Every deck takes its supply from `{vdd}` and its temperature and models from signoff. A deck prints its figures as `name = number` only from the running state, so a block that falls out of it shows up as a missing figure.

## Runs

`make crossings` runs the benches below, two at a time, each with its own folder under `build/crossings/runs/`, and gathers the table with `scripts/crossings_table.tcl`. A run that fails or leaves a figure out appears as FAIL, and the target then exits with an error.

| bench | block | where | what |
|---|---|---|---|
| bias_dc | blora_bias, blora_ota, blora_startup | crossings | I_B swept over 2.7 to 5.5 V, both modes |
| bias_start | the same | crossings | start-up after 10 us and 1 ms ramps, EN cycle, dip to 1.0 V, both modes |
| bias_loop | the same | crossings | OTA loop phase margin, both modes |
| buffer_loop | blora_buffer | crossings | loop phase margin into 100 pF, both modes |
| core_tc | blora_core | crossings | VCORE from -40 to 125 C at all seven codes, fed from an ideal bias sink |
| tb | whole reference | crossings | VREF after start-up at the default code |
| startup | whole reference | ss_cold, ff_hot | `signoff/blora.toml` with 10 ms ramps, at the corner's supply and at 5.5 V |

The buffer's shortest bench is buffer_loop (about 1 s against 3 s for buffer_tran). The bias_loop run is added because it costs a second. blora_ctrl is static inverters and is covered by tb.

Limits are the specification's rows and the project's own rows. The generator's EN and dip recovery figures are held to the 300 us of the project's recovery rows, although those rows judge VREF. I_B, the core's VCORE at 27 C and the supply current have no limit of their own and are given for comparison.

## Results

The run was `make crossings` in a clean clone of commit 249fc4c on 2026-12-24 at 23:49 UTC, in 1 min 58 s. An earlier run on commit 69cc647, whose benches and circuits are the same, gave the same figures.

| bench | figure | limit | ss_cold_hv | ff_hot_lv | ss_rc_low | ff_rc_high | ss_cold | ff_hot |
|---|---|---|---|---|---|---|---|---|
| bias_dc | I_B, full rate (nA) | none | 81.39 | 115.2 | 80.81 | 115.4 | - | - |
| bias_dc | I_B, low power (nA) | none | 20.07 | 30.12 | 19.96 | 29.88 | - | - |
| bias_dc | I_B spread over 2.7 to 5.5 V, full rate (%) | 5 max | 0.94 | 0.65 | 0.94 | 0.65 | - | - |
| bias_dc | I_B spread over 2.7 to 5.5 V, low power (%) | 5 max | 1.07 | 1.06 | 1.07 | 1.07 | - | - |
| bias_dc | largest nfet_01v8 pair, full rate (V) | 1.8 max | 0.93 | 0.94 | 0.93 | 0.94 | - | - |
| bias_dc | largest nfet_01v8 pair, low power (V) | 1.8 max | 0.76 | 0.69 | 0.76 | 0.69 | - | - |
| bias_start | start-up after 10 us ramp, full rate (us) | 300 max | 11.9 | 22.8 | 28.0 | 10.8 | - | - |
| bias_start | start-up after 10 us ramp, low power (us) | 300 max | 37.4 | 34.9 | 47.3 | 35.2 | - | - |
| bias_start | start-up after 1 ms ramp, full rate (us) | 300 max | 4.5 | 1.3 | 2.4 | 3.3 | - | - |
| bias_start | start-up after 1 ms ramp, low power (us) | 300 max | 23.3 | 13.3 | 16.4 | 20.1 | - | - |
| bias_start | recovery after EN, full rate (us) | 300 max | 33.1 | 62.1 | 63.7 | 25.8 | - | - |
| bias_start | recovery after EN, low power (us) | 300 max | 54.0 | 75.1 | 85.2 | 51.9 | - | - |
| bias_start | recovery after the dip, full rate (us) | 300 max | 12.2 | 9.2 | 9.7 | 12.2 | - | - |
| bias_start | recovery after the dip, low power (us) | 300 max | 39.5 | 29.2 | 29.7 | 39.0 | - | - |
| bias_start | largest nfet_01v8 pair, full rate (V) | 1.8 max | 1.32 | 1.13 | 1.05 | 1.29 | - | - |
| bias_start | largest nfet_01v8 pair, low power (V) | 1.8 max | 1.24 | 0.79 | 0.85 | 1.14 | - | - |
| bias_loop | phase margin, full rate (deg) | 45 min | 90.2 | 88.8 | 90.1 | 89.3 | - | - |
| bias_loop | phase margin, low power (deg) | 45 min | 87.9 | 86.0 | 87.5 | 86.9 | - | - |
| buffer_loop | phase margin, full rate (deg) | 45 min | 56.5 | 50.6 | 51.1 | 54.8 | - | - |
| buffer_loop | phase margin, low power (deg) | 45 min | 62.7 | 54.1 | 56.8 | 58.2 | - | - |
| core_tc | VCORE at 27 C, default code (V) | none | 1.276 | 1.271 | 1.263 | 1.284 | - | - |
| core_tc | TC at the default code (ppm/C) | none | 36.1 | 31.6 | 58.7 | 9.6 | - | - |
| core_tc | best level | none | 2 | 2 | 1 | 3 | - | - |
| core_tc | TC at the best level (ppm/C) | 80 max | 10.1 | 5.5 | 16.3 | 9.6 | - | - |
| core_tc | TC in low power at that level (ppm/C) | 120 max | 14.5 | 19.0 | 44.1 | 13.7 | - | - |
| core_tc | smallest up-device VDS/UT | 5 min | 7.94 | 6.81 | 7.78 | 6.97 | - | - |
| core_tc | largest nfet_01v8 gate to body (V) | 1.8 max | 1.26 | 1.24 | 1.26 | 1.24 | - | - |
| tb | VREF at the default code (V) | 1.17 to 1.33 | 1.266 | 1.278 | 1.258 | 1.290 | - | - |
| tb | supply current (uA) | none | 20.3 | 26.5 | 20.3 | 26.5 | - | - |
| startup | VCORE start-up after a 10 ms ramp (us) | 300 max | - | - | - | - | 0 | 0 |
| startup | largest nfet_01v8 pair, 10 ms ramp (V) | 1.8 max | - | - | - | - | 1.011 | 1.178 |
| startup | VCORE start-up after a 10 ms ramp at 5.5 V (us) | 300 max | - | - | - | - | 0 | 0 |
| startup | largest nfet_01v8 pair, 10 ms ramp at 5.5 V (V) | 1.8 max | - | - | - | - | 1.012 | 1.178 |

The figure names in the run's own table are those of the decks (for example `ib_spread_pct_lp0` and `t_ramp_us_lp1`). A start-up time of 0 means that VCORE was already within 1% of its final value when the 10 ms ramp ended. Every figure is inside its limit at every crossing, so no block was mended and nothing is listed as unmet.

What the crossings show:
- The passives corner moves the core, although the core holds no resistor. The kit divides the saturation current of pnp_05v5 by the p+ diffusion sheet-resistance factor of the res corner, so Q1's VEB follows res. At ss_rc_low the core bench's best level is the first, the end of the trim range, and the default code reaches 58.7 ppm/C against 36.4 ppm/C at ss_cold (`signoff sim benches/blocks.toml core_tc --corner ss_cold`). The core bench feeds a constant current, while the generator's own current rises with temperature, so the whole reference's trim bench decides the code. That bench is not part of `make crossings`, and a separate run of it is below.
- Among the crossings the buffer's margin is smallest at ff_hot_lv, 50.6 degrees at full rate. The same bench gives 49.9 degrees at ff_hot (`signoff sim benches/blocks.toml buffer_loop --corner ff_hot`), so the crossing is not the worst case.
- The generator is slowest to recover from EN at ss_rc_low in low power, 85 us.

## Whole-reference trim at the crossings

Because the passives corner moves the best code, we also ran the whole reference's trim bench at each crossing, in the same clean clone of commit 249fc4c (`signoff sim benches/blocks.toml trim --corner CORNER`, with the trim bench added to that configuration in the commit after it). Levels are counted from 1, one more than the number of ones on TRIM, so the default is the third. The bench itself prints best_level counted from 0, and core_tc prints best_n counted from 1.

| figure | limit | ss_cold_hv | ff_hot_lv | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|
| best level | none | 3 | 4 | 2 | 5 |
| TC at the best level, full rate (ppm/C) | 80 max | 8.4 | 9.9 | 8.8 | 8.0 |
| TC in low power at that level (ppm/C) | 120 max | 29.9 | 21.4 | 38.8 | 27.4 |
| smallest up-device VDS/UT | 5 min | 7.79 | 7.06 | 7.77 | 7.07 |

Every row is met. At ss_rc_low the best level is the second (TC 8.8 ppm/C) and the default code gives 23.4 ppm/C, so the trim range still brackets the best code at every crossing.

## Start-up clamps

The clamps XCL1 to XCL5 in blora_core were added before the 10 pF capacitor XCF on VCORE. To see whether XCF alone now holds the stack, we copied the cells of commit d546339 (the same circuits as 69cc647) into `build/crossings/clamps/`, deleted the five clamps in one copy, and ran the startup bench on both copies through scratch configurations that point `[library] schematic` at them:

```
signoff sim build/crossings/clamps/with.toml startup --corner CORNER --at vdd=5.5 --at ramp_us=10
signoff sim build/crossings/clamps/without.toml startup --corner CORNER --at vdd=5.5 --at ramp_us=10
```

| corner, 5.5 V, 10 us ramp | scct_vmax_v with clamps (V) | without (V) | bias_start_us with clamps | without |
|---|---|---|---|---|
| tt | 1.422 | 1.944 | 10.82 | 10.86 |
| ss_cold | 1.480 | 1.897 | 12.12 | 12.12 |
| ff_hot | 1.355 | 1.801 | 8.84 | 8.84 |

Without the clamps the largest nfet_01v8 pair exceeds 1.8 V at all three corners, so the clamps are still needed. The worst pair is the same in stages 2 and 3, so it most likely lies between S2 and S0, the only nodes those two stages share. Start-up time does not change.
