.subckt blora_ota VDD VSS INP INN OUT NG

* INPUT PAIR
* four W=8 L=4 units a side, in weak inversion
XIP1 MIR INP TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17
XIP2 MIR INP TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17
XIP3 MIR INP TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17
XIP4 MIR INP TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17
XIN1 OUT INN TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17
XIN2 OUT INN TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17
XIN3 OUT INN TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17
XIN4 OUT INN TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17

* MIRROR LOAD
* Eight W=4 L=8 units a side. Keep the load's W/L at least that of the tail: a load that
* cannot source half the tail current rails OUT low and latches the generator at tens of uA.
XLD1 MIR MIR VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=2 as=2 pd=9 ps=9
XLD2 MIR MIR VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=2 as=2 pd=9 ps=9
XLD3 MIR MIR VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=2 as=2 pd=9 ps=9
XLD4 MIR MIR VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=2 as=2 pd=9 ps=9
XLD5 MIR MIR VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=2 as=2 pd=9 ps=9
XLD6 MIR MIR VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=2 as=2 pd=9 ps=9
XLD7 MIR MIR VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=2 as=2 pd=9 ps=9
XLD8 MIR MIR VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=2 as=2 pd=9 ps=9
XLO1 OUT MIR VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=2 as=2 pd=9 ps=9
XLO2 OUT MIR VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=2 as=2 pd=9 ps=9
XLO3 OUT MIR VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=2 as=2 pd=9 ps=9
XLO4 OUT MIR VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=2 as=2 pd=9 ps=9
XLO5 OUT MIR VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=2 as=2 pd=9 ps=9
XLO6 OUT MIR VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=2 as=2 pd=9 ps=9
XLO7 OUT MIR VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=2 as=2 pd=9 ps=9
XLO8 OUT MIR VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=2 as=2 pd=9 ps=9

* TAIL
* four units from NG, tail = 4 I_B
XT1 TAIL NG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XT2 TAIL NG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XT3 TAIL NG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XT4 TAIL NG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
.ends
