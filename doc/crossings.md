# Crossings of the specification's ranges

The three corners of the specification tie supply, temperature and passives to the process: slow devices run cold at 2.7 V with high resistance and capacitance, fast devices hot at 5.5 V with low resistance and capacitance. The ranges also allow the combinations below, so we run each block's shortest bench there once, outside CI.

| corner | process | supply (V) | temperature (C) | res and cap |
|---|---|---|---|---|
| ss_cold_hv | ss | 5.5 | -40 | high |
| ff_hot_lv | ff | 2.7 | 125 | low |
| ss_rc_low | ss | 2.7 | -40 | low |
| ff_rc_high | ff | 5.5 | 125 | high |
| ss_cold_hv_rc_low | ss | 5.5 | -40 | low |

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

The run was `make crossings` at commit c76b01a on 2026-12-25 at 12:41 UTC, with every block from its extraction and the route loads of the macro, and no uncommitted change. It took about 27 minutes with two runs at a time. The table is the one that `scripts/crossings_table.tcl` wrote, with the deck's own figure names.

| bench | figure | limit | ss_cold_hv | ff_hot_lv | ss_rc_low | ff_rc_high | ss_cold_hv_rc_low | ss_cold | ff_hot |
|---|---|---|---|---|---|---|---|---|---|
| bias_dc | ib_na_lp0 | none | 83.93 | 105.9 | 82.92 | 106.1 | 83.93 | - | - |
| bias_dc | ib_na_lp1 | none | 23.35 | 25.21 | 23.14 | 24.82 | 23.35 | - | - |
| bias_dc | ib_spread_pct_lp0 | 5 max | 1.21 | 1.011 | 1.225 | 1.009 | 1.21 | - | - |
| bias_dc | ib_spread_pct_lp1 | 5 max | 0.9146 | 2.32 | 0.923 | 2.357 | 0.9146 | - | - |
| bias_dc | thin_pair_v_lp0 | 1.8 max | 1.073 | 1.113 | 1.073 | 1.113 | 1.073 | - | - |
| bias_dc | thin_pair_v_lp1 | 1.8 max | 1.098 | 1.095 | 1.098 | 1.095 | 1.098 | - | - |
| bias_start | t_ramp_us_lp0 | 300 max | 34.86 | 168 | 175.7 | 65.32 | 28.83 | - | - |
| bias_start | t_ramp_us_lp1 | 300 max | 63.22 | 130.1 | 159.2 | 64.51 | 48.22 | - | - |
| bias_start | t_slow_ramp_us_lp0 | 300 max | 1.132 | -101.6 | -39.66 | 0.234 | 0.9 | - | - |
| bias_start | t_slow_ramp_us_lp1 | 300 max | 9.645 | 3.569 | 4.045 | 8.101 | 6.677 | - | - |
| bias_start | t_enable_us_lp0 | 300 max | 68.28 | 188 | 215.1 | 77.52 | 52.3 | - | - |
| bias_start | t_enable_us_lp1 | 300 max | 81.54 | 171.3 | 189.5 | 83.52 | 65.84 | - | - |
| bias_start | t_dip_us_lp0 | 300 max | 32.59 | 41.64 | 37.01 | 27.46 | 26.17 | - | - |
| bias_start | t_dip_us_lp1 | 300 max | 43.44 | 43.49 | 18.35 | 46.34 | 34.85 | - | - |
| bias_start | thin_pair_v_lp0 | 1.8 max | 1.132 | 1.108 | 1.07 | 1.108 | 1.136 | - | - |
| bias_start | thin_pair_v_lp1 | 1.8 max | 1.553 | 1.091 | 1.143 | 1.372 | 1.576 | - | - |
| bias_loop | bias_pm_deg_lp0 | 45 min | 74.8 | 67.16 | 71.1 | 71.32 | 70.62 | - | - |
| bias_loop | bias_pm_deg_lp1 | 45 min | 76.48 | 65.12 | 72.61 | 70 | 72.54 | - | - |
| buffer_loop | buffer_pm_deg_lp0 | 45 min | 56.14 | 50.63 | 50.91 | 54.89 | 51 | - | - |
| buffer_loop | buffer_pm_deg_lp1 | 45 min | 61.93 | 53.61 | 56.7 | 57.6 | 57.37 | - | - |
| core_tc | vcore_27_default_v | none | 1.224 | 1.238 | 1.212 | 1.25 | 1.216 | - | - |
| core_tc | tc_full_default_ppm | none | 39.13 | 22.56 | 62.86 | 5.344 | 62.23 | - | - |
| core_tc | best_n | none | 2 | 2 | 1 | 3 | 1 | - | - |
| core_tc | tc_full_ppm | 80 max | 11.42 | 8.003 | 16.87 | 5.344 | 15.92 | - | - |
| core_tc | tc_low_ppm | 120 max | 25.48 | 41.8 | 66.24 | 33.77 | 61.58 | - | - |
| core_tc | min_up_vds_ut | 5 min | 6.972 | 5.691 | 6.802 | 5.855 | 6.973 | - | - |
| core_tc | max_nfet_v | 1.8 max | 1.193 | 1.185 | 1.189 | 1.19 | 1.193 | - | - |
| tb | vref_v | 1.17 to 1.33 | 1.216 | 1.238 | 1.209 | 1.25 | 1.21 | - | - |
| tb | iq_ua | none | 22.84 | 26.93 | 22.77 | 26.98 | 22.84 | - | - |
| startup | bias_start_us | 300 max | - | - | - | - | - | 0 | 0 |
| startup | scct_vmax_v | 1.8 max | - | - | - | - | - | 1.085 | 1.121 |
| startup | bias_start_us, 5.5 V | 300 max | - | - | - | - | - | 0 | 0 |
| startup | scct_vmax_v, 5.5 V | 1.8 max | - | - | - | - | - | 1.199 | 1.121 |

