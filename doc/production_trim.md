# Production trim

Each TRIM level moves the PTAT slope of VREF by a step that hardly depends on the process, while the slope that a part needs depends on its own devices. We therefore measure every part at the default code at 27 C and at 125 C, take its slope from the two readings, add each level's step to predict the slope it would have there, and program the level whose predicted slope lies nearest the slope of the best-TC curve. The steps and the target slope come from the trim bench at the three corners. `scripts/production_trim_table.tcl` writes them into `scripts/production_trim.table`, and `scripts/production_trim.tcl` reads that table both on the tester's readings and as the trim bench's post script.

The figures below come from these runs of the design of commit 9f9af2a, every block from its extraction:

| run | command | corners |
|---|---|---|
| C | `signoff sim signoff/blora.toml trim --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out build/verify/trim` | tt, ss_cold, ff_hot |
| M | `signoff sim signoff/blora.toml trim --corner tt --samples 30 --seed 1 -j 4 --out build/verify/mc30` | 30 mismatch samples at tt |
| P | `make mc SAMPLES=200 SEED=7` | 200 mismatch samples at tt, a seed that CI does not use |

## Insertions

| setting | value |
|---|---|
| temperatures | 27 C, then 125 C |
| supply | 3.3 V at both insertions, equal within 0.1 V |
| EN, MODE | high, low (full rate) |
| TRIM | the table's default level, 000111 (level 3) |
| load on VREF | 100 pF, no DC load |
| wait before reading, after power-up or EN | 1 ms |
| reading | VREF at each temperature, V27 and V125 |

The datasheet (Electrical characteristics) gives at most 261 us for VREF to settle within 0.5% after a 10 us supply ramp and at most 296 us to recover after EN. A band of 0.5% is 6 mV, far wider than the trim needs. A settle run at tt on the previous core (`signoff sim signoff/blora.toml settle --corner tt`) had VREF within 50 uV of its DC value at 271 us and within 20 uV at 280 us. A wait of 1 ms covers the worst corner's figure and this tail with more than a factor of two in hand.

Both readings go to `tclsh scripts/production_trim.tcl V27 V125`, which prints the TRIM pattern (TRIM5 to TRIM0), the level, the expected TC and the measured slope:

```
trim = 001111
level = 4
tc_expected_ppm = 6.9
slope_uv_per_k = -2.35
```

These are the readings of run C at tt, V27 = 1.26318 V and V125 = 1.26295 V.

## Picking the level

- The measured slope is m = (V125 - V27) / 98 K at the default level.
- The step d_L of level L is the mean over the three corners of the 27 to 125 C slope at level L less that at the default level. A part at level L is predicted to have the slope m + d_L.
- A concave bow gives its smallest box TC when VREF is equal at -40 and 125 C. At each corner that curve lies between the two levels where VREF(125 C) - VREF(-40 C) changes sign, and its 27 to 125 C slope is interpolated there. The target m* is the mean of the three.
- The level whose predicted slope lies nearest m* is programmed. Two levels equally far from m* (within 1e-6 uV/K) go to the one nearer the default level, whose step is known best because it needs no extrapolation from the default.

The expected TC is the floor plus a gain times the size of the residual m + d_L - m*. A residual towards PTAT costs more than one towards CTAT, because the bow peaks at 50 to 60 C, above the middle of the range. A PTAT tilt of 1 uV/K lowers the cold end against the peak by (T_peak + 40 C) times 1 uV/K, while a CTAT tilt lowers the hot end by only (125 C - T_peak) times 1 uV/K. The generator takes the peak temperature and the floor at each corner from the box TCs of the two bracketing levels and writes the means. At the corners of run C the expected TC is 6.9, 7.7 and 6.1 ppm/C against 6.8, 9.1 and 5.4 from the bench at the picked levels (tt, ss_cold, ff_hot).

The nearest-slope rule was compared with picking the level of least expected TC on the previous core, where it found the best level as often or more often, so it is kept.

## Trim table

`make` does not write the table. After a change to the core, the three corners are run again and the table is rewritten:

```
signoff sim signoff/blora.toml trim --corner tt,ss_cold,ff_hot --samples 0 -j 2 --out build/ptrim/corners
tclsh scripts/production_trim_table.tcl scripts/production_trim.table build/ptrim/corners
```

The default level is the one in the run decks unless `--default-level N` gives it. The generator refuses mismatch samples, a corner out of the running state, corners with different numbers of levels and fewer than three corners. Its first line names the script, the runs and the commit. From run C it holds:

| level | TRIM | step d_L (uV/K) |
|---|---|---|
| 0 | 000000 | 55.03 |
| 1 | 000001 | 31.26 |
| 2 | 000011 | 13.74 |
| 3 (default) | 000111 | 0 |
| 4 | 001111 | -11.16 |
| 5 | 011111 | -20.51 |
| 6 | 111111 | -28.40 |

