# Production trim

Each TRIM level moves the PTAT slope of VREF by a step that hardly depends on the process, while the slope that a part needs depends on its own devices. We therefore measure every part at the default code at 27 C and at 125 C, take its slope from the two readings, add each level's step to predict the slope it would have there, and program the level whose predicted slope lies nearest the slope of the best-TC curve. The steps and the target slope come from the trim bench at the three corners. `scripts/production_trim_table.tcl` writes them into `scripts/production_trim.table`, and `scripts/production_trim.tcl` reads that table both on the tester's readings and as the trim bench's post script.

The figures below come from these runs, all at commit d3d13ae with the new trim files uncommitted in the working tree (cells, benches and layout as committed, every block from its extraction in build/gds):

| run | command | corners |
|---|---|---|
| C | `signoff sim signoff/blora.toml trim --corner tt,ss_cold,ff_hot --samples 0 -j 2 --out build/ptrim/corners` | tt, ss_cold, ff_hot |
| M | `signoff sim signoff/blora.toml trim --corner tt --samples 30 --seed 1 -j 2 --out build/ptrim/mc30` | 30 mismatch samples at tt |
| S | `signoff sim signoff/blora.toml settle --corner tt --samples 0 -j 1 --out build/ptrim/settle_tt` | tt, 2.7 V |

## Insertions

| setting | value |
|---|---|
| temperatures | 27 C, then 125 C |
| supply | 3.3 V at both insertions, equal within 0.1 V |
| EN, MODE | high, low (full rate) |
| TRIM | the table's default level, 000011 today |
| load on VREF | 100 pF, no DC load |
| wait before reading, after power-up or EN | 1 ms |
| reading | VREF at each temperature, V27 and V125 |

The datasheet (Electrical characteristics) gives at most 259 us for VREF to settle within 0.5% after a 10 us supply ramp and at most 296 us to recover after EN. A band of 0.5% is 6 mV, far wider than the trim needs, so run S was read further. At tt VREF enters the 0.5% band at 230 us, is within 50 uV of its DC value at 271 us and within 20 uV at 280 us. A wait of 1 ms covers the worst corner's figure and this tail with more than a factor of two in hand.

Both readings go to `tclsh scripts/production_trim.tcl V27 V125`, which prints the TRIM pattern (TRIM5 to TRIM0), the level, the expected TC and the measured slope:

```
trim = 000001
level = 1
tc_expected_ppm = 25.9
slope_uv_per_k = -52.96
```

## Picking the level

- The measured slope is m = (V125 - V27) / 98 K at the default level.
- The step d_L of level L is the mean over the three corners of the 27 to 125 C slope at level L less that at the default level. A part at level L is predicted to have the slope m + d_L.
- A concave bow gives its smallest box TC when VREF is equal at -40 and 125 C. At each corner that curve lies between the two levels where VREF(125 C) - VREF(-40 C) changes sign, and its 27 to 125 C slope is interpolated there. The target m* is the mean of the three.
- The level whose predicted slope lies nearest m* is programmed. Two levels equally far from m* (within 1e-6 uV/K) go to the one nearer the default level, whose step is known best because it needs no extrapolation from the default.

The expected TC is the floor plus a gain times the size of the residual m + d_L - m*. A residual towards PTAT costs more than one towards CTAT, because the bow peaks at 40 to 55 C, above the middle of the range. A PTAT tilt of 1 uV/K lowers the cold end against the peak by (T_peak + 40 C) times 1 uV/K, while a CTAT tilt lowers the hot end by only (125 C - T_peak) times 1 uV/K. The generator takes the peak temperature and the floor at each corner from the box TCs of the two bracketing levels and writes the means. At the corners the expected TC is 25.9, 19.9 and 24.5 ppm/C against 25.7, 18.0 and 24.7 from the bench (tt, ss_cold, ff_hot). Over the 30 samples of run M it reads 0.7 ppm/C high on average, from 1.2 low to 3.1 high, because mismatch changes the bow itself, which the two readings cannot see.

We also tried picking the level of least expected TC, which weights the residual by those two gains and moves the boundary between two levels from half a step to 0.46 of a step off the more PTAT level. On the samples of run M it picked the best level in 24 of 30 parts rather than 25, and its worst loss against the best level was 2.1 ppm/C rather than 0.7. The boundary shift is smaller than the sample-to-sample change of the bow, so the plain nearest-slope rule is kept.

## Trim table

`make` does not write the table. After a change to the core, the three corners are run again and the table is rewritten:

```
signoff sim signoff/blora.toml trim --corner tt,ss_cold,ff_hot --samples 0 -j 2 --out build/ptrim/corners
tclsh scripts/production_trim_table.tcl scripts/production_trim.table build/ptrim/corners
```

The default level is the one in the run decks unless `--default-level N` gives it. The generator refuses mismatch samples, a corner out of the running state, corners with different numbers of levels and fewer than three corners. Its first line names the script, the runs and the commit. From run C it holds:

| level | TRIM | step d_L (uV/K) |
|---|---|---|
| 0 | 000000 | 100.61 |
| 1 | 000001 | 35.03 |
| 2 (default) | 000011 | 0 |
| 3 | 000111 | -23.40 |
| 4 | 001111 | -40.71 |
| 5 | 011111 | -54.18 |
| 6 | 111111 | -65.14 |

