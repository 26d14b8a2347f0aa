# Second operating point with a long-load OTA

To cut the offset of the generator OTA we tried a pair of W=16 L=8 and mirror loads of W=4 L=20 (first tried L=32, which is outside the kit's 20 um limit and fails to load). With the old bias cell, the DC sweep in bias_dc.sp then settled at PB = 0.36 V and I_B = 22 uA at 3.3 V. S sat on the XCLS clamp near 1.1 V and G on the XCG clamp at 1.76 V. The weak point at 100 nA still existed, but only with a nodeset and only at 2.7 V. The sweep jumped to the high state as the supply rose.

With the OTA railed low, DA stays above DB at large currents, so the loop asks for still more current. We went back to the old OTA. Any later OTA change must be checked with a supply sweep that starts from the weak point, and with the start-up bench.

Larger devices in the bias cell alone, with the old OTA, cut the mismatch spread of the whole-reference supply current from 5.6 to 47 uA down to 16.7 to 40.9 uA (30 samples, tt). Those devices were a composite feed of 4 x 4 series units, W=8 L=16 lifters and W=4 L=8 pair units. But I_B rose to 123 nA, the supply spread to 12.7% and the low-power divide to 5.9. The series feeds no longer match the single-unit gate feed XPG1 to XPG4, which brings back the effect described in bias-gate-feed-clm.md. That change was reverted too.

## Cause

The high state belongs to the OTA's load, not to the pair. The tail is mirrored from NG, so it grows with the loop's current. Once the tail asks for more than the PMOS load can source at its largest VSG, the output side cannot follow the input and OUT is pulled low whatever DA and DB do. Low OUT is low PB, so the state holds itself. The original loads have the W/L of the tail (four W=2 L=4 units), and they source about as much as the tail sinks at PB near 0. Loads of W=2 L=16 have a quarter of that. In a scratch block bench started from PB = 0.3 V, the old OTA with only the loads lengthened to L=16 settled at 27 uA a unit, and the same OTA with the loads kept at W/L = 0.5 returned to 100 nA.

The reworked OTA keeps the load's W/L at twice the tail's (eight W=4 L=8 units a side) and gets its lower offset from area. The generator with large pair and lifter ratios was checked the same way at tt, ss_cold and ff_hot, from PB = 0.3 V with DA and DB near 2.9 V, and came back to the working point each time.
