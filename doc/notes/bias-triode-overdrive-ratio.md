# Low-power collapse with a large degeneration voltage

With the pair and lifter ratios raised, the degeneration voltage across the triode SCCT grew from 43 to about 135 mV at tt. Full rate worked, but low power, made as before by the series extension XR2 alone, either collapsed or spread widely. In a scratch block bench (generator, OTA, start-up and one unit on PB) a triode of one W=0.5 L=17.5 device gave 50 nA at full rate and 0.5 nA in low power. With XR2 retuned for a divide by four, the 30-sample spread of I_B was 9% at full rate and 32% in low power.

The triode stays a resistor only while its overdrive is several times the degeneration voltage. The gate diode runs at a fixed multiple of I_B, so low power halves its overdrive, and the ratio of overdrive to degeneration fell from about 4 to 2. Near that point the triode approaches saturation, its current follows the same square law as the diode's, and I_B depends steeply on every current ratio and threshold around the loop. The first cut had a ratio near 9, so halving it did no harm.

The gate diode now keeps its full-rate current in low power. 24 extra unit feeds (XPX) join the eight full-rate feeds through the PMOS switch XSWG when LP is high, so G is the same in both modes (1.11 V and 1.13 V at tt) and XR2 only has to triple the triode resistance. The low-power spread in the block bench fell to 9 to 10%, and the divide is 3.7 to 3.9 at tt, ss_cold and ff_hot. The extra feeds cost about 0.4 uA in low power and nothing at full rate.
