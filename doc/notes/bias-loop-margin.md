# Generator loop margin after the pair grew

With the reworked pair, lifters and OTA and the first-cut 3.2 pF on PB, the loop bench gave a generator phase margin of 52 and 37 degrees at tt (full rate and low power), 57 and 43 at ss_cold and 40 and 24 at ff_hot. The first cut had 85 to 90 degrees everywhere. The unity-gain frequency was 217 kHz at tt, full rate.

The large side-B lifters and pair put more than a picofarad on DB and XB, and the OTA's mirror node carries sixteen W=4 L=8 gates. Their poles sit a few hundred kHz up and fall by four in low power, while the dominant pole at PB stayed where it was.

We made the PB capacitor XCPB four 3.2 pF plates (12.8 pF). The unity-gain frequency fell to 77 kHz at tt, full rate, and the margin is now 76 and 70 degrees at tt, 79 and 73 at ss_cold and 70 and 63 at ff_hot (full rate and low power). Halving the OTA load instead (four units a side, with 7.2 pF on PB) gave 53 degrees at worst and a larger offset, so we kept the full load.
