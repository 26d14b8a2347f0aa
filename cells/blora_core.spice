.subckt blora_core VDD VSS PB ENA_B LP LP_B TB0 TB1 TB2 TB3 TB4 TB5
+ TBB0 TBB1 TBB2 TBB3 TBB4 TBB5 VCORE

* PNP
* carries every stack current, about 10.6 I_U at full rate
XQ1 VSS VSS S0 sky130_fd_pr__pnp_05v5_W3p40L3p40

* SCCT STACK
* Down fingers are W=16 L=4, four squares each. Up fingers are W=2 L=0.5 (four squares) or
* W=4 L=1 (four squares), so r is a finger ratio times a current ratio.
* The down device is made long on purpose: its lower threshold (halo) cancels the drain-induced
* shift of the up device, which otherwise adds about 33 mV of non-PTAT voltage a stage.
* Stages 1 and 2 use L=0.5 up devices, which overshoot that cancellation a little and bring
* VCORE down by about 40 mV.
* Down devices are twice the first cut's width. At IC near 0.2 they lose less of their
* moderate-inversion excess when low power quarters the current, so the mode step shrinks.
* Up sizes set ln(1 + r) near 4.3 a stage.
* stage 1, 10.6 I_U down, r = 136
XMD1 S1 G1 S0 S0 sky130_fd_pr__nfet_01v8 w=160 l=4 nf=10 ad=46.4 as=46.4 pd=320.58 ps=320.58
XMU1 G1 G1 S1 S0 sky130_fd_pr__nfet_01v8 w=256 l=0.5 nf=128 ad=74.24 as=74.24 pd=512.58 ps=512.58
* stage 2, 9.6 I_U down, r = 123
XMD2 S2 G2 S1 S0 sky130_fd_pr__nfet_01v8 w=160 l=4 nf=10 ad=46.4 as=46.4 pd=320.58 ps=320.58
XMU2 G2 G2 S2 S0 sky130_fd_pr__nfet_01v8 w=256 l=0.5 nf=128 ad=74.24 as=74.24 pd=512.58 ps=512.58
* Stage 3, the trimmed stage, 28.4 + n I_B down for n trim lines high. Its size ratio of 12.2
* puts the corners at levels 3 and 4, where a step is 7 to 11 ppm/C.
XMD3 S3 G3 S2 S0 sky130_fd_pr__nfet_01v8 w=96 l=4 nf=6 ad=27.84 as=27.84 pd=192.58 ps=192.58
XMU3 G3 G3 S3 S0 sky130_fd_pr__nfet_01v8 w=292 l=1 nf=73 ad=84.68 as=84.68 pd=584.58 ps=584.58
* stage 4, 6.35 I_U down, r = 87
XMD4 S4 G4 S3 S0 sky130_fd_pr__nfet_01v8 w=96 l=4 nf=6 ad=27.84 as=27.84 pd=192.58 ps=192.58
XMU4 G4 G4 S4 S0 sky130_fd_pr__nfet_01v8 w=328 l=1 nf=82 ad=95.12 as=95.12 pd=656.58 ps=656.58
* Stage 5, 5.35 I_U down, r = 62. The up device is W=4 L=1 rather than W=2 L=0.5: the L=0.5
* stages bend the stack voltage concave, and this one at L=1 takes about 0.4 mV out of the bow
* of VREF(T). Half the down width keeps the size ratio. Low power then loses about 3 mV more
* of its level here, which the series pairs on F5 give back.
XMD5 VCORE G5 S4 S0 sky130_fd_pr__nfet_01v8 w=48 l=4 nf=3 ad=13.92 as=13.92 pd=96.58 ps=96.58
XMU5 G5 G5 VCORE S0 sky130_fd_pr__nfet_01v8 w=328 l=1 nf=82 ad=95.12 as=95.12 pd=656.58 ps=656.58

