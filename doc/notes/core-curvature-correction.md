# Core: curvature correction and the re-spaced trim

At the first release of the drawn macro the best-code TC was 25.7, 18.0 and 24.7 ppm/C at tt, ss_cold and ff_hot, and VREF(T) bowed by 3.6 to 4.2 mV at the best slope. The design note on where the curvature comes from splits that bow. Most of what can be changed sits in three places:
- The generator's surge clamp conducted at the working gate above about 100 C at every corner and bent I_B down at the hot end. VCORE moves by about 2 UT per unit of ln I_B, because the stack's down devices work near moderate inversion, so the bend reached VREF twice over.
- The up devices at W=2 L=0.5 bend the stack voltage concave.
- The trim step where parts landed was 26 ppm/C, so half a step alone was 13 ppm/C.

## What was built

| change | block | what it does |
|---|---|---|
| third diode in the surge clamp | blora_bias | knee one thin drop higher, I_B follows a clean power law to 125 C |
| stage 5 up device W=4 L=1 (82 fingers), down device 3 fingers | blora_core | about 0.4 mV less bow, same size ratio |
| stage 3: three fixed units, six trim units, ratio 292/24 | blora_core | steps of 7.2 to 10.9 ppm/C where parts land, range about 65 ppm/C |
| three series pairs of units on F5 | blora_core | low power steers about 1.5 units more into VCORE, which holds the mode step |
| default code level 3 (TRIM 000111) | benches, datasheet | the level nearest the typical corner's best |

The correction stays resistorless and inside the SCCT idea. No current was added that does not follow MODE. The supply current at tt is 26.86 uA at full rate and 7.31 uA in low power, against 26.4 and 7.18 uA before, inside the budget of 0.7 and 0.3 uA that the plan gives the correction.

## Figures

Run V is `signoff sim signoff/blora.toml BENCH --corner tt,ss_cold,ff_hot --samples 0` of the trim and events benches on the design of commit 9f9af2a, every block from its extraction, with the 30-sample trim run at tt (`--samples 30 --seed 1`) beside it.

| | tt | ss_cold | ff_hot |
|---|---|---|---|
| best level | 4 | 3 | 4 |
| TC at the best code, full rate (ppm/C) | 6.77 | 8.83 | 5.41 |
| TC in low power at that code (ppm/C) | 25.26 | 24.36 | 25.34 |
| bow at the best slope, full rate / low power (mV) | 1.04 / 2.20 | 1.26 / 2.42 | 1.08 / 2.07 |
| mode tilt, low power less full rate over -40 to 125 C (mV) | 6.05 | 6.23 | 5.21 |
| larger step to either neighbour of the best level (ppm/C) | 8.77 | 10.89 | 8.58 |
| mode step at the default code, the corner's supply and temperature (mV) | 2.44 | 1.11 | 3.73 |

In the 30 samples the best level is 3 in 16 and 4 in 14, and the best-code TC lies between 4.9 and 7.5 ppm/C.

The plan's budget of 1 mV of bow is missed by 0.04 to 0.26 mV, and its budget of 3 mV of mode tilt by 2.2 to 3.2 mV. The full-rate rows meet 12 ppm/C, and the aim of 10, at every corner.

## Attempts on the low-power TC

The row asks for 25 ppm/C in low power at the best full-rate code. With the full-rate curve flat, the low-power curve is the full-rate one plus the mode tilt, so the tilt sets the row.

| attempt | change | mode step at ff_hot, 125 C (mV) | tilt (mV) | low-power TC, worst corner (ppm/C) |
|---|---|---|---|---|
| 1 | six W=0.42 L=8 units on F5, half-width trim units | 1.50 | 2.87 to 3.21 | 16.6, met |
| 2 | three series pairs of W=2 L=4 units on F5, full trim units | 3.73 | 5.21 to 6.23 | 25.34 |
| 3 | two pairs and a triple on F5 | 4.38 | 4.92 to 6.03 | 32.95 |

- Attempt 1 met every row, but the design review of the change showed that the kit's models give the narrow W=0.42 and W=1 PMOS devices up to 40% of their current from the substrate at ff and 4 V across them. Line regulation in low power at ff reached 2.38 mV/V on schematics, and the lift that held the mode step came from that current. It was withdrawn, and every mirror device is W=2 L=4 again.
- Attempt 3 took a sixth of a unit out of the lift. The tilt fell by about 0.3 mV, but ss_cold's best level moved from 3 to 2, where the step is 13.8 ppm/C and the low-power TC 32.95 ppm/C.
- Attempt 2 is built. The row stays open with its best figure, 25.34 ppm/C at ff_hot.

Any PTAT lift of the low-power level that holds the step at ff_hot (measured at 125 C) raises the tilt, because the step at ff_hot is the top of the low-power-less-full-rate curve. A lift that is larger at the cold end than at the hot end would hold both, and none was found among W=2 L=4 mirror devices.

## How the trim was re-spaced

A step moves stage 3's up current from N to N + 1 units, so the slope changes by about 70 ppm/C times ln((N + 1)/N). With one fixed unit parts landed where N was 2 or 3. Three fixed units put N between 3 and 9, and the size ratio of 12.2 centres the corners at levels 3 to 4. Each off unit still returns into S2, so stages 1 and 2 and Q1 carry the same current at every code. The steps at tt from level 0 to 6 are 18.2, 13.6, 10.7, 8.8, 7.3 and 6.2 ppm/C (run V), and the corners and the 30 samples land at levels 3 and 4.
