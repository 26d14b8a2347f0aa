BLORA control block alone: output levels over input patterns, each output loaded as at the top level
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/blora_ctrl.spice
.param vdd=3.3
.option num_threads=1

* SUPPLY
VSUP vdds 0 {vdd}
RSUP vdds vdd 10

* PATTERNS
* Five patterns of 4 us each, sampled 0.1 us before the next one starts.
*   pattern   EN MODE RUN TRIM0..TRIM5
*   1         0  0    0   000000
*   2         1  1    1   111111
*   3         1  0    0   010101
*   4         0  1    1   101010
*   5         1  0    1   110000   (running state, default code)
* Together they drive every output both ways and give the buffer enable all four input pairs.
VENW enw 0 PWL(0 0 4u 0 4.01u 1 8u 1 8.01u 1 12u 1 12.01u 0 16u 0 16.01u 1)
VMODEW modew 0 PWL(0 0 4u 0 4.01u 1 8u 1 8.01u 0 12u 0 12.01u 1 16u 1 16.01u 0)
VRUNW runw 0 PWL(0 0 4u 0 4.01u 1 8u 1 8.01u 0 12u 0 12.01u 1 16u 1 16.01u 1)
VT0W t0w 0 PWL(0 0 4u 0 4.01u 1 8u 1 8.01u 0 12u 0 12.01u 1 16u 1 16.01u 1)
VT1W t1w 0 PWL(0 0 4u 0 4.01u 1 8u 1 8.01u 1 12u 1 12.01u 0 16u 0 16.01u 1)
VT2W t2w 0 PWL(0 0 4u 0 4.01u 1 8u 1 8.01u 0 12u 0 12.01u 1 16u 1 16.01u 0)
VT3W t3w 0 PWL(0 0 4u 0 4.01u 1 8u 1 8.01u 1 12u 1 12.01u 0 16u 0 16.01u 0)
VT4W t4w 0 PWL(0 0 4u 0 4.01u 1 8u 1 8.01u 0 12u 0 12.01u 1 16u 1 16.01u 0)
VT5W t5w 0 PWL(0 0 4u 0 4.01u 1 8u 1 8.01u 1 12u 1 12.01u 0 16u 0 16.01u 0)

* PINS
* each input follows the supply through 1 kohm, as from a pad driver on VDD
BEN en_drv 0 V = v(vdds) * v(enw)
BMODE mode_drv 0 V = v(vdds) * v(modew)
BRUN run_drv 0 V = v(vdds) * v(runw)
BT0 trim0_drv 0 V = v(vdds) * v(t0w)
BT1 trim1_drv 0 V = v(vdds) * v(t1w)
BT2 trim2_drv 0 V = v(vdds) * v(t2w)
BT3 trim3_drv 0 V = v(vdds) * v(t3w)
BT4 trim4_drv 0 V = v(vdds) * v(t4w)
BT5 trim5_drv 0 V = v(vdds) * v(t5w)
REN en_drv en 1k
RMODE mode_drv mode 1k
RRUN run_drv run 1k
RT0 trim0_drv trim0 1k
RT1 trim1_drv trim1 1k
RT2 trim2_drv trim2 1k
RT3 trim3_drv trim3 1k
RT4 trim4_drv trim4 1k
RT5 trim5_drv trim5 1k

XDUT vdd 0 en mode trim0 trim1 trim2 trim3 trim4 trim5 run ena ena_b lp lp_b
+ bena bena_b tb0 tb1 tb2 tb3 tb4 tb5 tbb0 tbb1 tbb2 tbb3 tbb4 tbb5 blora_ctrl

