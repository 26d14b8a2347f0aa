.subckt blora_bias VDD VSS ENA ENA_B LP LP_B PB NG DA DB

* BRANCH FEEDS
* The current of branch B sets I_B through the triode, so its feed mismatch reaches I_B about
* three times: as the mirror ratio to the PB units, through the ratio of triode to gate diode
* current, and through the branch ratio in the degeneration voltage. Branch B gets 24 units.
* sixteen units, branch A
XPA1 DA PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XPA2 DA PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XPA3 DA PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XPA4 DA PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XPA5 DA PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XPA6 DA PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XPA7 DA PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XPA8 DA PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XPA9 DA PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XPA10 DA PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XPA11 DA PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XPA12 DA PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XPA13 DA PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XPA14 DA PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XPA15 DA PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XPA16 DA PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
* 24 units, branch B
XPB1 DB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XPB2 DB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XPB3 DB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XPB4 DB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XPB5 DB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XPB6 DB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XPB7 DB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XPB8 DB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XPB9 DB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XPB10 DB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XPB11 DB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XPB12 DB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XPB13 DB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XPB14 DB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XPB15 DB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XPB16 DB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XPB17 DB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XPB18 DB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XPB19 DB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XPB20 DB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XPB21 DB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XPB22 DB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XPB23 DB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XPB24 DB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5

* LIFTERS
* Diode lift of DA and DB for the OTA input range. XLB has twelve times the W/L of XLA for
* one and a half times its current, so the lifters add to the degeneration voltage as well as
* the pair.
* four units, W/L = 4 each
XLA1 DA DA XA VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=4 as=4 pd=17 ps=17
XLA2 DA DA XA VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=4 as=4 pd=17 ps=17
XLA3 DA DA XA VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=4 as=4 pd=17 ps=17
XLA4 DA DA XA VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=4 as=4 pd=17 ps=17
* sixteen units, W/L = 12 each
XLB1 DB DB XB VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=2 ad=12 as=12 pd=49 ps=49
XLB2 DB DB XB VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=2 ad=12 as=12 pd=49 ps=49
XLB3 DB DB XB VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=2 ad=12 as=12 pd=49 ps=49
XLB4 DB DB XB VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=2 ad=12 as=12 pd=49 ps=49
XLB5 DB DB XB VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=2 ad=12 as=12 pd=49 ps=49
XLB6 DB DB XB VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=2 ad=12 as=12 pd=49 ps=49
XLB7 DB DB XB VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=2 ad=12 as=12 pd=49 ps=49
XLB8 DB DB XB VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=2 ad=12 as=12 pd=49 ps=49
XLB9 DB DB XB VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=2 ad=12 as=12 pd=49 ps=49
XLB10 DB DB XB VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=2 ad=12 as=12 pd=49 ps=49
XLB11 DB DB XB VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=2 ad=12 as=12 pd=49 ps=49
XLB12 DB DB XB VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=2 ad=12 as=12 pd=49 ps=49
XLB13 DB DB XB VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=2 ad=12 as=12 pd=49 ps=49
XLB14 DB DB XB VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=2 ad=12 as=12 pd=49 ps=49
XLB15 DB DB XB VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=2 ad=12 as=12 pd=49 ps=49
XLB16 DB DB XB VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=2 ad=12 as=12 pd=49 ps=49

* PAIR
* XNB has twelve times the W/L of XNA. Both work near weak inversion, so the degeneration
* voltage (133 mV at tt) is close to PTAT and hardly depends on the current.
* four units, undegenerated diode
XNA1 XA XA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=4 as=4 pd=17 ps=17
XNA2 XA XA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=4 as=4 pd=17 ps=17
XNA3 XA XA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=4 as=4 pd=17 ps=17
XNA4 XA XA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=4 as=4 pd=17 ps=17
* sixteen units, degenerated diode
XNB1 XB XB S VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=2 ad=12 as=12 pd=49 ps=49
XNB2 XB XB S VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=2 ad=12 as=12 pd=49 ps=49
XNB3 XB XB S VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=2 ad=12 as=12 pd=49 ps=49
XNB4 XB XB S VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=2 ad=12 as=12 pd=49 ps=49
XNB5 XB XB S VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=2 ad=12 as=12 pd=49 ps=49
XNB6 XB XB S VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=2 ad=12 as=12 pd=49 ps=49
XNB7 XB XB S VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=2 ad=12 as=12 pd=49 ps=49
XNB8 XB XB S VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=2 ad=12 as=12 pd=49 ps=49
XNB9 XB XB S VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=2 ad=12 as=12 pd=49 ps=49
XNB10 XB XB S VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=2 ad=12 as=12 pd=49 ps=49
XNB11 XB XB S VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=2 ad=12 as=12 pd=49 ps=49
XNB12 XB XB S VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=2 ad=12 as=12 pd=49 ps=49
XNB13 XB XB S VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=2 ad=12 as=12 pd=49 ps=49
XNB14 XB XB S VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=2 ad=12 as=12 pd=49 ps=49
XNB15 XB XB S VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=2 ad=12 as=12 pd=49 ps=49
XNB16 XB XB S VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=2 ad=12 as=12 pd=49 ps=49

