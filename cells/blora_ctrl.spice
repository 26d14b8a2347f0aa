.subckt blora_ctrl VDD VSS EN MODE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 RUN ENA ENA_B LP LP_B
+ BENA BENA_B TB0 TB1 TB2 TB3 TB4 TB5 TBB0 TBB1 TBB2 TBB3 TBB4 TBB5

* ENABLE
* first inverter long so a slow pin edge draws little crowbar current
XNE1 ENA_B EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPE1 ENA_B EN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* drives the pull-up gates of PB and the kick, so a little wider
XNE2 ENA ENA_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPE2 ENA ENA_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* BUFFER ENABLE
* The buffer waits for RUN, the start-up timer's sign that the generator carries current.
* Enabled on a supply ramp before that, its second stage dragged VREF up with VDD.
* NAND of ENA and RUN, long devices since RUN rises slowly
XNB1 BENA_B ENA NBX VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.145 pd=2.58 ps=1.29
XNB2 NBX RUN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.145 as=0.29 pd=1.29 ps=2.58
XPB1 BENA_B ENA VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.145 as=0.29 pd=1.29 ps=2.58
XPB2 BENA_B RUN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.145 as=0.29 pd=1.29 ps=2.58
* output inverter
XNB3 BENA BENA_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB3 BENA BENA_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* MODE
XNM1 LP_B MODE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPM1 LP_B MODE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNM2 LP LP_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPM2 LP LP_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* TRIM
* static switch gates only, so minimum drive
XNT01 TBB0 TRIM0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPT01 TBB0 TRIM0 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNT02 TB0 TBB0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPT02 TB0 TBB0 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNT11 TBB1 TRIM1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPT11 TBB1 TRIM1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNT12 TB1 TBB1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPT12 TB1 TBB1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNT21 TBB2 TRIM2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPT21 TBB2 TRIM2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNT22 TB2 TBB2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPT22 TB2 TBB2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNT31 TBB3 TRIM3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPT31 TBB3 TRIM3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNT32 TB3 TBB3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPT32 TB3 TBB3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNT41 TBB4 TRIM4 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPT41 TBB4 TRIM4 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNT42 TB4 TBB4 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPT42 TB4 TBB4 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNT51 TBB5 TRIM5 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPT51 TBB5 TRIM5 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNT52 TB5 TBB5 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPT52 TB5 TBB5 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
