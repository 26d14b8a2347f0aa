# Layout: finger binning moves VCORE at the slow and fast corners

The extracted core and its schematic agree at tt and part by about 8 mV at the other two corners. The core bench (`signoff sim signoff/blora_core.toml core --corner C`, with and without `--schematic`) gave:

| corner | extracted (V) | schematic (V) | difference (mV) |
|---|---|---|---|
| tt | 1.2301 | 1.2301 | 0.0 |
| ss_cold | 1.2224 | 1.2307 | -8.3 |
| ff_hot | 1.2382 | 1.2294 | +8.8 |

Magic extracts each finger as a device of its own (W = 2 or 16 um), while the schematic writes each stack device as one instance with nf (for example w=256 nf=128). ngspice picks the model bin from the instance's total width. A single nfet_01v8 test at ss and -40 C showed it: w=256 l=0.5 nf=128 ran in the bin for 7 um to 1 mm (nshort_model.6), while 128 fingers of w=2 ran in the bin for 1 to 3 um (nshort_model.30), with 11 mV more threshold and 22% less current at the same bias. The bins agree at tt and differ in their corner shifts.

A copy of the schematic with one instance per finger gave the extracted figures to within 0.1 mV at all three corners, so wiring plays no part. The drawn fingers are the real devices, so the extracted figures are the ones to trust.

The schematic was not changed here. It would match the layout at every corner with one repeated instance per finger (no m=). Until then, every schematic figure at ss_cold and ff_hot that rests on the stack carries this error.