The target is -33.82 uV/K, the floor 19.0 ppm/C, and the gains 0.436 ppm/C per uV/K towards PTAT and 0.372 towards CTAT. Each corner runs at its own supply (3.3, 2.7 and 5.5 V). The steps of the three corners agree within 1.2 uV/K at levels 1 to 6 and within 2.7 uV/K at level 0, while the targets spread wider:

| corner | target (uV/K) | bracketing levels | bow peak (C) | floor (ppm/C) |
|---|---|---|---|---|
| tt | -33.18 | 1 and 2 | 52 | 18.8 |
| ss_cold | -32.09 | 1 and 2 | 40 | 17.7 |
| ff_hot | -36.20 | 1 and 2 | 55 | 20.4 |

## Measurement accuracy

An error of half a step in V125 - V27 moves a part that sits on a level to the boundary with its neighbour. Half a step is (d_L - d_L+1) / 2 times 98 K:

| levels | step (uV/K) | half a step in V125 - V27 (uV) |
|---|---|---|
| 0 and 1 | 65.6 | 3213 |
| 1 and 2 | 35.0 | 1717 |
| 2 and 3 | 23.4 | 1147 |
| 3 and 4 | 17.3 | 848 |
| 4 and 5 | 13.5 | 660 |
| 5 and 6 | 11.0 | 537 |

Parts land at levels 1 and 2 today and are to land at levels 4 to 6 once the core is re-sized (design review, finding 30), so the finest half step that matters will be about 540 uV. We aim at 100 uV for the whole error of V125 - V27, which is 1 uV/K of slope. Note that the hot insertion's temperature enters through the part's own slope, about -53 uV/K at the default level at tt, so 1 C of error costs about 53 uV. A supply that differs by 0.1 V between the insertions costs at most 47 uV (line regulation 0.47 mV/V).

## Low power

The same code serves both modes, and it is picked at full rate. In low power every level is more PTAT, and the best low-power level is 2 at every corner (datasheet, Trim, from its run B at commit 9bddd61). The trim bench runs low power at the best full-rate level, which equals the picked level at all three corners of run C:

| corner | picked level | low-power TC there (ppm/C) | best low-power level and TC (ppm/C) |
|---|---|---|---|
| tt | 1 | 41.1 | 2, 20.0 |
| ss_cold | 1 | 28.8 | 2, 23.1 |
| ff_hot | 2 | 23.5 | 2, 23.5 |

Every figure stays inside the 120 ppm/C of the low-power row. Mismatch samples skip low power, so the low-power TC at the picked code is not known under mismatch.

## One-temperature trim

A trim from VREF at 27 C alone would map V27 at the default level to a slope. A line through the three corners of run C gives m = -56.1 uV/K + 0.7 uV/K per mV of (V27 - 1.2299 V), with the same table. At the corners it picks what the two-temperature trim picks, because it was fitted there. Within the 30 samples of run M, V27 and the slope correlate by only -0.11, and the samples whose best level is 1 (V27 from 1.2249 to 1.2387 V) and 2 (1.2238 to 1.2326 V) interleave. It picked the best level in 18 of 30 samples, against 25 for the two-temperature trim, with a worst loss of 7.5 ppm/C and a TC at the picked level up to 28.4 ppm/C. It misses the 20 ppm/C bar at tt and in every sample, so it is not offered.

## Trim bench figures

As the trim bench's post script (`tclsh scripts/production_trim.tcl --bench`), the script reads the run's log in its run folder, takes V27 and V125 at the table's default level and picks the level as above. It prints only new figures, because every value printed under a name is judged:

| figure | meaning |
|---|---|
| picked_level | level picked from the run's own VREF at 27 and 125 C at the default level |
| tc_picked_ppm | the run's full-rate box TC at that level |
| tc_picked_pass_20 | 1 when tc_picked_ppm is at most 20, else 0 |
| tc_pass_15 | 1 when the run's best-level TC (tc_full_ppm) is at most 15, else 0 |

A sample that leaves the running state prints the two pass figures as 0 and no others. A missing, repeated or garbled reading in any other log stops the script with a non-zero exit. `make mc` prints these figures for every sample and a yield line, and `tests/test_production_trim.tcl` checks the picks, the bench mode and the generator on their own small inputs.

## Yield

> PLACEHOLDER. The figures of this section come from runs C and M on the current core and are to be replaced by the final runs.

| corner | slope at the default level (uV/K) | picked level | best level | TC at the picked level (ppm/C) | within 20 | best-level TC (ppm/C) | within 15 |
|---|---|---|---|---|---|---|---|
| tt | -52.96 | 1 | 1 | 25.71 | no | 25.71 | no |
| ss_cold | -66.84 | 1 | 1 | 17.96 | yes | 17.96 | no |
| ff_hot | -48.57 | 2 | 2 | 24.70 | no | 24.70 | no |

In the 30 samples of run M the slope at the default level ranged from -67.55 to -47.35 uV/K. The trim picked level 1 in 23 samples and level 2 in 7, and the best level was 1 in 22 and 2 in 8. The picked level was the best in 25 samples and cost 0.07 ppm/C on average against it, 0.69 ppm/C at worst. The TC at the picked level ranged from 20.8 to 26.9 ppm/C, so 0 of 30 samples reach 20 ppm/C, and the best-level TC ranged from 20.8 to 26.2 ppm/C, so 0 of 30 reach 15 ppm/C. No sample left the running state. With the current core the floor of the bow (17.7 to 20.4 ppm/C) and the coarse steps at levels 1 and 2 keep every part above 20 ppm/C except at ss_cold.