* LOADS
* The gates that each output drives in the blocks' netlists, as the same devices with drain,
* source and body on their own rail. Every output also carries 30 fF, above the largest route
* load that the macro's extraction gives any of them (21 fF on ENA_B).
* ENA: the generator's PB pull-up
XLENA1 vdd ena vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
CLENA ena 0 30f
* ENA_B: the start-up's clear, timer feed and kick switches, the generator's NG and G
* pull-downs, and the core's VCORE switch
XLENAB1 0 ena_b 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XLENAB2 vdd ena_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.5 as=0.5 pd=3 ps=3
XLENAB3 0 ena_b 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XLENAB4 0 ena_b 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XLENAB5 0 ena_b 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XLENAB6 0 ena_b 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3
CLENAB ena_b 0 30f
* LP: the core's stage 4 and 5 steering switches
XLLP1 vdd lp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XLLP2 vdd lp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
* LP_B: the generator's gate feed and triode switches, the core's steering switches
XLLPB1 vdd lp_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XLLPB2 0 lp_b 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=4 as=4 pd=17 ps=17
XLLPB3 vdd lp_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XLLPB4 vdd lp_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
CLLP lp 0 30f
CLLPB lp_b 0 30f
* BENA: the buffer's G2 pull-up
XLBENA1 vdd bena vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
CLBENA bena 0 30f
* BENA_B: the buffer's feed switch, NB pull-down and output discharge
XLBENAB1 vdd bena_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XLBENAB2 0 bena_b 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XLBENAB3 0 bena_b 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
CLBENAB bena_b 0 30f
* TB0..TB5 and TBB0..TBB5: one trim switch of the core each
XLTB0 vdd tb0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XLTB1 vdd tb1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XLTB2 vdd tb2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XLTB3 vdd tb3 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XLTB4 vdd tb4 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XLTB5 vdd tb5 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XLTBB0 vdd tbb0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XLTBB1 vdd tbb1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XLTBB2 vdd tbb2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XLTBB3 vdd tbb3 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XLTBB4 vdd tbb4 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XLTBB5 vdd tbb5 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
CLTB0 tb0 0 30f
CLTBB0 tbb0 0 30f
CLTB1 tb1 0 30f
CLTBB1 tbb1 0 30f
CLTB2 tb2 0 30f
CLTBB2 tbb2 0 30f
CLTB3 tb3 0 30f
CLTBB3 tbb3 0 30f
CLTB4 tb4 0 30f
CLTBB4 tbb4 0 30f
CLTB5 tb5 0 30f
CLTBB5 tbb5 0 30f

.control
set num_threads=1

* PATTERN STEPS
* Linearized on a 10 ns grid, so that sample k of a pattern ending at t is index t / 10 ns.
tran 10n 20u
linearize

* LEVELS
* An output is wrong when it lies more than 10% of VDD from the rail that its inputs call for.
let band = 0.1 * v(vdd)
let wrong_ena = abs(v(ena) - v(vdd) * v(enw)) gt band
let wrong_enab = abs(v(ena_b) - v(vdd) * (1 - v(enw))) gt band
let wrong_bena = abs(v(bena) - v(vdd) * v(enw) * v(runw)) gt band
let wrong_benab = abs(v(bena_b) - v(vdd) * (1 - v(enw) * v(runw))) gt band
let wrong_lp = abs(v(lp) - v(vdd) * v(modew)) gt band
let wrong_lpb = abs(v(lp_b) - v(vdd) * (1 - v(modew))) gt band
let wrong_trim = abs(v(tb0) - v(vdd) * v(t0w)) gt band
let wrong_trim = wrong_trim + (abs(v(tb1) - v(vdd) * v(t1w)) gt band)
let wrong_trim = wrong_trim + (abs(v(tb2) - v(vdd) * v(t2w)) gt band)
let wrong_trim = wrong_trim + (abs(v(tb3) - v(vdd) * v(t3w)) gt band)
let wrong_trim = wrong_trim + (abs(v(tb4) - v(vdd) * v(t4w)) gt band)
let wrong_trim = wrong_trim + (abs(v(tb5) - v(vdd) * v(t5w)) gt band)
let wrong_trim = wrong_trim + (abs(v(tbb0) - v(vdd) * (1 - v(t0w))) gt band)
let wrong_trim = wrong_trim + (abs(v(tbb1) - v(vdd) * (1 - v(t1w))) gt band)
let wrong_trim = wrong_trim + (abs(v(tbb2) - v(vdd) * (1 - v(t2w))) gt band)
let wrong_trim = wrong_trim + (abs(v(tbb3) - v(vdd) * (1 - v(t3w))) gt band)
let wrong_trim = wrong_trim + (abs(v(tbb4) - v(vdd) * (1 - v(t4w))) gt band)
let wrong_trim = wrong_trim + (abs(v(tbb5) - v(vdd) * (1 - v(t5w))) gt band)
let wrong_all = wrong_ena + wrong_enab + wrong_bena + wrong_benab + wrong_lp + wrong_lpb + wrong_trim

* COUNT OVER THE PATTERNS
let wrong_outputs = 0
foreach index 390 790 1190 1590 1990
  let wrong_outputs = wrong_outputs + wrong_all[$index]
  let at_us = time[$index] * 1e6
  let here = wrong_all[$index]
  echo "ctrl: $&here wrong outputs at $&at_us us"
end
if length(time) = 2001
  echo "wrong_outputs = $&wrong_outputs"
else
  echo "ctrl: the transient did not reach the last pattern"
end
.endc
.end
