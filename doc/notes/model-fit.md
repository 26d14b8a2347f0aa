# Model: what the fit had to learn before it matched the transistors

The model bench (`scripts/model.tcl`, decks in `benches/model/`) fits the real-number model from block simulations and compares it with the whole reference over -40 to 125 C at the level the model chooses. The first working version missed by 2.2 mV in low power at tt. The figures below are from `signoff sim`-style runs of the bench at tt on the extracted core, each a step of the development on 2026-12-25.

## Glitches in the transistors' own sweep

The whole reference's `dc temp` sweep put the 80 C point 0.8 mV (full rate) and 2.2 mV (low power) above a smooth curve, while VCORE stayed smooth. An operating point at 80 C alone lay on the curve. The default tolerance (reltol 1e-3, about 1.2 mV at VREF) lets the buffer's output settle anywhere in that band once gmin stepping has been needed, and on the extracted core almost every point needs it.

A tighter tolerance (1e-5) in the sweep removed the glitch but made the first low-power point fail to the off state. The comparison deck now solves one operating point per temperature at reltol 1e-4, on the same 15 C grid plus 27 C. These points agree with reltol 1e-5 to 10 uV where both converge. The same glitch sits in the trim bench's sweeps, and the note on the DC sweep tolerance takes it up.

## Stage departures

The weak-inversion law UT ln(1 + r) with the drawn size ratio misses each stage by up to 30 mV (threshold and DIBL differences between the long down and short up devices) and by a code-dependent amount in stage 3. We tried, on the stack's block data at tt:
- one slope factor and offset per stage across both modes: 6.8 mV worst in stage 3;
- the EKV interpolation with fitted specific currents: 6.3 mV in stage 3, and the size ratio and a linear temperature term traded off against each other;
- a cubic in temperature per mode, with stage 3 taking weights on its logarithm and on ln(N), and stages 4 and 5 a body term in their source voltage: 0.05 mV at full rate but up to 0.46 mV in low power for stages 4 and 5.

The low-power residual was a temperature pattern common to every level. It followed the generator's current, which bends upward above 110 C in low power. A term in UT ln(I_unit) per stage, the inversion level, took it down to 0.08 mV.

## Ideal feeds

With ideal current sources at the architecture's unit counts, each block matched its fit, but the whole reference still differed by up to 0.7 mV in low power. The stage voltages in the reference differed from the block's by 0.2 to 0.4 mV in stages 4 and 5. Their mirror units drive nodes 0.6 V apart, and the units' output conductance moves the ratios by about 1%. The stack block now feeds the drawn stack and Q1 through W = 2, L = 4 units wired as the architecture says, with PB held at the generator's own gate voltage at each temperature. Behavioural current sources did not work for this either: ngspice does not step them with the independent sources, and the stack's operating point then failed to a solution of 1e8 V.

## Result

After these changes the largest error was 0.14 mV at full rate and 0.20 mV in low power at tt, 0.11 and 0.53 mV at ss_cold and 0.24 and 0.20 mV at ff_hot, in `signoff sim` runs of the bench and again in the CI run of b1abd6d, which the datasheet quotes.

## The core with half trim units

The core now feeds stage 3 from three fixed units and six half units (W = 1, L = 4), with a size ratio of 14, and stage 5 has an L = 1 up device and six small units (W = 0.42, L = 8) in its steered F5 group. The default code is level 3. In the model the level N (0 to 6) sets stage 3's up current to 3 + N h units and its down current to 27 + N h + s units, where h is the current of one trim unit and s that of the six small units together. The off trim units still return into S2, so Q1 and stage 1 carry 35 + 6 h + s units at every level, stage 2 carries 31 + 6 h + s, and stages 4 and 5 carry 24 + s and 20 + s.

The drawn shares (h = 0.5 and s about 0.6) are far from what the kit's models give for these sizes. The stack block therefore takes the six trim units and the F5 group from the extracted core, each group behind a 0 V source, and measures both shares against the mean F5 unit at every level, temperature and mode. The fit writes each share to the fit file as a cubic in temperature for each mode, and the Q1 block uses the same count of units. The shares at 27 C are:

| corner | h, full rate | h, low power | s, full rate | s, low power |
|---|---|---|---|---|
| tt | 0.863 | 1.011 | 1.363 | 1.957 |
| ss_cold | 0.895 | 1.055 | 1.396 | 2.043 |
| ff_hot | 1.083 | 1.275 | 1.782 | 2.801 |

Both fall with temperature (h from 0.92 to 0.82 at full rate at tt). A half unit's share also moves by 0.7% across the levels with its drain voltage, which differs between G3 and S2, and the cubics miss single points by up to 0.6%. A separate deck at tt, with every drain held at 1.3 V, gave shares within 1.5% of these. With the drawn shares in place of the measured ones, the stage fit's worst residual rose from 0.41 to 1.22 mV and the comparison at tt missed by 1.86 mV at full rate and 3.20 mV in low power.