A start-up time of 0 means that VCORE was already within 1% of its final value when the 10 ms ramp ended. A negative `t_slow_ramp_us` means that I_B was already within its band before the end of the 1 ms ramp. Every figure is inside its limit at every crossing.

What the crossings show:
- The low-power start-up at 5.5 V and -40 C puts the most on the thin-oxide devices, 1.553 V at ss_cold_hv and 1.576 V at ss_cold_hv_rc_low, where the MIM is at its low corner and the gate filter is smaller. Both keep 0.22 V or more below 1.8 V. Before the gate filter this case gave 1.767 V.
- The passives corner moves the core, although the core holds no resistor. The kit divides the saturation current of pnp_05v5 by the p+ diffusion sheet-resistance factor of the res corner, so Q1's VEB follows res. At ss_rc_low and ss_cold_hv_rc_low the core bench's best level is the first, the end of the trim range. The core bench feeds a constant current, while the generator's own current rises with temperature, so the whole reference's trim bench decides the code (below).
- The generator is slowest to start and to recover from EN at ss_rc_low and ff_hot_lv, up to 215 us at full rate, because the 12.8 pF on PB charges from the kick current.
- The generator's loop keeps at least 65.1 degrees at every crossing and the buffer's at least 50.6 degrees. The loop bench reads the first 0 dB crossing only.
- The smallest up-device headroom is 5.69 UT at ff_hot_lv, against 5.

## Whole-reference trim at the crossings

This part was run on the first cut (commit 249fc4c), before the stack, the steering and the generator changed and before the blocks were drawn, and has not been repeated on the current design. Because the passives corner moves the best code, we also ran the whole reference's trim bench at each crossing, in the same clean clone of commit 249fc4c (`signoff sim benches/blocks.toml trim --corner CORNER`, with the trim bench added to that configuration in the commit after it). Levels are counted from 1, one more than the number of ones on TRIM, so the default is the third. The bench itself prints best_level counted from 0, and core_tc prints best_n counted from 1.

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
