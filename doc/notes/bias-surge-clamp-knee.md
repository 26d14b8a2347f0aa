# Generator: surge clamp conducting at the working gate when hot

The surge clamp on the triode gate G is a thick diode XCG from G to C over short thin diodes from C to VSS. It takes the surge of the gate feeds after a supply step and should pass nothing at the working G, which sits near 1.1 V.

## Cause

With a single thin diode (XCN, W=1 L=0.5) the knee sat one thick and one thin drop above VSS. Both thresholds fall with temperature, and at 125 C the knee had come down to the working G at every corner. The clamp then took part of the gate feed current from XGD and held G down, so I_B bent down at the hot end. At ff_hot the generator alone ran at G = 1.108 V and I_B = 106.1 nA with that clamp, against 1.170 V and 116.6 nA with the knee raised.

This bend was the largest single part of the curvature of VREF(T). At the default code VREF at 125 C sat 4.3 to 6.0 mV lower than with the raised knee, while at -40 C and 27 C the two designs agree within 0.4 mV at every corner.

## Fix

A second thin diode XCN2 (W=1 L=0.5) now follows XCN, with the new node C2 between them, so the knee sits two thin drops and one thick drop above VSS. Both thin diodes still track the XGD threshold.

XCN and XCN2 are drawn as one two-finger nfet_01v8 in the place of XCN, with C on the left strip, C2 on the middle strip and VSS on the right strip. Each finger's gate is joined to the strip on its left. The C2 strip reaches its gate contact through a short metal 1 jog to the right, because a straight lift would pass 0.05 um from the first gate's metal 1. The VSS strip reaches the thin-oxide tap rail on local interconnect, as XCN's did. XSW and the off switches did not have to move.

The clamp still holds the surges. The stress figures rose by more than 0.02 V only at ff_hot, where the old clamp had been conducting all along, and there the largest is 1.50 V. The worst case over the three corners is still 1.57 V at ss_cold, against the 1.8 V limit.

## Results

Every figure comes from the blocks' extracted layout. "Before" is commit d3d13ae and "after" is commit d3d13ae plus the working tree with this change. The before runs repeat the CI figures of "BLORA", section "Results", wherever both exist.

Generator alone, `signoff sim benches/blocks.toml bias_dc --corner tt,ss_cold,ff_hot --samples 0` at the corner's supply:

| figure | tt before / after | ss_cold before / after | ff_hot before / after |
|---|---|---|---|
| I_B at full rate (nA) | 100.77 / 101.31 | 82.92 / 82.93 | 106.08 / 116.64 |
| I_B in low power (nA) | 25.20 / 25.33 | 23.14 / 23.14 | 24.82 / 27.17 |
| G at full rate (V) | 1.114 / 1.117 | 1.070 / 1.070 | 1.108 / 1.170 |
| I_B spread from 2.7 to 5.5 V, full rate / low power (%) | 1.06, 0.77 / 1.08, 0.79 | 1.23, 0.92 / 1.23, 0.92 | 1.01, 2.36 / 1.37, 2.53 |
| generator supply current at full rate (uA) | 5.33 / 5.36 | 4.34 / 4.34 | 5.68 / 6.24 |

Whole reference, `signoff sim signoff/blora.toml trim --corner tt,ss_cold,ff_hot --samples 0`:

| figure | tt before / after | ss_cold before / after | ff_hot before / after |
|---|---|---|---|
| TC at the best code, full rate (ppm/C) | 25.7 / 12.9 | 18.0 / 12.2 | 24.7 / 9.2 |
| best level | 1 / 3 | 1 / 2 | 2 / 3 |
| TC in low power at that code (ppm/C) | 41.1 / 13.3 | 28.8 / 16.5 | 23.5 / 17.6 |
| smallest up-device VDS/UT | 6.20 / 6.32 | 6.70 / 6.81 | 5.68 / 5.82 |
| VREF at level 2 and 125 C (V) | 1.2249 / 1.2301 | 1.2094 / 1.2137 | 1.2390 / 1.2450 |
| VREF at level 2 and 27 C (V) | 1.2301 / 1.2304 | 1.2160 / 1.2162 | 1.2437 / 1.2441 |

Stress and recovery at 5.5 V, `signoff sim signoff/blora.toml startup --corner tt,ss_cold,ff_hot --samples 0 --at vdd=5.5 --at lp=0,1 --at ramp_us=10,1000` and `signoff sim signoff/blora.toml events --corner tt,ss_cold,ff_hot --samples 0 --at vdd=5.5`:

| figure | tt before / after | ss_cold before / after | ff_hot before / after |
|---|---|---|---|
| largest nfet_01v8 pair, full rate, 10 us / 1 ms ramp (V) | 1.251, 1.117 / 1.251, 1.120 | 1.446, 1.411 / 1.446, 1.411 | 1.120, 1.121 / 1.170, 1.177 |
| the same in low power (V) | 1.470, 1.168 / 1.482, 1.167 | 1.547, 1.396 / 1.548, 1.396 | 1.356, 1.265 / 1.443, 1.268 |
| VCORE start-up, full rate, 10 us ramp (us) | 38.6 / 38.6 | 40.5 / 40.5 | 39.1 / 40.7 |
| the same in low power (us) | 54.4 / 54.2 | 50.2 / 50.1 | 48.3 / 46.6 |
| triode gate through MODE changes (V) | 1.371 / 1.377 | 1.283 / 1.283 | 1.391 / 1.500 |
| triode gate through EN, MODE and dip events (V) | 1.499 / 1.518 | 1.566 / 1.568 | 1.391 / 1.500 |
| recovery after EN, MODE and the dip (us) | 99.5, 17.6, 68.0 / 99.1, 17.6, 67.5 | 110.8, 16.1, 76.3 / 110.9, 16.2, 76.4 | 89.3, 19.5, 65.2 / 84.7, 19.6, 60.8 |
| VREF step between modes (mV) | 4.54 / 4.57 | 3.08 / 3.08 | 4.27 / 5.46 |

After a 1 ms ramp to 5.5 V, VCORE is inside its band when the ramp ends in every case. At the corner's own supply, `signoff sim signoff/blora.toml events --corner tt,ss_cold --samples 0` and `signoff sim signoff/blora.toml startup --corner tt,ss_cold --samples 0 --at lp=0,1 --at ramp_us=10,1000` were run after the change only. The recoveries after EN, MODE and the dip are 185.7, 17.4 and 91.7 us at tt and 295.5, 12.2 and 95.6 us at ss_cold. The full-rate VCORE start-up there is 129.6 and 228.5 us after a 10 us ramp and 0 and 20.9 us after a 1 ms ramp. These agree with the CI figures within 0.6 us.

`signoff run signoff/blora_gen.toml` ends SIGNOFF PASS, with zero DRC errors in both decks, 147 devices and 10 ports matched in blora_bias, and gen_start at 151.2, 246.6 and 64.7 us at tt, ss_cold and ff_hot (150.6, 246.6 and 58.8 us in CI).

## The mode step

With the first release's core the VREF step between modes at ff_hot became 5.46 mV, over the 5 mV of mode_level_step. I_B rises by about 10% in both modes at ff_hot, while the mode ratio of the generator alone moves only from 4.27 to 4.29, so most of the change is in the core. The core of the curvature correction holds the step with three series pairs of units on stage 5's steered group (design note on curvature correction), and the events bench then gives 2.44, 1.11 and 3.73 mV at tt, ss_cold and ff_hot.
