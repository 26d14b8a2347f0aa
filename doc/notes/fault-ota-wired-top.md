# Planted fault: OTA inputs swapped, no longer caught

Once the benches took the top level from `benches/include/blora_wired.inc`, the planted fault that swaps the OTA's inputs in `cells/blora.spice` stopped reaching any bench. The patched file was read by nothing the row simulates, so vref_typ stayed met and the fault check failed in CI.

The generated include is the depth at which a designer's change to the top level takes effect, so the fault now builds with `make wires`, which writes the include again from the patched `cells/blora.spice`. With that build the reference leaves its running state and vref_typ prints no figure, so the row fails and the fault is caught.
