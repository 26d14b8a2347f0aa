bias generator loop phase margin
.include cells/blora_bias.spice
.include cells/blora_ota.spice
.include cells/blora_startup.spice
.option num_threads=1
.param vdd=3.3
.param mode=0 cpb=1p

* SUPPLY AND CONTROLS
VSUP sup 0 {vdd}
RSUP sup vdd 10
EENA ena_src 0 sup 0 1
ELP lp_src 0 sup 0 {mode}
ELPB lpb_src 0 sup 0 {1-mode}
RENA ena_src ena 1k
RENAB 0 ena_b 1k
RLP lp_src lp 1k
RLPB lpb_src lp_b 1k

* BLOCKS
XBIAS vdd 0 ena ena_b lp lp_b pb ng da db blora_bias
XOTA vdd 0 db da out ng blora_ota

* LOOP PROBE
VPRB pb out dc 0 ac 0
IINJ 0 pb dc 0 ac 0
XSTART vdd 0 ena_b pb ng run blora_startup

* PB LOAD
VLOAD load 0 1.5
XL1 load pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XL2 load pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XL3 load pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XL4 load pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XL5 load pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XL6 load pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XL7 load pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XL8 load pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XL9 load pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XL10 load pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XL11 load pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XL12 load pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XL13 load pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XL14 load pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XL15 load pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XL16 load pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XL17 load pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XL18 load pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XL19 load pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XL20 load pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XL21 load pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XL22 load pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XL23 load pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XL24 load pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XL25 load pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XL26 load pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XL27 load pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XL28 load pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XL29 load pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XL30 load pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XL31 load pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XL32 load pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XL33 load pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XL34 load pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XL35 load pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XL36 load pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XL37 load pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XL38 load pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XL39 load pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XL40 load pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
CPB pb 0 {cpb}

.control
set num_threads=1

* PB CAPACITANCE: 1 pF nominal, then 0.5 and 3 pF
foreach c 1p 0.5p 3p
  set tag = ""
  if $c = 0.5p
    set tag = "_cpb_0p5"
  end
  if $c = 3p
    set tag = "_cpb_3p"
  end
  foreach m 0 1
    alterparam mode=$m
    alterparam cpb=$c
    reset

* RUNNING STATE
* at least half of the typical I_B (100 nA full rate, 25 nA low power)
    op
    let ib_na = 1e9*i(vload)/40
    let floor_na = 50
    if $m = 1
      let floor_na = 12.5
    end
    if ib_na ge floor_na
      set running = 1
    else
      set running = 0
    end
    destroy $curplot

    alter VPRB ac = 1
    alter IINJ ac = 0
    ac dec 20 10 100meg
    set pv = $curplot
    alter VPRB ac = 0
    alter IINJ ac = 1
    ac dec 20 10 100meg
    let tv = -{$pv}.v(out)/{$pv}.v(pb)
    let ti = i(vprb)/(1-i(vprb))
    let t = (tv*ti-1)/(tv+ti+2)
    let tmag = mag(t)
    let tph = 180/pi*cph(t)
    let tdc = tmag[0]
    meas ac ugf when tmag=1
    meas ac ph_ugf find tph when tmag=1
    let pm = 180 + ph_ugf
    if $running = 1
      echo "bias_pm_deg_lp$m$tag = $&pm"
      echo "bias_ugf_hz_lp$m$tag = $&ugf"
    else
      echo "bias_loop: lp = $m, cpb = $c is not the running state"
    end
  end
end
.endc
.end
