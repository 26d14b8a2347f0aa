# Core: VREF step between the two modes

## What was seen

At the default code the first cut's VREF in low power sat below full rate by 13.0, 10.3 and 9.0 mV at ss_cold, tt and ff_hot (the events bench's two DC points, each at the corner's own temperature). The low-power curve was also 40 uV/K more PTAT than the full-rate one.

## Cause

Splitting the step by stage (a DC sweep of every stage voltage in both modes at tt) showed where it comes from:
- Q1's VEB falls by UT ln 4 within 2 mV, as it should.
- Stages 1 to 3 each lose 5 to 7 mV when their current drops by four. The loss is mostly non-PTAT (about -3.4 mV extrapolated to 0 K a stage).
- The steered stages 4 and 5 gain less level than UT ln 2 and UT ln 4 but more slope. Stage 5, whose up device runs at a sixteenth of its full-rate current, alone gave about -8 mV of non-PTAT step.

A PTAT knob (more steering) moves the step by a·T/300 and so cannot flatten it across the corners, which sit at -40, 27 and 125 C. With the first cut's stack, more steering met 5 mV at all three only for a of 10.3 to 10.55 mV, which leaves no margin at all.

## Attempts

All figures from scratch copies of the cells and `signoff sim` of one DC bench at the three corners (step at ss_cold, tt, ff_hot, in mV, low power less full rate). Rows up to 3 use the schematic core and the first cut generator.

| attempt | change | step | VREF at tt |
|---|---|---|---|
| first cut | | -13.0, -10.3, -9.0 | 1.272 |
| 1 | every SCCT device twice as wide | -8.5, -5.9, -3.0 | 1.254 |
| 1a | four times as wide | -4.5, -2.3, +4.7 | |
| 2 | as 1, up devices of stages 4 and 5 at L = 2 | -11.6, -7.1, -1.7 | full-rate slope +300 uV/K |
| 2a | as 1, up devices of stages 3 to 5 at L = 0.5 | -3.1, +1.0, +3.7 | 1.162 (under 1.20) |
| 3a | as 1, stage 5 up device at L = 0.5 | -6.6, -3.2, -0.9 | 1.230 |
| 3 | as 3a, stage 5 fed by nine units with seven steered (r5 x4.5) | -3.7, +0.4, +3.3 | 1.230 |
| 3, extracted | the same, core from its layout | -3.6, +0.5, +5.0 | 1.230 |
| 3, new generator | the same, with the reworked generator | +3.1, +2.9, +4.8 | 1.230 |
| 3b, built | stage 5 fed by eight units with six steered (r5 x4), extracted core, new generator | +0.3, -0.6, -0.1 | 1.230 |

Attempt 3b is built. The wider down devices run at about half the inversion level, so they lose less of their moderate-inversion excess in low power. The short stage-5 up device takes back about 3 mV of non-PTAT step. The reworked generator's low-power current is 26.8 nA against 25.5 nA before, a ratio of 3.74 rather than 3.94, which lifts Q1's VEB in low power by about 1.4 mV and flattens the step over temperature. The half step of steering (x4.5) was then too much and went back to x4. The eight stage-5 units come out of the VCORE injection (sixteen units down to twelve), so every down current and Q1's current stay as they were, and both groups split evenly about the mirror array's centre.

## Side effects and their fixes

- The doubled gates of stages 1 and 2 charge more slowly on a 10 us ramp, so S2 reached 1.93 V above S0 at ss, -40 C and 5.5 V (startup bench). The five start-up clamps went from W = 0.5, L = 4 to W = 8, L = 0.5, which holds it at 1.72 V.
- Full-rate TC at the best code rose from about 11 to about 16 ppm/C and low-power TC at that code from 38 to 49 ppm/C at tt. The smallest up-device VDS/UT fell from 7.07 to 6.04 (ff_hot).
