.subckt blora_buffer VDD VSS PB ENA ENA_B INP INN OUT

* Devices are written as drawn, one instance a finger. Fingers in a shared diffusion carry half
* of each strip beside them, so their ad, as, pd and ps are those halves.

* BIAS FEED FROM PB
* 2 units, 200 nA into the NMOS diode, side by side on one VDD strip between end dummies
XPF1 FEED PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.29 as=0.29 pd=2.29 ps=2.29
XPF2 FEED PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.29 as=0.29 pd=2.29 ps=2.29
* feed switch, off with ENA_B high
XPFS NB ENA_B FEED VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* NMOS unit diode, 200 nA, the middle row of the tail array between two dummies
XND NB NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.29 as=0.29 pd=2.29 ps=2.29
* NB pull-down, off state
XNBS NB ENA_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* TAIL
* 10 units, 2 uA, the pair's thermal noise sets this; two rows of five about the diode row
XNT1 TAIL NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.29 as=0.29 pd=2.29 ps=2.29
XNT2 TAIL NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.29 as=0.29 pd=2.29 ps=2.29
XNT3 TAIL NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.29 as=0.29 pd=2.29 ps=2.29
XNT4 TAIL NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.29 as=0.29 pd=2.29 ps=2.29
XNT5 TAIL NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.29 as=0.29 pd=2.29 ps=2.29
XNT6 TAIL NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.29 as=0.29 pd=2.29 ps=2.29
XNT7 TAIL NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.29 as=0.29 pd=2.29 ps=2.29
XNT8 TAIL NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.29 as=0.29 pd=2.29 ps=2.29
XNT9 TAIL NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.29 as=0.29 pd=2.29 ps=2.29
XNT10 TAIL NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.29 as=0.29 pd=2.29 ps=2.29

* INPUT PAIR
* INN is a port so the loop can be broken in a bench, tie it to OUT at the load
* W=60 L=3 a side: wide for weak inversion and low VGS at ss cold, no longer because its
* drain and source capacitance cost phase margin. Drawn ABBA as two fingers of W=30 a side,
* which keeps each finger in the model bin of the single device (W of 20 um and more).
XN1A G2 INP TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=30 l=3 ad=4.35 as=4.35 pd=30.29 ps=30.29
XN2A MIR INN TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=30 l=3 ad=4.35 as=4.35 pd=30.29 ps=30.29
XN2B MIR INN TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=30 l=3 ad=4.35 as=4.35 pd=30.29 ps=30.29
XN1B G2 INP TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=30 l=3 ad=4.35 as=4.35 pd=30.29 ps=30.29

* MIRROR LOAD
* W=4 L=8 a side: moderate inversion, so its gm and noise stay below the pair's, short
* enough to keep the mirror pole above 5 MHz. Drawn as two fingers of W=2 a side, crossed
* over two rows; the narrower bin moved the phase margin by less than 0.3 degrees.
XP3A MIR MIR VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.29 as=0.29 pd=2.29 ps=2.29
XP4A G2 MIR VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.29 as=0.29 pd=2.29 ps=2.29
XP4B G2 MIR VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.29 as=0.29 pd=2.29 ps=2.29
XP3B MIR MIR VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.29 as=0.29 pd=2.29 ps=2.29

* SECOND STAGE
* W=200 L=1, weak inversion at 15 uA for the most gm per gate capacitance, as sixteen
* fingers of W=12.5
XP6A OUT G2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=12.5 l=1 ad=1.8125 as=1.8125 pd=12.79 ps=12.79
XP6B OUT G2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=12.5 l=1 ad=1.8125 as=1.8125 pd=12.79 ps=12.79
XP6C OUT G2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=12.5 l=1 ad=1.8125 as=1.8125 pd=12.79 ps=12.79
XP6D OUT G2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=12.5 l=1 ad=1.8125 as=1.8125 pd=12.79 ps=12.79
XP6E OUT G2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=12.5 l=1 ad=1.8125 as=1.8125 pd=12.79 ps=12.79
XP6F OUT G2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=12.5 l=1 ad=1.8125 as=1.8125 pd=12.79 ps=12.79
XP6G OUT G2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=12.5 l=1 ad=1.8125 as=1.8125 pd=12.79 ps=12.79
XP6H OUT G2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=12.5 l=1 ad=1.8125 as=1.8125 pd=12.79 ps=12.79
XP6I OUT G2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=12.5 l=1 ad=1.8125 as=1.8125 pd=12.79 ps=12.79
XP6J OUT G2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=12.5 l=1 ad=1.8125 as=1.8125 pd=12.79 ps=12.79
XP6K OUT G2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=12.5 l=1 ad=1.8125 as=1.8125 pd=12.79 ps=12.79
XP6L OUT G2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=12.5 l=1 ad=1.8125 as=1.8125 pd=12.79 ps=12.79
XP6M OUT G2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=12.5 l=1 ad=1.8125 as=1.8125 pd=12.79 ps=12.79
XP6N OUT G2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=12.5 l=1 ad=1.8125 as=1.8125 pd=12.79 ps=12.79
XP6O OUT G2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=12.5 l=1 ad=1.8125 as=1.8125 pd=12.79 ps=12.79
XP6P OUT G2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=12.5 l=1 ad=1.8125 as=1.8125 pd=12.79 ps=12.79
* 15 uA, 75 units by ratio but narrower, as the wide device at higher VDS carries 16 % more
* per width than the diode. W=130 as five fingers of W=26, in the bin of the single device.
XN7A OUT NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=26 l=4 ad=3.77 as=3.77 pd=26.29 ps=26.29
XN7B OUT NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=26 l=4 ad=3.77 as=3.77 pd=26.29 ps=26.29
XN7C OUT NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=26 l=4 ad=3.77 as=3.77 pd=26.29 ps=26.29
XN7D OUT NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=26 l=4 ad=3.77 as=3.77 pd=26.29 ps=26.29
XN7E OUT NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=26 l=4 ad=3.77 as=3.77 pd=26.29 ps=26.29

* MILLER CAPACITOR
* 11 pF, unity gain near 250 kHz with the pair's gm. Stacked to fit over the devices: four
* cap_mim_m3_1 units (G2 on top) under four cap_mim_m3_2 units (OUT on top), each upper unit
* 0.4 um narrower so that it just covers the contacts of the unit below. 11.05 pF in all, as
* the single plate.
XCC1 G2 OUT sky130_fd_pr__cap_mim_m3_1 w=26.33 l=26.33
XCC2 G2 OUT sky130_fd_pr__cap_mim_m3_1 w=26.33 l=26.33
XCC3 G2 OUT sky130_fd_pr__cap_mim_m3_1 w=26.33 l=26.33
XCC4 G2 OUT sky130_fd_pr__cap_mim_m3_1 w=26.33 l=26.33
XCS1 OUT G2 sky130_fd_pr__cap_mim_m3_2 w=25.93 l=25.93
XCS2 OUT G2 sky130_fd_pr__cap_mim_m3_2 w=25.93 l=25.93
XCS3 OUT G2 sky130_fd_pr__cap_mim_m3_2 w=25.93 l=25.93
XCS4 OUT G2 sky130_fd_pr__cap_mim_m3_2 w=25.93 l=25.93

* OFF STATE
* G2 to VDD turns the second stage off, the Miller capacitor is left charged to VDD
XPG2 G2 ENA VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* discharges the 100 pF load
XNOS OUT ENA_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends blora_buffer