* TRIODE GATE BIAS
* The triode gate is a thin-oxide diode, so the triode overdrive follows the diode overdrive
* and the threshold drops out at every corner. The overdrive must stay several times the
* degeneration voltage, or the triode nears saturation and I_B turns sensitive to every ratio.
* eight unit feeds at full rate, 8 I_B
XPG1 GT PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XPG2 GT PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XPG3 GT PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XPG4 GT PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XPG5 GT PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XPG6 GT PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XPG7 GT PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XPG8 GT PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
* Low power adds 24 unit feeds through XSWG, so the diode keeps its full-rate current and
* overdrive while I_B falls by four. Off, GX rests at VDD and the units carry nothing.
XPX1 GX PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XPX2 GX PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XPX3 GX PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XPX4 GX PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XPX5 GX PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XPX6 GX PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XPX7 GX PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XPX8 GX PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XPX9 GX PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XPX10 GX PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XPX11 GX PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XPX12 GX PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XPX13 GX PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XPX14 GX PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XPX15 GX PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XPX16 GX PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XPX17 GX PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XPX18 GX PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XPX19 GX PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XPX20 GX PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XPX21 GX PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XPX22 GX PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XPX23 GX PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XPX24 GX PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XSWG GT LP_B GX VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
* lifts GT toward DA, so the gate feeds see about the drain voltage of the branch feeds
XLG GT GT G VSS sky130_fd_pr__nfet_g5v0d10v5 w=32 l=2 ad=16 as=16 pd=65 ps=65
* long diode, 8 I_B
XGD G G VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* SURGE CLAMP
* A supply step can push the gate feed to microamperes. This path takes the excess from G.
* Its knee sits one thick drop above the working G, and it takes about 7% of the diode
* current at ff, 125 C and nothing at tt or ss.
* thick diode, sets the knee
XCG G G C VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2 as=2 pd=9 ps=9
* short thin diode, tracks the XGD threshold
XCN C C VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* GATE SURGE FILTER
* In low power the start-up kick is as strong as at full rate, but the OTA tail that pulls PB
* back carries a quarter of the current. PB overshoots until every unit carries several times
* its running current, and the 32 gate feeds drive G to 1.81 V at ss, -40 C. A capacitor from
* G to XA slows G through that surge. XA settles with the first current and lifts G with it, so
* start-up is hardly slower. A 6.4 pF capacitor from G to VSS instead held G back and made
* full-rate start-up at 2.7 V, -40 C exceed 300 us.
* three 3.2 pF plates, 9.6 pF; two left G at 1.74 V in the worst of 30 mismatch samples
XCGA1 G XA sky130_fd_pr__cap_mim_m3_1 w=40 l=40
XCGA2 G XA sky130_fd_pr__cap_mim_m3_1 w=40 l=40
XCGA3 G XA sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* TRIODE SCCT
* full-rate degeneration, three units, sets I_B
XR1a S G R1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8.8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XR1b S G R1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8.8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XR1c S G R1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8.8 ad=0.145 as=0.145 pd=1.58 ps=1.58
* Low-power extension, shorted by XSW at full rate, three times the resistance of XR1. Keep
* it one device: an inner node of a shorted stack floats while G is low and misbehaves.
XR2 R1 G VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=13.3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
* Start-up and supply steps can push more current into branch B than the triode SCCT
* sinks. This diode then holds S near 1 V instead of letting it follow XB up.
XCLS S S VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=4 as=4 pd=17 ps=17
* low-power switch, on-resistance far below XR1
XSW R1 LP_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=4 as=4 pd=17 ps=17

* NMOS GATE LINE
* unit mirror device, NG branch
XPN NG PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
* unit diode, NG reference
XNG NG NG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5

* SUPPLY TRACKING
* Couple PB to VDD so it follows supply steps. The OTA pulls PB up with only its
* tail current, and a lagging PB drives every unit to microamperes. The same
* capacitance is the loop's dominant pole. At 3.2 pF the phase margin fell to 24
* degrees in low power at ff, 125 C, after the pair and lifters grew.
* four 3.2 pF plates, 12.8 pF
XCPB1 PB VDD sky130_fd_pr__cap_mim_m3_1 w=40 l=40
XCPB2 PB VDD sky130_fd_pr__cap_mim_m3_1 w=40 l=40
XCPB3 PB VDD sky130_fd_pr__cap_mim_m3_1 w=40 l=40
XCPB4 PB VDD sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* DISABLE
* PB pull-up, small switch
XOFFP PB ENA VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
* NG pull-down, small switch
XOFFN NG ENA_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
* triode gate pull-down, small switch
XOFFG G ENA_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
.ends
