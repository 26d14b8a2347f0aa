bias generator dc sweep
.include cells/blora_bias.spice
.include cells/blora_ota.spice
.include cells/blora_startup.spice
.option num_threads=1
.param vdd=3.3
.csparam vsupply={vdd}
.param mode=0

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

foreach m 0 1
  alterparam mode=$m
  reset
  dc VSUP 2.7 5.55 0.05
  let ib = i(VLOAD)/40
  let isup = -i(VSUP) - i(VLOAD)
  meas dc ib_27 find ib at=2.7
  meas dc ib_nom find ib at=$&vsupply
  meas dc ib_55 find ib at=5.5
  meas dc ib_max max ib from=2.7 to=5.5
  meas dc ib_min min ib from=2.7 to=5.5
  meas dc isup_nom find isup at=$&vsupply

* THIN-OXIDE PAIRS OF XGD, XR1 AND XR2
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
  let vmax = vecmax(s)
  let vda = v(da)
  let vpb = v(pb)
  meas dc da_nom find vda at=$&vsupply
  meas dc g_nom find g at=$&vsupply
  meas dc pb_27 find vpb at=2.7
  meas dc pb_55 find vpb at=5.5

* RUNNING STATE
* Every point from 2.7 to 5.5 V must carry at least half of the typical I_B
* (100 nA at full rate, 25 nA in low power), or the sweep's figures are not printed.
  let floor = 50e-9
  if $m = 1
    let floor = 12.5e-9
  end
  if ib_min ge floor
    let ib_27_na = ib_27*1e9
    let ib_na = ib_nom*1e9
    let ib_55_na = ib_55*1e9
    let ib_spread_pct = 100*(ib_max-ib_min)/ib_nom
    let isup_ua = isup_nom*1e6
    echo "ib_27_na_lp$m = $&ib_27_na"
    echo "ib_na_lp$m = $&ib_na"
    echo "ib_55_na_lp$m = $&ib_55_na"
    echo "ib_spread_pct_lp$m = $&ib_spread_pct"
    echo "isup_ua_lp$m = $&isup_ua"
    echo "s_max_v_lp$m = $&vmax"
    echo "thin_pair_v_lp$m = $&vpair"
    echo "da_v_lp$m = $&da_nom"
    echo "g_v_lp$m = $&g_nom"
    echo "pb_27_v_lp$m = $&pb_27"
    echo "pb_55_v_lp$m = $&pb_55"
  else
    let ib_min_na = ib_min*1e9
    echo "bias_dc: lp = $m leaves the running state, I_B falls to $&ib_min_na nA"
  end
end
.endc
.end
