.subckt blora_bias VDD VSS ENA ENA_B LP LP_B PB NG DA DB

* Devices are written as drawn, one instance a finger. Fingers in a shared diffusion carry half
* of each strip beside them, so their ad, as, pd and ps are those halves.

* BRANCH FEEDS
* The current of branch B sets I_B through the triode, so its feed mismatch reaches I_B about
* three times: as the mirror ratio to the PB units, through the ratio of triode to gate diode
* current, and through the branch ratio in the degeneration voltage. Branch B gets 24 units.
* sixteen units, branch A
XPA1 DA PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPA2 DA PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPA3 DA PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPA4 DA PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPA5 DA PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPA6 DA PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPA7 DA PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPA8 DA PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPA9 DA PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPA10 DA PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPA11 DA PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPA12 DA PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPA13 DA PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPA14 DA PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPA15 DA PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPA16 DA PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 24 units, branch B
XPB1 DB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB2 DB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB3 DB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB4 DB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB5 DB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB6 DB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB7 DB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB8 DB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB9 DB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB10 DB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB11 DB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB12 DB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB13 DB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB14 DB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB15 DB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB16 DB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB17 DB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB18 DB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB19 DB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB20 DB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB21 DB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB22 DB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB23 DB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB24 DB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* LIFTERS
* Diode lift of DA and DB for the OTA input range. XLB has twelve times the W/L of XLA for
* one and a half times its current, so the lifters add to the degeneration voltage as well as
* the pair.
* four units, W/L = 4 each
XLA1 DA DA XA VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=1.16 as=1.16 pd=8.29 ps=8.29
XLA2 DA DA XA VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=1.16 as=1.16 pd=8.29 ps=8.29
XLA3 DA DA XA VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=1.16 as=1.16 pd=8.29 ps=8.29
XLA4 DA DA XA VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=1.16 as=1.16 pd=8.29 ps=8.29
* sixteen units, W/L = 12 each
XLB1 DB DB XB VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=2 ad=3.48 as=3.48 pd=24.29 ps=24.29
XLB2 DB DB XB VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=2 ad=3.48 as=3.48 pd=24.29 ps=24.29
XLB3 DB DB XB VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=2 ad=3.48 as=3.48 pd=24.29 ps=24.29
XLB4 DB DB XB VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=2 ad=3.48 as=3.48 pd=24.29 ps=24.29
XLB5 DB DB XB VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=2 ad=3.48 as=3.48 pd=24.29 ps=24.29
XLB6 DB DB XB VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=2 ad=3.48 as=3.48 pd=24.29 ps=24.29
XLB7 DB DB XB VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=2 ad=3.48 as=3.48 pd=24.29 ps=24.29
XLB8 DB DB XB VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=2 ad=3.48 as=3.48 pd=24.29 ps=24.29
XLB9 DB DB XB VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=2 ad=3.48 as=3.48 pd=24.29 ps=24.29
XLB10 DB DB XB VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=2 ad=3.48 as=3.48 pd=24.29 ps=24.29
XLB11 DB DB XB VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=2 ad=3.48 as=3.48 pd=24.29 ps=24.29
XLB12 DB DB XB VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=2 ad=3.48 as=3.48 pd=24.29 ps=24.29
XLB13 DB DB XB VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=2 ad=3.48 as=3.48 pd=24.29 ps=24.29
XLB14 DB DB XB VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=2 ad=3.48 as=3.48 pd=24.29 ps=24.29
XLB15 DB DB XB VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=2 ad=3.48 as=3.48 pd=24.29 ps=24.29
XLB16 DB DB XB VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=2 ad=3.48 as=3.48 pd=24.29 ps=24.29

