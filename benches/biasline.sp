BLORA generator current from 2.7 to 5.5 V in both modes
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/blora_ctrl.spice
.include cells/blora_startup.spice
.include cells/blora_bias.spice
.include cells/blora_ota.spice
.include cells/blora_core.spice
.include cells/blora_buffer.spice
.param vdd=3.3 lp=0 level=3
.include benches/include/harness.inc
.include benches/include/open_top.inc
.nodeset v(pb)={vdd-1.06} v(ng)=0.8 v(vcore)=1.24 v(vref)=1.24
VSUP vdds 0 {vdd}
VENW enw 0 1
VMODEW modew 0 0
* I_B is the mean of sixteen unit mirror devices on PB, drains held at a core-like level.
* A single unit's own threshold mismatch spread it by 7% in low power, which no feed of the
* core sees, since each feed is several units.
XIB1 ib_drain pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XIB2 ib_drain pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XIB3 ib_drain pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XIB4 ib_drain pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XIB5 ib_drain pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XIB6 ib_drain pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XIB7 ib_drain pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XIB8 ib_drain pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XIB9 ib_drain pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XIB10 ib_drain pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XIB11 ib_drain pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XIB12 ib_drain pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XIB13 ib_drain pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XIB14 ib_drain pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XIB15 ib_drain pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XIB16 ib_drain pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
VIB ib_drain 0 1.5
* high in a mismatch sample, whose rows take I_B at 2.7 V only, so its sweeps stop at 2.9 V
VMCFLAG mc_flag 0 {MC_MM_SWITCH}
.option num_threads=1
* KLU and 0.2 V steps keep the sweep short on the extracted core, where most points need gmin stepping
.option klu

.control
set num_threads=1

* RESULTS
let ok_full = 0
let spread_full = 0
let ib_full_na = 0
let sample = 0
let stop = 5.5
dc VSUP 2.7 2.9 0.2
let sample = vecmax(v(mc_flag)) > 0.5
if sample
  let stop = 2.9
end
dc VSUP 2.7 $&stop 0.2
let ib_full = i(VIB) / 16
let ok_full = (vecmin(-i(VSUP)) >= v(iq_floor_full)[0]) & (vecmin(v(vcore)) >= 1)
let spread_full = (vecmax(ib_full) - vecmin(ib_full)) / mean(ib_full) * 100
let ib_full_na = ib_full[0] * 1e9
alter VMODEW dc = 1
dc VSUP 2.7 $&stop 0.2
let ib_low = i(VIB) / 16
let ok_low = (vecmin(-i(VSUP)) >= v(iq_floor_low)[0]) & (vecmin(v(vcore)) >= 1)
let spread_low = (vecmax(ib_low) - vecmin(ib_low)) / mean(ib_low) * 100
let ib_low_na = ib_low[0] * 1e9
let ib_spread_pct = spread_full
if spread_low > spread_full
  let ib_spread_pct = spread_low
end
echo "ib_full_na = $&ib_full_na"
echo "ib_low_na = $&ib_low_na"
if ok_full & ok_low & (sample = 0)
  echo "ib_spread_pct = $&ib_spread_pct"
end
if (ok_full & ok_low) = 0
  echo "biasline: a point of the sweep is not the running state"
end
.endc
.end
