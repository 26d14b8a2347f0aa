BLORA core alone at the default trim code and full rate
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/blora_core.spice
.param vdd=3.3
.option num_threads=1

* SUPPLY AND BIAS
* PB comes from a mirror diode like the generator's, fed with the typical I_B
VSUP vdds 0 {vdd}
RSUP vdds vdd 10
XPREF pb pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
IB pb 0 100n

* PINS
* code 000111, full rate, enabled
RTB0 vdds tb0 1k
RTB1 vdds tb1 1k
RTB2 vdds tb2 1k
RTB3 0 tb3 1k
RTB4 0 tb4 1k
RTB5 0 tb5 1k
RTBB0 0 tbb0 1k
RTBB1 0 tbb1 1k
RTBB2 0 tbb2 1k
RTBB3 vdds tbb3 1k
RTBB4 vdds tbb4 1k
RTBB5 vdds tbb5 1k
RLP 0 lp 1k
RLPB vdds lpb 1k
RENAB 0 enab 1k

* CORE AND BUFFER INPUT LOAD
XCORE vdd 0 pb enab lp lpb tb0 tb1 tb2 tb3 tb4 tb5 tbb0 tbb1 tbb2 tbb3 tbb4 tbb5 vcore blora_core
CL vcore 0 100f

.control
set num_threads=1
op
let vcore_v = v(vcore)
if vcore_v > 1
  echo "vcore_v = $&vcore_v"
else
  echo "core: VCORE at $&vcore_v V is not the running state"
end
.endc
.end
