.subckt blora_ota VDD VSS INP INN OUT NG

* INPUT PAIR
* four W=8 L=4 units a side, in weak inversion
XIP1 MIR INP TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=1.16 as=1.16 pd=8.29 ps=8.29
XIP2 MIR INP TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=1.16 as=1.16 pd=8.29 ps=8.29
XIP3 MIR INP TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=1.16 as=1.16 pd=8.29 ps=8.29
XIP4 MIR INP TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=1.16 as=1.16 pd=8.29 ps=8.29
XIN1 OUT INN TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=1.16 as=1.16 pd=8.29 ps=8.29
XIN2 OUT INN TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=1.16 as=1.16 pd=8.29 ps=8.29
XIN3 OUT INN TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=1.16 as=1.16 pd=8.29 ps=8.29
XIN4 OUT INN TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=1.16 as=1.16 pd=8.29 ps=8.29

* MIRROR LOAD
* Eight W=4 L=8 units a side. Keep the load's W/L at least that of the tail: a load that
* cannot source half the tail current rails OUT low and latches the generator at tens of uA.
XLD1 MIR MIR VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=0.58 as=0.58 pd=4.29 ps=4.29
XLD2 MIR MIR VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=0.58 as=0.58 pd=4.29 ps=4.29
XLD3 MIR MIR VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=0.58 as=0.58 pd=4.29 ps=4.29
XLD4 MIR MIR VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=0.58 as=0.58 pd=4.29 ps=4.29
XLD5 MIR MIR VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=0.58 as=0.58 pd=4.29 ps=4.29
XLD6 MIR MIR VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=0.58 as=0.58 pd=4.29 ps=4.29
XLD7 MIR MIR VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=0.58 as=0.58 pd=4.29 ps=4.29
XLD8 MIR MIR VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=0.58 as=0.58 pd=4.29 ps=4.29
XLO1 OUT MIR VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=0.58 as=0.58 pd=4.29 ps=4.29
XLO2 OUT MIR VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=0.58 as=0.58 pd=4.29 ps=4.29
XLO3 OUT MIR VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=0.58 as=0.58 pd=4.29 ps=4.29
XLO4 OUT MIR VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=0.58 as=0.58 pd=4.29 ps=4.29
XLO5 OUT MIR VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=0.58 as=0.58 pd=4.29 ps=4.29
XLO6 OUT MIR VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=0.58 as=0.58 pd=4.29 ps=4.29
XLO7 OUT MIR VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=0.58 as=0.58 pd=4.29 ps=4.29
XLO8 OUT MIR VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=0.58 as=0.58 pd=4.29 ps=4.29

* TAIL
* four units from NG, tail = 4 I_B
XT1 TAIL NG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.29 as=0.29 pd=2.29 ps=2.29
XT2 TAIL NG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.29 as=0.29 pd=2.29 ps=2.29
XT3 TAIL NG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.29 as=0.29 pd=2.29 ps=2.29
XT4 TAIL NG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.29 as=0.29 pd=2.29 ps=2.29
.ends
