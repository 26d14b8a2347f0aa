BLORA model fit: SCCT stage voltages fed as the architecture wires the mirror, every level and mode
.include @HEADER@
.option num_threads=1
* a millivolt is a tenth of a percent, so the default tolerance is too coarse for the fit
.option reltol=1e-5

* STACK AND Q1 AS DRAWN
@STACK@
@Q1@

* MIRROR
* PB is held at the generator's own gate voltage at each temperature, so that every unit
* carries what it carries in the reference, with its drain at the node that it feeds.
VSUP vdd 0 @VDD@
VPB pb 0 2
XP1a g1 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XP1b g1 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XP1c g1 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XP1d g1 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XP2a g2 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XP2b g2 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XP2c g2 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XP2d g2 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XP3a g3 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XP3b g3 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XP3c g3 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5

* MEASURED GROUPS AS EXTRACTED
* The six trim units, the six F5 units and the three series pairs on F5 each reach their node
* through a 0 V source. No node may take the name of a control vector (t0, unit), because after
* op the node voltages hide those vectors, so the trim nodes are TR0 to TR5.
@MIRROR@
VH0 h0 tr0 0
VH1 h1 tr1 0
VH2 h2 tr2 0
VH3 h3 tr3 0
VH4 h4 tr4 0
VH5 h5 tr5 0
VF5U f5_unit f5 0
VF5P f5_pairs f5 0

* trim switches: level N turns the first N trim units onto G3, the others return into S2
XON0 g3 on0 tr0 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XON1 g3 on1 tr1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XON2 g3 on2 tr2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XON3 g3 on3 tr3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XON4 g3 on4 tr4 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XON5 g3 on5 tr5 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XOFF0 s2 off0 tr0 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XOFF1 s2 off1 tr1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XOFF2 s2 off2 tr2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XOFF3 s2 off3 tr3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XOFF4 s2 off4 tr4 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XOFF5 s2 off5 tr5 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
VON0 on0 0 0
VON1 on1 0 0
VON2 on2 0 0
VON3 on3 0 0
VON4 on4 0 0
VON5 on5 0 0
VOFF0 off0 0 0
VOFF1 off1 0 0
VOFF2 off2 0 0
VOFF3 off3 0 0
VOFF4 off4 0 0
VOFF5 off5 0 0

* stage 4: two fixed units, two steered into S4 in low power
XP4a g4 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XP4b g4 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XF4a f4 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XF4b f4 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XG4 g4 lp f4 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XS4 s4 lpb f4 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3

* stage 5: two fixed units, and the F5 group above steered into VCORE in low power
XP5a g5 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XP5b g5 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XG5 g5 lp f5 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XS5 vcore lpb f5 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
VLP lp 0 0
VLPB lpb 0 @VDD@

* VCORE injection, twelve units
XV01 vcore pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XV02 vcore pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XV03 vcore pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XV04 vcore pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XV05 vcore pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XV06 vcore pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XV07 vcore pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XV08 vcore pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XV09 vcore pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XV10 vcore pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XV11 vcore pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XV12 vcore pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5

.control
set num_threads=1
@UNIT@
let supply = @VDD@
foreach m 0 1
  let low_power = $m
  let level_lp = supply * low_power
  let level_lpb = supply * (1 - low_power)
  alter VLP dc = $&level_lp
  alter VLPB dc = $&level_lpb
  foreach level 0 1 2 3 4 5 6
    let on = $level
    let i = 0
    while i <= 5
      let level_on = supply * (i ge on)
      let level_off = supply * (i lt on)
      alter VON$&i dc = $&level_on
      alter VOFF$&i dc = $&level_off
      let i = i + 1
    end
    let t = -40
    while t <= 125
      option temp = $&t
      let x = (t + 273.15 - t0) / t0
      let unit = exp((1 - low_power) * (a0_0 + a1_0*x + a2_0*x*x + a3_0*x*x*x + a4_0*x*x*x*x + a5_0*x*x*x*x*x) + low_power * (a0_1 + a1_1*x + a2_1*x*x + a3_1*x*x*x + a4_1*x*x*x*x + a5_1*x*x*x*x*x))
      let vsg = (1 - low_power) * (b0_0 + b1_0*x + b2_0*x*x + b3_0*x*x*x + b4_0*x*x*x*x + b5_0*x*x*x*x*x) + low_power * (b0_1 + b1_1*x + b2_1*x*x + b3_1*x*x*x + b4_1*x*x*x*x + b5_1*x*x*x*x*x)
      let gate = supply - vsg
      alter VPB dc = $&gate
      op
      let v1 = v(s1) - v(s0)
      let v2 = v(s2) - v(s1)
      let v3 = v(s3) - v(s2)
      let v4 = v(s4) - v(s3)
      let v5 = v(vcore) - v(s4)
      let u1 = v(g1) - v(s1)
      let u5 = v(g5) - v(vcore)
      echo "stack $m $level $&t $&unit $&v1 $&v2 $&v3 $&v4 $&v5 $&u1 $&u5"
      let each_unit = i(VF5U) / 6
      let trim_share = (i(VH0) + i(VH1) + i(VH2) + i(VH3) + i(VH4) + i(VH5)) / 6 / each_unit
      let pair_share = i(VF5P) / each_unit
      echo "share $m $level $&t $&trim_share $&pair_share"
      let t = t + 15
    end
  end
end
.endc
.end