* START-UP CLAMPS
* VCORE and the middle nodes fed from the mirror charge far faster than the large gates of the
* stages below them, so on a 10 us supply ramp the stack ran up to VDD and put 4.8 V across a
* stage. Each clamp is a diode from a middle node onto its own stage's gate, which passes the
* excess current down the stack. Running, it is reverse biased by one VGS.
* Short and wide: behind the doubled stack gates, W=0.5 L=4 clamps let S2 reach 1.93 V above
* S0 at ss, -40 C and 5.5 V; these hold it to 1.72 V in the schematic and 1.52 V as drawn.
XCL5 VCORE VCORE G5 S0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCL4 S4 S4 G4 S0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCL3 S3 S3 G3 S0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCL2 S2 S2 G2 S0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCL1 S1 S1 G1 S0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* VCORE FILTER
* About 10 pF, four times the gate load of G5, so that on a supply ramp VCORE and G5 rise
* together from their 16- and 4-unit feeds. It also filters the stack's noise above 40 kHz.
XCF VCORE VSS sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* ISOLATED P-WELL
* p-well 84 um x 92 um around 628 fingers, deep n-well 87 um x 95 um, as drawn
* The p-well to deep n-well junction is left out: the kit's pw2dn model carries a series
* resistance that ngspice turns into a near short on S0. Its leakage at 125 C is a few nA
* into S0, under 0.2% of the Q1 current.
* The deep n-well to substrate junction (VDD to VSS) is left out too. Magic extracts neither
* junction as a device, only as well capacitance, so LVS needs both out of the netlist.

* MIRROR, STAGES 1 AND 2
* four units each, I_U
XMP1a G1 PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XMP1b G1 PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XMP1c G1 PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XMP1d G1 PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XMP2a G2 PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XMP2b G2 PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XMP2c G2 PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XMP2d G2 PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5

* MIRROR, STAGE 3 AND TRIM
* Three units always on and six trim units, so stage 3's up current is (3 + n) I_B. A step
* then changes it by a third to an eighth, where one unit on one fixed unit changed it by half.
XMP3a G3 PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XMP3b G3 PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XMP3c G3 PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
* An off unit dumps into S2, so stage 2, stage 1 and Q1 currents do not depend on the code
* and the mirror device stays saturated with no charge kick on a code change.
* unit W=2 L=4, switches W=1 L=0.5 (100 nA, drop a few mV)
XMT0 T0 PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XST0 G3 TBB0 T0 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XSD0 S2 TB0 T0 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMT1 T1 PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XST1 G3 TBB1 T1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XSD1 S2 TB1 T1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMT2 T2 PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XST2 G3 TBB2 T2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XSD2 S2 TB2 T2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMT3 T3 PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XST3 G3 TBB3 T3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XSD3 S2 TB3 T3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMT4 T4 PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XST4 G3 TBB4 T4 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XSD4 S2 TB4 T4 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMT5 T5 PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XST5 G3 TBB5 T5 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XSD5 S2 TB5 T5 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3

* MIRROR, STAGES 4 AND 5 WITH LP STEERING
* Low power steers two of four units into S4 (r4 x2), and the F5 group (six units and the
* series pairs below, about 7.4 of 9.4 units) into VCORE (r5 about x4.7).
* The PTAT beyond the nominal ln 4 makes up for the moderate-inversion share that the stack
* loses when every current drops by four. Stage 5 has eight units rather than four, so that
* its feed and the VCORE injection split into even, common-centroid groups.
* unit W=2 L=4, switches W=1 L=0.5
XMP4a G4 PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XMP4b G4 PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XMF4a F4 PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XMF4b F4 PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XSG4 G4 LP F4 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XSS4 S4 LP_B F4 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMP5a G5 PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XMP5b G5 PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XMF5a F5 PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XMF5b F5 PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XMF5c F5 PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XMF5d F5 PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XMF5e F5 PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XMF5f F5 PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
* Three pairs of units in series on F5, about half a unit each, steer a little more into VCORE
* in low power. With stage 5's up device at L=1 the step between modes reached -10.8 mV at
* ff_hot and 125 C, and these bring it to about -4 mV. Each series unit also tilts low power
* against full rate. Narrow devices lifted the step with less tilt, but their models draw up
* to 40% of their current from the substrate at ff and 5 V.
XMF5a1 F5A PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMF5a2 F5 PB F5A VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMF5b1 F5B PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMF5b2 F5 PB F5B VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMF5c1 F5C PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMF5c2 F5 PB F5C VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSG5 G5 LP F5 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XSS5 VCORE LP_B F5 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3

* MIRROR, VCORE INJECTION
* twelve units, 3 I_U
XMV00 VCORE PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XMV01 VCORE PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XMV02 VCORE PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XMV03 VCORE PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XMV04 VCORE PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XMV05 VCORE PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XMV06 VCORE PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XMV07 VCORE PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XMV08 VCORE PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XMV09 VCORE PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XMV10 VCORE PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XMV11 VCORE PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5

* DISABLE
* Holds VCORE at VSS while PB is at VDD so the buffer input is defined.
XMEN VCORE ENA_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3

.ends blora_core