* PAIR
* XNB has twelve times the W/L of XNA. Both work near weak inversion, so the degeneration
* voltage (133 mV at tt) is close to PTAT and hardly depends on the current.
* four units, undegenerated diode
XNA1 XA XA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=1.16 as=1.16 pd=8.29 ps=8.29
XNA2 XA XA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=1.16 as=1.16 pd=8.29 ps=8.29
XNA3 XA XA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=1.16 as=1.16 pd=8.29 ps=8.29
XNA4 XA XA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=1.16 as=1.16 pd=8.29 ps=8.29
* sixteen units, degenerated diode
XNB1 XB XB S VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=2 ad=3.48 as=3.48 pd=24.29 ps=24.29
XNB2 XB XB S VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=2 ad=3.48 as=3.48 pd=24.29 ps=24.29
XNB3 XB XB S VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=2 ad=3.48 as=3.48 pd=24.29 ps=24.29
XNB4 XB XB S VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=2 ad=3.48 as=3.48 pd=24.29 ps=24.29
XNB5 XB XB S VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=2 ad=3.48 as=3.48 pd=24.29 ps=24.29
XNB6 XB XB S VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=2 ad=3.48 as=3.48 pd=24.29 ps=24.29
XNB7 XB XB S VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=2 ad=3.48 as=3.48 pd=24.29 ps=24.29
XNB8 XB XB S VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=2 ad=3.48 as=3.48 pd=24.29 ps=24.29
XNB9 XB XB S VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=2 ad=3.48 as=3.48 pd=24.29 ps=24.29
XNB10 XB XB S VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=2 ad=3.48 as=3.48 pd=24.29 ps=24.29
XNB11 XB XB S VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=2 ad=3.48 as=3.48 pd=24.29 ps=24.29
XNB12 XB XB S VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=2 ad=3.48 as=3.48 pd=24.29 ps=24.29
XNB13 XB XB S VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=2 ad=3.48 as=3.48 pd=24.29 ps=24.29
XNB14 XB XB S VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=2 ad=3.48 as=3.48 pd=24.29 ps=24.29
XNB15 XB XB S VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=2 ad=3.48 as=3.48 pd=24.29 ps=24.29
XNB16 XB XB S VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=2 ad=3.48 as=3.48 pd=24.29 ps=24.29

* TRIODE GATE BIAS
* The triode gate is a thin-oxide diode, so the triode overdrive follows the diode overdrive
* and the threshold drops out at every corner. The overdrive must stay several times the
* degeneration voltage, or the triode nears saturation and I_B turns sensitive to every ratio.
* eight unit feeds at full rate, 8 I_B
XPG1 GT PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPG2 GT PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPG3 GT PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPG4 GT PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPG5 GT PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPG6 GT PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPG7 GT PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPG8 GT PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Low power adds 24 unit feeds through XSWG, so the diode keeps its full-rate current and
* overdrive while I_B falls by four. Off, GX rests at VDD and the units carry nothing.
XPX1 GX PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPX2 GX PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPX3 GX PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPX4 GX PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPX5 GX PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPX6 GX PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPX7 GX PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPX8 GX PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPX9 GX PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPX10 GX PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPX11 GX PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPX12 GX PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPX13 GX PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPX14 GX PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPX15 GX PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPX16 GX PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPX17 GX PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPX18 GX PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPX19 GX PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPX20 GX PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPX21 GX PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPX22 GX PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPX23 GX PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPX24 GX PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSWG GT LP_B GX VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* lifts GT toward DA, so the gate feeds see about the drain voltage of the branch feeds
XLG GT GT G VSS sky130_fd_pr__nfet_g5v0d10v5 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
* long diode, 8 I_B
XGD G G VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* SURGE CLAMP
* A supply step can push the gate feed to microamperes. This path takes the excess from G.
* Its knee sits one thick and two thin drops above VSS. With a single thin drop the clamp
* took current at the working G above about 100 C at every corner and bent I_B down at the
* hot end.
* thick diode, sets the knee
XCG G G C VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* two short thin diodes in one diffusion, track the XGD threshold
XCN C C C2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.145 pd=2.58 ps=1.29
XCN2 C2 C2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.145 as=0.29 pd=1.29 ps=2.58

