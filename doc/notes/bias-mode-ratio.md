# Generator: mode ratio of I_B below four

With the low-power triode extension XR2 at W = 0.75, L = 13.3 the generator's I_B was 100.2 nA at full rate and 26.8 nA in low power at tt, a ratio of 3.74. The low-power supply current was 7.69 uA against its 8 uA limit. XR2 had three times the squares of XR1, but the ratio follows its length far more steeply than a resistor's would. Near L = 13.8 a 1% longer XR2 raises the ratio by about 1.8%, so the 7% shortfall needed only a 4% longer device.

XR2 is now W = 0.75, L = 13.82. The width sets how far the ratio moves at the corners, and that spread feeds straight into the core's VREF step between the modes, which was centred on the old generator.

| XR2 (W / L, um) | mode ratio, tt / ss_cold / ff_hot | VREF step, low power less full rate (mV) | note |
|---|---|---|---|
| 0.75 / 13.3 | 3.74 / 3.35 / 3.98 | -0.6 / +0.3 / -1.6 | previous |
| 0.5 / 8.93 | 4.00 / 3.96 / 3.99 | -3.6 / -5.8 / -1.7 | misses mode_level_step at ss_cold |
| 0.65 / 11.84 | 4.00 / 3.69 / 4.14 | -3.6 / -3.3 / -3.8 | best balance, not drawn |
| 0.75 / 13.82 | 4.00 / 3.58 / 4.20 | -3.6 / -2.2 / -4.3 | built |

We first tried an XR1-wide device (W = 0.5), whose narrow-width threshold tracks the XR1 units. It held the ratio within 1% of four at every corner, but the events bench then put VREF in low power 5.8 mV below full rate at ss_cold, over the 5 mV of mode_level_step. A ratio that stays low at the cold corner lifts Q1's VEB in low power there, and the core's stage steering counts on that. The 0.65 um device balances the step at the three corners on the schematic generator. The drawn generator keeps 0.75 um, which meets the row with 0.7 mV to spare at ff_hot. Moving to 0.65 um needs the layout and the schematic changed together.

The ratio is the biasline bench's ib_full_na over ib_low_na (the mean of sixteen unit mirrors on PB at 2.7 V in the whole reference). The built row comes from `signoff sim signoff/blora.toml biasline` and `events` with every block from its extraction. The other rows come from scratch copies of the schematic generator, with its junctions as drawn, in the same benches (the step from the events bench's two operating points at the corner's supply). A scratch deck must keep the parameter lines that signoff appends after the control block, and run with `set ngbehavior=hsa` as signoff's runs do, or the operating point at 5.5 V moves VREF by up to 1 mV.

| figure (built design, extracted) | tt | ss_cold | ff_hot |
|---|---|---|---|
| I_B full rate / low power (nA) | 100.21 / 25.07 | 82.92 / 23.14 | 105.88 / 25.22 |
| supply current full rate / low power (uA) | 26.37 / 7.18 | 22.77 / 6.92 | 26.98 / 6.90 |
| sigma/mean of I_B, 30 samples, full rate / low power | 0.046 / 0.056 | | |
| TC at the best code, full rate / low power (ppm/C) | 25.7 / 41.1 | | |

The step's common part, about -3.5 mV at tt with any XR2 that gives a ratio of four, belongs to the core. Re-centring the stage-5 steering for a ratio of four would restore the margin of mode_level_step.
