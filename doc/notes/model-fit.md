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