* GATE SURGE FILTER
* In low power the start-up kick is as strong as at full rate, but the OTA tail that pulls PB
* back carries a quarter of the current. PB overshoots until every unit carries several times
* its running current, and the 32 gate feeds drive G to 1.81 V at ss, -40 C. A capacitor from
* G to XA slows G through that surge. XA settles with the first current and lifts G with it, so
* start-up is hardly slower. A 6.4 pF capacitor from G to VSS instead held G back and made
* full-rate start-up at 2.7 V, -40 C exceed 300 us.
* 9.6 pF, 9.68 pF at tt; 6.4 pF left G at 1.74 V in the worst of 30 mismatch samples. Three
* stacked units, each a cap_mim_m3_1 with G on top and XA on metal 3 under a cap_mim_m3_2 of
* the same size with XA on top, so that XA shields G on both sides.
XCGA1 G XA sky130_fd_pr__cap_mim_m3_1 w=29.75 l=26.8
XCGA2 G XA sky130_fd_pr__cap_mim_m3_1 w=29.75 l=26.8
XCGA3 G XA sky130_fd_pr__cap_mim_m3_1 w=29.75 l=26.8
XCGB1 XA G sky130_fd_pr__cap_mim_m3_2 w=29.75 l=26.8
XCGB2 XA G sky130_fd_pr__cap_mim_m3_2 w=29.75 l=26.8
XCGB3 XA G sky130_fd_pr__cap_mim_m3_2 w=29.75 l=26.8

* TRIODE SCCT
* full-rate degeneration, three units, sets I_B
XR1a S G R1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8.8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XR1b S G R1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8.8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XR1c S G R1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8.8 ad=0.145 as=0.145 pd=1.58 ps=1.58
* Low-power extension, shorted by XSW at full rate, about three times the resistance of XR1.
* Its length sets the mode ratio of I_B to 4.0 at tt (3.58 at ss_cold, 4.20 at ff_hot). That
* spread offsets the core's mode step. An XR1-wide device held the ratio within 1% of 4 at the
* corners but moved VREF in low power 5.8 mV below full rate at ss_cold. Keep it one device:
* an inner node of a shorted stack floats while G is low and misbehaves.
XR2 R1 G VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=13.82 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
* Start-up and supply steps can push more current into branch B than the triode SCCT
* sinks. This diode then holds S near 1 V instead of letting it follow XB up.
XCLS S S VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* low-power switch, on-resistance far below XR1
XSW R1 LP_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* NMOS GATE LINE
* unit mirror device, NG branch
XPN NG PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* unit diode, NG reference
XNG NG NG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SUPPLY TRACKING
* Couple PB to VDD so it follows supply steps. The OTA pulls PB up with only its
* tail current, and a lagging PB drives every unit to microamperes. The same
* capacitance is the loop's dominant pole. At 3.2 pF the phase margin fell to 24
* degrees in low power at ff, 125 C, after the pair and lifters grew.
* 12.8 pF, 12.91 pF at tt, as six stacked units with PB on the middle plate
XCPB1 PB VDD sky130_fd_pr__cap_mim_m3_1 w=19.78 l=26.8
XCPB2 PB VDD sky130_fd_pr__cap_mim_m3_1 w=19.78 l=26.8
XCPB3 PB VDD sky130_fd_pr__cap_mim_m3_1 w=19.78 l=26.8
XCPB4 PB VDD sky130_fd_pr__cap_mim_m3_1 w=19.78 l=26.8
XCPB5 PB VDD sky130_fd_pr__cap_mim_m3_1 w=19.78 l=26.8
XCPB6 PB VDD sky130_fd_pr__cap_mim_m3_1 w=19.78 l=26.8
XCPS1 VDD PB sky130_fd_pr__cap_mim_m3_2 w=19.78 l=26.8
XCPS2 VDD PB sky130_fd_pr__cap_mim_m3_2 w=19.78 l=26.8
XCPS3 VDD PB sky130_fd_pr__cap_mim_m3_2 w=19.78 l=26.8
XCPS4 VDD PB sky130_fd_pr__cap_mim_m3_2 w=19.78 l=26.8
XCPS5 VDD PB sky130_fd_pr__cap_mim_m3_2 w=19.78 l=26.8
XCPS6 VDD PB sky130_fd_pr__cap_mim_m3_2 w=19.78 l=26.8

* DISABLE
* PB pull-up, small switch
XOFFP PB ENA VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* NG pull-down, small switch
XOFFN NG ENA_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.145 pd=2.58 ps=1.29
* triode gate pull-down, small switch
XOFFG G ENA_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.145 pd=2.58 ps=1.29
.ends
