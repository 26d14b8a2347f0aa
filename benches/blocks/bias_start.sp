bias generator start-up transient
.include cells/blora_bias.spice
.include cells/blora_ota.spice
.include cells/blora_startup.spice
.option num_threads=1
.param vdd=3.3
.param mode=0 tramp=10u fast=1

* SUPPLY AND CONTROLS
* fast ramp: 0 to vdd in 10 us from 10 us, EN low 400-500 us, dip to 1.0 V 900-1100 us
* slow ramp: 0 to vdd in 1000 us from 10 us
VSUP ramp 0 dc {vdd} pwl(0 0 10u 0 {10u+tramp} {vdd})
VDIP sup ramp pwl(0 0 900u 0 901u {fast*(1-vdd)} 1100u {fast*(1-vdd)} 1101u 0)
VENC enc 0 pwl(0 1 400u 1 401u {1-fast} 500u {1-fast} 501u 1)
BENA ena_src 0 v = v(sup)*v(enc)
BENAB enab_src 0 v = v(sup)*(1-v(enc))
ELP lp_src 0 sup 0 {mode}
ELPB lpb_src 0 sup 0 {1-mode}
RSUP sup vdd 10
RENA ena_src ena 1k
RENAB enab_src ena_b 1k
RLP lp_src lp 1k
RLPB lpb_src lp_b 1k

* BLOCKS
XBIAS vdd 0 ena ena_b lp lp_b pb ng da db blora_bias
XOTA vdd 0 db da pb ng blora_ota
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
CPB pb 0 1p

.control
set num_threads=1

* RUNNING STATE AT THE SAME CORNER
* The start-up kick keeps the zero-current state from being a DC solution. Each window
* must end within 1% of this I_B, or the run's figures are not printed.
let ib_dc = vector(2)
foreach m 0 1
  alterparam mode=$m
  reset
  op
  let const.ib_dc[$m] = i(vload)/40
  destroy $curplot
end

* FAST RAMP, EN CYCLE AND DIP
foreach m 0 1
  alterparam mode=$m
  alterparam tramp=10u
  alterparam fast=1
  reset
  tran 0.2u 1500u 0 1u
  let ib = i(vload)/40
  meas tran ib_a avg ib from=380u to=400u
  meas tran ib_b avg ib from=880u to=900u
  meas tran ib_c avg ib from=1480u to=1500u
  let ea = abs(ib/ib_a-1)-0.01
  let eb = abs(ib/ib_b-1)-0.01
  let ec = abs(ib/ib_c-1)-0.01
  let ta = 0
  let tb = 0
  let tc = 0
  meas tran ta when ea=0 cross=last from=20u to=400u
  meas tran tb when eb=0 cross=last from=501u to=900u
  meas tran tc when ec=0 cross=last from=1101u to=1500u

* thin-oxide pairs of XGD, XR1 and XR2
  let g = v(xbias.g)
  let s = v(xbias.s)
  let r1 = v(xbias.r1)
  let vpair = vecmax(abs(g))
  let q = vecmax(abs(s))
  if q > vpair
    let vpair = q
  end
  let q = vecmax(abs(r1))
  if q > vpair
    let vpair = q
  end
  let q = vecmax(abs(g-s))
  if q > vpair
    let vpair = q
  end
  let q = vecmax(abs(g-r1))
  if q > vpair
    let vpair = q
  end
  let q = vecmax(abs(s-r1))
  if q > vpair
    let vpair = q
  end

  let ib_ref = const.ib_dc[$m]
  let band = 0.01*ib_ref
  let inside = (abs(ib_a-ib_ref) le band) & (abs(ib_b-ib_ref) le band) & (abs(ib_c-ib_ref) le band)
  let crossed = (ta gt 0) & (tb gt 0) & (tc gt 0)
  if inside & crossed
    let ib_na = ib_a*1e9
    let t_ramp_us = (ta-20u)*1e6
    let t_enable_us = (tb-501u)*1e6
    let t_dip_us = (tc-1101u)*1e6
    echo "ib_na_lp$m = $&ib_na"
    echo "t_ramp_us_lp$m = $&t_ramp_us"
    echo "t_enable_us_lp$m = $&t_enable_us"
    echo "t_dip_us_lp$m = $&t_dip_us"
    echo "thin_pair_v_lp$m = $&vpair"
  else
    let ib_dc_na = ib_ref*1e9
    echo "bias_start: lp = $m, fast ramp does not end in the running state ($&ib_dc_na nA at DC)"
    print ib_a ib_b ib_c ta tb tc
  end
end

* SLOW RAMP
foreach m 0 1
  alterparam mode=$m
  alterparam tramp=1000u
  alterparam fast=0
  reset
  tran 0.2u 1500u 0 2u
  let ib = i(vload)/40
  meas tran ib_d avg ib from=1480u to=1500u
  let ed = abs(ib/ib_d-1)-0.01
  let td = 0
  meas tran td when ed=0 cross=last from=20u to=1500u
  let ib_ref = const.ib_dc[$m]
  if (abs(ib_d-ib_ref) le 0.01*ib_ref) & (td gt 0)
    let t_slow_ramp_us = (td-1010u)*1e6
    echo "t_slow_ramp_us_lp$m = $&t_slow_ramp_us"
  else
    echo "bias_start: lp = $m, slow ramp does not end in the running state"
    print ib_d td
  end
end
.endc
.end
