# Trim bench: a false point near 80 C in the temperature sweeps

The trim bench finds the box TC of VREF from -40 to 125 C at each of the seven trim levels at full rate, and in low power at the best level and at level 0. Each temperature is now an operating point of its own, solved in the order 27, 20, 5, -10, -25, -40, 27, 35, 50 and on to 125 C. Before, the bench ran a DC sweep of temperature in 15 C steps.

## What was seen

At tt the old bench gave 24.94 ppm/C at level 2 and 26.68 ppm/C in low power, while operating points on the same grid give 24.11 and 22.27 ppm/C. We printed every point of its nine sweeps at tt and compared five of them with operating points. In each of the five, every point but the one at 80 C lay within 16 uV of the curve, and that one was off by up to 2.9 mV.

| sweep at tt | 80 C point off the curve (mV) |
|---|---|
| level 0, full rate | +0.60 |
| level 2, full rate | +1.14 |
| level 6, full rate | +0.51 |
| level 0, low power | -2.85 |
| level 2, low power | +2.07 |

- A sweep from 78 to 82 C in 1 C steps put 79, 80 and 81 C off by +0.70, +1.14 and +0.65 mV, and 78 and 82 C within 10 uV. A sweep that started at 50 C gave the same value at 80 C to the last digit. An operating point at 80 C lay on the curve.
- The bump appears only with ngspice's HSPICE compatibility mode (`ngbehavior=hsa`), which the sign-off runs use. The same deck without it had no bump, but in the two sweeps we compared, the points from 5 C up were 13 to 80 uV off.
- The false point moved with changes that touch no DC point. After the generator's gate capacitors were added, the old bench at tt read 24.10 and 35.92 ppm/C.
- With a tighter tolerance in the DC sweep, the first point of a low-power sweep fell to the off state.

## Cause

We did not trace the bump to a device or a model. It is not a convergence tolerance in the usual sense, because it does not depend on where the sweep starts, and an operating point at the same temperature is right. It belongs to the DC temperature sweep under the compatibility mode.

The operating points have their own limits, which set the form of the fix:
- ngspice solves every operating point afresh. The first Newton pass starts each junction from its initial guess, and dynamic gmin stepping clears the node voltages. A chain of operating points therefore carries nothing from one temperature to the next, and the second point at 27 C costs as much as the first.
- With only the four nodesets of the running state, 61 to 73% of the points needed gmin stepping. Six chains and three resets took 71 to 91 s, against 20 to 24 s with the nodesets below. Such a bench at 1e-4 took 150 s at tt, where the old one took 133 s under the same load.
- Points reached by gmin stepping at reltol 1e-4 agree with 1e-5 to 0.1 uV. A point reached directly from good nodesets stops up to 50 uV short at 1e-4, and within 7 uV at 1e-5.
- Gmin stepping at 1e-5 without the added nodesets ended in the off state at -25 or -40 C in all three low-power chains at tt (levels 0, 2 and 6). At 1e-4 it did so at -40 C in low power at ff_hot, at levels 0 and 6, so that bench would fail at ff_hot.

## Fix

- One operating point per temperature, in the order above. The TC is the span of all 14 points over VREF at the first 27 C point, and the -40 and 125 C values come from the same points.
- `reltol=1e-5`, with nodesets on 23 inner nodes (generator, OTA inputs, buffer, SCCT gates and sources) at their values at tt, 27 C and the default code, written against VDD where a node hangs from it. Most points converge directly in 15 to 30 iterations, and about one point in a chain falls back to gmin stepping.
- A point outside the running state at 1e-5 is repeated at 1e-4 before the running-state check. No run below needed it.
- Figure names, rows, the low-power selection, the mismatch-sample handling and the running-state floors are unchanged, and the running-state check covers every point.

Against the chain at 1e-4 without the added nodesets, the new points agree to 6.7 uV at levels 0, 2 and 6 in both modes at all three corners, leaving out that chain's own off-state points.

## Figures before and after

Each row is `signoff sim signoff/blora.toml trim --corner C --samples 0 -j 1`, the mismatch row `--corner tt --samples 30 -j 2`.

| figure | tt before | tt after | ss_cold before | ss_cold after | ff_hot before | ff_hot after |
|---|---|---|---|---|---|---|
| tc_full_ppm | 24.94 | 24.11 | 17.92 | 17.92 | 22.94 | 22.93 |
| tc_low_ppm | 26.68 | 22.27 | 37.46 | 37.46 | 26.37 | 26.37 |
| best level | 2 | 2 | 1 | 1 | 2 | 2 |
| updev_vds_ut_min | 6.331 | 6.331 | 6.835 | 6.835 | 5.817 | 5.817 |
| tc_full_level1 | 29.30 | 25.68 | 17.92 | 17.92 | 30.44 | 30.48 |
| tc_low_level0 | 108.37 | 108.44 | 98.58 | 97.46 | 110.46 | 110.25 |

In the 30 mismatch samples at tt every sample stayed in the running state and reached 80 ppm/C (tc_pass_80 1.00, as before). The best full-rate TC ranged from 19.9 to 25.4 ppm/C, and the best level was 1 in 22 samples and 2 in 8. The CI run of commit 1507dde had 20.1 to 24.9 ppm/C and 14 and 16, but its netlist lacked the generator's gate capacitors, whose instances shift the fixed-seed draws. On the same netlist, samples 1 and 2 gave 23.70 and 24.84 ppm/C before and 23.72 and 22.86 after. Sample 2 had a false point at level 1.

At tt a 5 C grid of operating points gives 24.22 and 22.47 ppm/C, so the 15 C grid reads the box TC 0.1 ppm/C low at full rate and 0.2 ppm/C low in low power. The earlier statement that both grids agree to 0.01 ppm/C came from DC sweeps, and both grids hold a point at 80 C.

| run | before (s) | after (s) |
|---|---|---|
| tt | 135 to 209 | 40 |
| ss_cold | 172 | 39 |
| ff_hot | 54 | 31 |
| one mismatch sample at tt | 75 to 104 | 22 to 33 |
| 30 samples at tt, -j 2 | | 457 (883 s of CPU) |

The machine ran other simulations at the same time, so single times vary by up to a third.
