# Core: what Magic extracts at the isolated p-well

The SCCT stack is drawn in one p-well of about 84 um x 92 um over a deep n-well of about 87 um x 95 um. An n-well ring over the deep n-well edge ties it to VDD, and a p-well tie ring, with a tie strip between every two stage rows, ties the p-well to S0.

## What is extracted

We ran `signoff extract signoff/blora_core.toml blora_core` on the built GDS and read build/extracted/blora_core.spice:
- The p-well comes out as its own net, S0. It carries every nfet_01v8 body and Q1's emitter, as in the schematic.
- Neither junction becomes a device. Magic's sky130 extraction rules define the ps2dn diode only under the photodiode marker and have no pw2dn device at all.
- Both junctions appear as well capacitance instead: 0.94 pF from S0 to VDD (p-well to deep n-well) and 1.32 pF from VDD to VSS (deep n-well and n-wells to substrate, the mirror n-well included).

## What LVS needs

The schematic must hold no diode at the deep n-well. The pw2dn junction was already left out of it. The ps2dn diode from VSS to VDD (XDDN) made LVS fail, because netgen found it in the schematic only, so it was taken out. Its leakage runs from VDD to VSS and touches no node of the core.

## How it simulates

The two capacitors do not enter the operating point, so the junction does not disturb it. The extracted core bench (`signoff sim signoff/blora_core.toml core --corner C`) gives:

| corner | extracted VCORE (V) | schematic VCORE (V) |
|---|---|---|
| tt | 1.2301 | 1.2301 |
| ss_cold | 1.2224 | 1.2307 |
| ff_hot | 1.2382 | 1.2294 |

The gap at ss_cold and ff_hot comes from how the stack fingers are binned, not from the well (see "Layout: finger binning moves VCORE at the slow and fast corners"). Note that the junction's leakage into S0 at 125 C (a few nA, estimated in "Core: the kit's p-well diode wrecks the stack's operating point") is simulated in neither netlist. In a transient, the 0.94 pF couples supply steps into S0, and only the extracted netlist carries it.
