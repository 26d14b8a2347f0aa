BLORA current generator alone: start-up after a 10 us supply ramp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/blora_startup.spice
.include cells/blora_bias.spice
.include cells/blora_ota.spice
.param vdd=3.3
.option num_threads=1

* SUPPLY
VSUP vdds 0 DC {vdd} PWL(0 0 10u {vdd})
RSUP vdds vdd 10

* PINS
* enabled, full rate, each through 1 kohm from a source that follows the supply
RENA vdds ena 1k
RENAB 0 enab 1k
RLP 0 lp 1k
RLPB vdds lpb 1k

* GENERATOR
XSTART vdd 0 enab pb ng run blora_startup
XBIAS vdd 0 ena enab lp lpb pb ng da db blora_bias
XOTA vdd 0 db da pb ng blora_ota

* LOADS
* One mirror unit on PB, its drain held near the level of a core feed. RUN drives the gates of
* the buffer enable's NAND in the control block.
XIB ib_drain pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
VIB ib_drain 0 1.5
XRUNN run_n run 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3
XRUNP run_p run vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3
VRUNN run_n 0 0
VRUNP run_p vdd 0

* RUNNING STATE
.nodeset v(pb)={vdd-1.06} v(ng)=0.8

.control
set num_threads=1

* RESULTS
* made before the first analysis, so they live in the constant plot and outlast it
let ib_dc = 0
let running = 0

* RUNNING STATE AT THE SAME CORNER
* Below 40 nA the generator is not in its running state (about 83 nA at ss, -40 C).
op
let ib_dc = i(VIB)
let running = ib_dc >= 40e-9
let ib_dc_na = ib_dc * 1e9
echo "ib_dc_na = $&ib_dc_na"

* RAMP
tran 0.2u 510u 0 0.5u
if running
  echo "window start_us 1 10e-6 510e-6 $&ib_dc 0.01" > windows.txt
  set wr_singlescale
  wrdata waves.txt i(VIB)
else
  echo "gen: the DC operating point is not the running state"
end
.endc
.end