The target is -9.34 uV/K, the floor 5.5 ppm/C, and the gains 0.451 ppm/C per uV/K towards PTAT and 0.342 towards CTAT. Each corner runs at its own supply (3.3, 2.7 and 5.5 V).

| corner | target (uV/K) | bracketing levels | bow peak (C) | floor (ppm/C) |
|---|---|---|---|---|
| tt | -8.60 | 3 and 4 | 56 | 5.1 |
| ss_cold | -10.95 | 2 and 3 | 51 | 6.2 |
| ff_hot | -8.46 | 4 and 5 | 54 | 5.2 |

## Measurement accuracy

An error of half a step in V125 - V27 moves a part that sits on a level to the boundary with its neighbour. Half a step is (d_L - d_L+1) / 2 times 98 K:

| levels | step (uV/K) | half a step in V125 - V27 (uV) |
|---|---|---|
| 0 and 1 | 23.8 | 1165 |
| 1 and 2 | 17.5 | 858 |
| 2 and 3 | 13.7 | 673 |
| 3 and 4 | 11.2 | 547 |
| 4 and 5 | 9.4 | 458 |
| 5 and 6 | 7.9 | 387 |

Parts land at levels 2 to 4, so an error of 400 uV in V125 - V27 still finds the best level or its neighbour. The rows ask for less. By the table's own estimate a residual of (20 - 5.5) / 0.45 = 32 uV/K, about 3.1 mV of V125 - V27, still gives 20 ppm/C. We aim at 200 uV for the whole error. The hot insertion's temperature enters through the part's own slope, -18 to +3 uV/K at the default level at the three corners, so 1 C of error costs at most about 20 uV. A supply that differs by 0.1 V between the insertions costs at most 38 uV (line regulation 0.38 mV/V).

## Low power

The same code serves both modes, and it is picked at full rate. The trim bench runs low power at the best full-rate level, where run C gives 25.26, 24.36 and 25.34 ppm/C at tt, ss_cold and ff_hot, against the project's row of 25 ppm/C (open, see the datasheet's known limits) and the specification's 120 ppm/C. The procedure picks the best level at tt and ff_hot. At ss_cold it picks level 2, one below the best, and the bench does not run low power at that level. Mismatch samples skip low power, so the low-power TC at the picked code is not known under mismatch.

## One-temperature trim

A trim from VREF at 27 C alone would map V27 at the default level to a slope. A line through the three corners of run C gives m = -1120 uV/K + 882 uV/K per V of V27. Within the 30 samples of run M, V27 and the measured slope do not correlate (0.00), so the line picks by chance. It found the best level in 9 of 30 samples, against 24 for the two-temperature trim, with a worst loss of 4.9 ppm/C. Every sample still stays within 20 ppm/C at its pick (11.0 at worst), because the steps are fine and the bow is small, but the pick carries no information about the part, so it is not offered. On the previous core the same variant missed 20 ppm/C in every sample.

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

| corner | slope at the default level (uV/K) | picked level | best level | TC at the picked level (ppm/C) | best-level TC (ppm/C) |
|---|---|---|---|---|---|
| tt | -2.35 | 4 | 4 | 6.77 | 6.77 |
| ss_cold | -18.27 | 2 | 3 | 9.06 | 8.83 |
| ff_hot | 3.06 | 4 | 4 | 5.41 | 5.41 |

In the 30 samples of run M the slope at the default level ranged from -8.98 to +0.82 uV/K. The trim picked level 3 in 12 samples and level 4 in 18, and the best level was 3 in 16 and 4 in 14. The picked level was the best in 24 samples and cost 0.13 ppm/C on average against it, 1.13 ppm/C at worst. The TC at the picked level ranged from 4.92 to 8.65 ppm/C, so 30 of 30 samples reach 20 ppm/C, and the best-level TC from 4.92 to 7.52 ppm/C, so 30 of 30 reach 15 ppm/C. No sample left the running state.

Run P drew 200 other samples at tt. `make mc` printed its rows and then stopped with the simulator's non-zero status, because the nominal run misses the project's low-power row (datasheet, known limits). The recipe's listing and yield lines were run by hand on the same run folder, and the target now goes on past that status. Every sample stayed in the running state. The best level was 3 in 93 samples and 4 in 107, and the trim picked level 3 in 87 and 4 in 113. The picked level was the best in 180 samples and cost 0.06 ppm/C on average against it, 1.81 ppm/C at worst. The TC at the picked level ranged from 4.26 to 9.39 ppm/C and the best-level TC from 4.26 to 8.76 ppm/C, so 200 of 200 samples reach 20 ppm/C at the picked level and 15 ppm/C at the best level. The slope at the default level ranged from -10.31 to +2.55 uV/K and VREF at 27 C from 1.254 to 1.272 V.
