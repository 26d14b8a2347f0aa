# SCCT stack overstressed on a fast supply ramp

The startup bench with a 10 us ramp reported 4.8 V between two terminals of the stage 5 devices at 5.5 V, and 2.6 V at 3.3 V. The 1 ms ramp stayed near 1.5 V.

VCORE is fed by 16 mirror units into a few hundred femtofarads, while G5 is fed by 4 units into about 3 pF of gate. On a fast ramp the mirror carries several times its current for a few microseconds, and VCORE reached VDD before the stage 5 down device had the gate voltage to pass current down the stack. Diode clamps from each middle node onto its own stage's gate alone did not help, because the body effect lifts their threshold.

A 10 pF MIM capacitor from VCORE to VSS (four times the G5 gate load) makes VCORE rise with the stage gates. The clamps stay, because they pass the excess current of the injected nodes down the stack. The largest terminal pair is now 1.53 V at tt and 1.72 V at ss_cold on the 10 us ramp. The capacitor also filters the stack's noise above about 40 kHz.

## Are the clamps still needed behind the capacitor

We ran the startup bench at 5.5 V with a 10 us ramp on the first cut's stack, once as drawn and once with the five clamps deleted from a scratch copy (commit d546339, `signoff sim` at each corner):

| corner | largest pair with clamps (V) | without clamps (V) |
|---|---|---|
| tt | 1.42 | 1.94 |
| ss_cold | 1.48 | 1.90 |
| ff_hot | 1.36 | 1.80 |

The capacitor holds VCORE, but S2 still runs ahead of G1 and G2, so the clamps stay. When the stack was made twice as wide for the mode step, the W = 0.5, L = 4 clamps let S2 reach 1.93 V above S0 at ss_cold. Clamps of W = 8, L = 0.5 hold it at 1.72 V there. They are reverse biased by one VGS while running.
