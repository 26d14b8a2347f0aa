# Generator current spread under mismatch

In the first 30-sample mismatch run at tt the supply current of the whole reference ranged from 5.6 to 47 uA, and 8 samples fell below half of the typical current, so the trim bench voided them although their TC was between 5 and 12 ppm/C. The PB line moved by 150 mV from sample to sample.

The generator's current is set by the small difference voltage of its diode pair across the triode SCCT, so the mismatch of the single-unit branch feeds, lifters and pair devices, and the OTA's offset, enter the logarithm of I_B about threefold. We made every device of the generator four repeated units (branch feeds, lifters, pair, gate feed and gate diode, the triode SCCT and its low-power extension) and gave the OTA four units per device. Every current density is unchanged, so I_B, its low-power ratio and its supply rejection did not move. The generator and OTA now draw about 2.7 uA instead of 0.6 uA at full rate. The same 30 samples then ranged from 15.8 to 31.6 uA.

## First cut figures

With four units everywhere, the biasline bench gave σ/mean of I_B of 0.23 at full rate and 0.27 in low power (30 samples at tt, 39 to 148 nA at full rate). Samples 6, 27 and 29 of the trim bench left the running state somewhere in their sweeps, so tc_full_mismatch was met at exactly 0.90. A .noise run at tt gave 130 uVrms from 10 Hz to 100 kHz, 71% of the power from the generator and 18% from its OTA. The degeneration voltage was about 43 mV.

## Where the spread came from

We split the spread in a scratch block bench (generator, OTA, start-up and one W=2 L=4 unit on PB), with mismatch left on in one group of devices at a time. The kit draws only threshold mismatch, 12 mV um for pfet_g5v0d10v5, 8.2 for nfet_g5v0d10v5 and 3.4 for nfet_01v8.

| group | full rate | low power |
|---|---|---|
| branch feeds XPA, XPB | 19% | 23% |
| OTA load | 7.9% | 8.9% |
| measuring unit on PB | 7.1% | 8.7% |
| lifters | 6.8% | 6.5% |
| pair | 6.2% | 6.0% |
| OTA pair | 4.7% | 4.5% |
| gate feed, diode and clamp | 2.8% | 4.4% |

Two effects made the feeds dominant. The pair and lifters ran in moderate inversion (gm/ID near 17 per volt), so a current ratio error moved their gate voltages by about 60 mV per unit of the logarithm, while the matched lifters added nothing to the degeneration. And the current of branch B sets the triode current, so its mismatch reaches the PB units once as a mirror ratio and again through the ratio of triode to gate diode current. For a triode well below saturation I_B goes as the square of the degeneration voltage, so every offset reaches I_B doubled.

The measuring unit is the bench's own W=2 L=4 device on PB. Its threshold mismatch alone spreads I_B by about 6% at full rate and 7% in low power, where it works deeper in weak inversion. No generator change removes it.

## Rework

- Pair and lifters are wide (W/L = 4 on side A) and work near weak inversion. Side B has twelve times the W/L of side A in both the pair and the lifters, for two thirds of the current, so the degeneration voltage is 133 mV at tt and nearly PTAT.
- Branch A has 16 unit feeds and branch B 24. The triode is three W=0.5 L=8.8 devices.
- The gate diode is one W=0.5 L=20 device fed with 8 I_B. In low power, 24 more unit feeds are switched in (see bias-triode-overdrive-ratio.md).
- The OTA has four W=8 L=4 pair units and eight W=4 L=8 load units a side (see bias-ota-high-current-state.md for the load's W/L).
- Feeds made of W=4 L=8 devices (the same W/L, four times the area) were tried and dropped. They cut the spread, but their output conductance no longer matches the W=2 L=4 units, and the supply spread of I_B rose to 2.6% at full rate and 6.2% in low power in the block bench.

## Attempts

Each row is the biasline bench at tt with 30 samples (`signoff sim signoff/blora.toml biasline --corner tt --samples 30 -j 3`), with the core from its extraction for attempts 2 and 3. The noise is the noise bench at tt.

| attempt | change | σ/mean full rate | σ/mean low power | samples leaving the running state (trim) | noise (uVrms) |
|---|---|---|---|---|---|
| first cut | four units everywhere, schematic core | 0.23 | 0.27 | 3 | 130 |
| 1 | rework above, 16 feeds in branch B, two triode units, schematic core | 0.088 | 0.100 | not run | not run |
| 2 | 24 feeds in branch B, three triode units, 3.2 pF on PB | 0.0895 | 0.1005 | not run | 49.4 |
| 3 | attempt 2 with 12.8 pF on PB (bias-loop-margin.md) | 0.0869 | 0.0989 | not run | 47.7 |

The block bench with 90 samples gave 8.5% and 10.0% for attempt 1 and 7.4% and 8.8% for attempt 2. A further step to 32 feeds in branch B gave 7.9% and 9.5% there, no better within the scatter of the estimate, for another 0.8 uA at full rate, so we kept attempt 2. Attempt 3 changes no DC device, but the added capacitor instances shift the fixed-seed draws of every later device, so its samples differ from those of attempt 2. In low power the spread is held by the measuring unit (7.2%) and by the branch B feeds (about 4.5%), so the low-power row is met with little margin and can move by about 0.01 with any change of the netlist's device count.

The trim bench was not run on the mismatch samples of the reworked generator. With the lowest I_B of the 30 biasline samples at 83 nA (full rate) and 21 nA (low power), the supply current should stay near 80% of typical, well above the running-state floors at half of typical.

Typical currents at tt: I_B is 100.2 nA at full rate and 26.8 nA in low power at 2.7 V. The generator and OTA draw 5.4 uA at full rate and 2.1 uA in low power, against 3.0 and 0.77 uA before, so the supply current rises by about 2.4 and 1.3 uA.

## Measurement and CI figures

The biasline bench took I_B through one W=2 L=4 unit of its own, whose threshold mismatch alone spread it by about 7% in low power. No feed of the core is a single unit, so the bench now takes I_B as the mean of sixteen units on PB, which cuts that share by four. The rows judge this measurement. The CI run of commit 1507dde gave sigma/mean of 0.055 at full rate and 0.068 in low power, and all 30 trim samples at tt stayed in the running state and reached 80 ppm/C (best TC 20.1 to 24.9 ppm/C).
