.subckt blora_startup VDD VSS ENA_B PB NG RUN

* RELEASE TIMER
* RUN is high while the loop carries current
* unit mirror of the running current, charges RUN
XCH RUN PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* quarter-unit sink from NG, loses to XCH while current runs
XSK RUN NG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=16 ad=0.58 as=0.29 pd=4.58 ps=2.29
* timer capacitor, about 0.13 pF
XCK RUN VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8
* discharge on disable
XCLR RUN ENA_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.145 pd=2.58 ps=1.29

* KICK CONTROL
* long enable device, limits the detector current to about 10 uA at 5.5 V
XDE DS ENA_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Wide detector: its subthreshold current still lifts KG when RUN is left high
* after a supply dip.
XDT KG RUN DS VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* kick mirror diode, takes the detector current
XKC KG KG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* unit KG pull-down from NG
XKD KG NG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.29 pd=4.58 ps=2.29
* KG pull-down on disable
XKOFF KG ENA_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* KICK
* One twentieth of XKC, about 0.1 to 0.5 uA. A stronger kick drove every PB
* unit to several microamperes on enable and overstressed the triode gate.
XK PB KG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=10 ad=0.29 as=0.145 pd=2.58 ps=1.29
.ends