No term of the stage fit had to change for the new sizes or for stage 5 at L = 1. The worst stage residual is 0.36 to 0.44 mV over the corners, against 0.08 mV before. At tt it lies in stage 3 in low power, and stages 4 and 5 fit to 0.1 mV.

We ran the bench twice at each corner, first with the generator as it was and then with the third diode in its gate surge clamp. With the third diode the model chooses a higher level at tt and ff_hot and both TCs fall, while the shares move by less than 0.005.

| generator | corner | chosen level | model TC, full rate (ppm/C) | transistors TC, full rate (ppm/C) | largest error, full rate (mV) | largest error, low power (mV) |
|---|---|---|---|---|---|---|
| two-diode clamp | tt | 1 | 16.6 | 16.1 | 0.17 | 0.44 |
| two-diode clamp | ss_cold | 1 | 19.3 | 18.8 | 0.18 | 0.48 |
| two-diode clamp | ff_hot | 2 | 20.4 | 20.0 | 0.37 | 0.24 |
| three-diode clamp | tt | 4 | 6.9 | 6.3 | 0.30 | 0.23 |
| three-diode clamp | ss_cold | 2 | 8.1 | 8.0 | 0.23 | 0.27 |
| three-diode clamp | ff_hot | 4 | 7.1 | 7.7 | 0.49 | 0.22 |

These figures are from `signoff sim signoff/blora.toml model --corner CORNER --samples 0 -j 1` at tt, ss_cold and ff_hot on commit d3d13ae plus the working tree, the first three before the generator's clamp change and the last three with it. The shares in the table above are from the second set. The comparison with the drawn shares was a scratch copy with h and s fixed at 0.5 and 0.6, run at tt with the earlier generator only.

The planted fault of the model bench was redrawn for the new core. With it applied and the core rebuilt, LVS still matched. Stage 3's down device then carries 27 + 6 h + s units at every level, and the bench at tt missed by 5.98 mV at full rate and 6.87 mV in low power at level 1 with the earlier generator, and by 2.27 and 2.55 mV at level 4 with the new clamp. The margin is smaller at the higher level, where fewer trim units are off.

## The frozen core

The frozen core feeds stage 3 from three fixed units and six full trim units (W = 2, L = 4), with a size ratio of 292/24. Its steered F5 group holds six units and three series pairs, each pair two W = 2, L = 4 devices in series from VDD to F5 with their gates on PB. The model keeps the unit counts of the core with half trim units, with h now the share of one full trim unit and s that of the three pairs together.

Magic leaves a pair's inner node unnamed and may swap drain and source, so the stack block finds each pair by its connections. An outer device joins F5 to a node that exactly one other PB device joins to VDD. The outer devices reach F5 through one 0 V source, and the pairs are measured against the mean F5 unit as the trim units are. Every device in the three groups must be a W = 2, L = 4 unit, or the bench stops. The shares at 27 C are:

| corner | h, full rate | h, low power | s, full rate | s, low power |
|---|---|---|---|---|
| tt | 1.011 | 1.001 | 1.424 | 1.531 |
| ss_cold | 1.013 | 1.000 | 1.438 | 1.542 |
| ff_hot | 1.013 | 1.005 | 1.394 | 1.493 |

A trim unit carries within 2% of a feed unit at every point. Its share falls by up to 1.1% from level 0 to level 6, as more units move their drains from S2 to G3, and the cubic misses single points by up to 0.55%. A pair carries just under half a unit at full rate and about 0.51 in low power, where its share also rises with temperature (1.51 at -40 C to 1.56 at 125 C at tt).

| corner | chosen level | model TC, full rate (ppm/C) | transistors TC, full rate (ppm/C) | largest error, full rate (mV) | largest error, low power (mV) |
|---|---|---|---|---|---|
| tt | 4 | 7.4 | 6.8 | 0.32 | 0.22 |
| ss_cold | 2 | 9.1 | 9.0 | 0.21 | 0.28 |
| ff_hot | 4 | 5.8 | 5.4 | 0.46 | 0.19 |

The worst stage residual is 0.29 to 0.31 mV over the corners. These figures are from `signoff sim signoff/blora.toml model --corner CORNER --samples 0 -j 1 --out build/model_CORNER` at tt, ss_cold and ff_hot on commit 9f9af2a plus the working tree. `make model CORNER=tt` on the same tree, with every block rebuilt, gave the same figures at tt and a grid of 56 curves, none over its TC limit.

The planted fault was redrawn for this core. The six off trim units return into S3 in both the schematic and the layout script. With it applied to commit 9f9af2a and the core rebuilt alone (`make layout-blora_core`), `signoff run signoff/blora_core.toml --only drc,lvs` passed DRC and LVS. The bench at tt, with the model changes above, again chose level 4 and missed by 2.73 mV at full rate and 2.78 mV in low power, 1.23 mV over the 1.5 mV limit. The reference lies above the model at every temperature, by 1.5 to 2.7 mV at full rate, and most at 125 C. At level 6 no trim unit is off and the fault has no effect.
