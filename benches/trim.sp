BLORA VREF over temperature at every trim level, both modes
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/blora_ctrl.spice
.include cells/blora_startup.spice
.include cells/blora_bias.spice
.include cells/blora_ota.spice
.include cells/blora_core.spice
.include cells/blora_buffer.spice
.include benches/include/blora_wired.inc
.param vdd=3.3 lp=0 level=3 low_all=0
.include benches/include/harness.inc
XDUT vdd 0 en mode trim0 trim1 trim2 trim3 trim4 trim5 vref blora
.include benches/include/nodeset.inc
VSUP vdds 0 {vdd}
VENW enw 0 1
VMODEW modew 0 0
VLOWALL low_all 0 {low_all}
* high in a mismatch sample, whose only row is the full-rate yield
VMCFLAG mc_flag 0 {MC_MM_SWITCH}
.option num_threads=1
* KLU and 15 C steps: with the extracted core, 34 points a sweep made the mismatch run far
* too long. At tt the 15 C grid reads the box TC 0.1 ppm/C below a 5 C grid at full rate and
* 0.2 ppm/C below it in low power.
* Each temperature is an operating point, not a point of a DC sweep. In the sign-off runs a DC
* sweep put its 80 C point up to a few mV off the curve, and at a tighter tolerance its first
* point in low power fell to the off state. Operating points at 1e-5 agree with gmin-stepped ones
* to 7 uV, while at 1e-4 a point reached directly from the nodesets below can stop 50 uV short.
.option klu reltol=1e-5

* INNER NODES OF THE RUNNING STATE
* ngspice starts every operating point afresh rather than from the last one, and with only the
* nodesets above nearly every point needed gmin stepping. These values (tt, 27 C, default code)
* let most points converge directly, which cuts the bench's time to about a third.
.nodeset v(xdut.da)=1.81 v(xdut.db)=1.81
.nodeset v(xdut.xbias.c)=0.41 v(xdut.xbias.g)=1.11 v(xdut.xbias.gt)={vdd-1.08} v(xdut.xbias.s)=0.13
.nodeset v(xdut.xbias.xa)=0.77 v(xdut.xbias.xb)=0.85
.nodeset v(xdut.xbuf.feed)=1.29 v(xdut.xbuf.g2)={vdd-1.02} v(xdut.xbuf.mir)={vdd-1.35}
.nodeset v(xdut.xbuf.nb)=0.86 v(xdut.xbuf.tail)=0.36
.nodeset v(xdut.xcore.g1)=1.22 v(xdut.xcore.g2)=1.35 v(xdut.xcore.g3)=1.47 v(xdut.xcore.g4)=1.61
.nodeset v(xdut.xcore.g5)=1.74
.nodeset v(xdut.xcore.s0)=0.72 v(xdut.xcore.s1)=0.82 v(xdut.xcore.s2)=0.92 v(xdut.xcore.s3)=1.03
.nodeset v(xdut.xcore.s4)=1.14

.control
set num_threads=1
* 15 C steps outward from 27 C
set chain = ( 27 20 5 -10 -25 -40 27 35 50 65 80 95 110 125 )

* RESULTS
* made before the first analysis, so they live in the constant plot and outlast every analysis
let tc_full = vector(7)
let tc_low = vector(7)
let slope_full = vector(7)
let mid_full = vector(7)
let vref_full_all = vector(98)
let vref_low_best = vector(14)
let low_done = 0
let best = 0
let updev_min = 1e6
let running = 1
let sweep_all = 0
let level = 0
let sample = 0
let point = 0
let temp_point = vector(14)
let vref_point = vector(14)
let iq_point = vector(14)
let vcore_point = vector(14)
let vds_up1 = vector(14)
let vds_up2 = vector(14)
let vds_up3 = vector(14)
let vds_up4 = vector(14)
let vds_up5 = vector(14)

while level < 7
  alterparam level = $&level
  reset

  * FULL RATE
  * A point that misses the running state at 1e-5, where gmin stepping now and then ends in
  * the off state, is repeated at 1e-4 before it is judged.
  alter VMODEW dc = 0
  let point = 0
  foreach t $chain
    option temp = $t
    op
    if (-i(VSUP) < v(iq_floor_full)) | (v(xdut.vcore) < 1)
      echo "level $&level full at $t C: not running at 1e-5, repeated at 1e-4"
      option reltol=1e-4
      op
      option reltol=1e-5
    end
    let temp_point[point] = $t
    let vref_point[point] = v(vref)
    let iq_point[point] = -i(VSUP)
    let vcore_point[point] = v(xdut.vcore)
    let vds_up1[point] = v(xdut.xcore.g1) - v(xdut.xcore.s1)
    let vds_up2[point] = v(xdut.xcore.g2) - v(xdut.xcore.s2)
    let vds_up3[point] = v(xdut.xcore.g3) - v(xdut.xcore.s3)
    let vds_up4[point] = v(xdut.xcore.g4) - v(xdut.xcore.s4)
    let vds_up5[point] = v(xdut.xcore.g5) - v(xdut.vcore)
    let stored = level * 14 + point
    let vref_full_all[stored] = v(vref)
    let point = point + 1
  end

  * the chain's first point is 27 C, its sixth -40 C and its last 125 C
  let v27 = vref_point[0]
  let vcold = vref_point[5]
  let vhot = vref_point[13]
  let slope_full[level] = (vhot - vcold) / 165
  let mid_full[level] = v27
  let tc_full[level] = (vecmax(vref_point) - vecmin(vref_point)) / v27 / 165 * 1e6
  let sample = v(mc_flag) gt 0.5
  let sweep_all = v(low_all) gt 0.5
  let iq_min = vecmin(iq_point)
  let vcore_min = vecmin(vcore_point)
  if (iq_min < v(iq_floor_full)) | (vcore_min < 1)
    let running = 0
    echo "level $&level full: not running, supply current down to $&iq_min A, VCORE down to $&vcore_min V"
  end
  let ut = 8.617333e-5 * (temp_point + 273.15)
  let updev = vector(5)
  let updev[0] = vecmin(vds_up1 / ut)
  let updev[1] = vecmin(vds_up2 / ut)
  let updev[2] = vecmin(vds_up3 / ut)
  let updev[3] = vecmin(vds_up4 / ut)
  let updev[4] = vecmin(vds_up5 / ut)
  if vecmin(updev) < updev_min
    let updev_min = vecmin(updev)
  end
  let this_tc = tc_full[level]
  echo "vref_cold_level$&level = $&vcold"
  echo "vref_27_level$&level = $&v27"
  echo "vref_hot_level$&level = $&vhot"
  echo "tc_full_level$&level = $&this_tc"
  destroy all

  let level = level + 1
end

* BEST FULL-RATE CODE
let level = 1
while level < 7
  if tc_full[level] < tc_full[best]
    let best = level
  end
  let level = level + 1
end

* LOW POWER
* At the best full-rate code, and at the first level, whose single stage-3 unit leaves the
* least up-device headroom; at every level when low_all is set. Mismatch samples skip it,
* because only the full-rate yield row runs on them, and that saves a fifth of CI's time.
let level = 0
while level < 7
  if (sample = 0) & (sweep_all | (level = best) | (level = 0))
    alterparam level = $&level
    reset
    alter VMODEW dc = 1
    let point = 0
    foreach t $chain
      option temp = $t
      op
      if (-i(VSUP) < v(iq_floor_low)) | (v(xdut.vcore) < 1)
        echo "level $&level low at $t C: not running at 1e-5, repeated at 1e-4"
        option reltol=1e-4
        op
        option reltol=1e-5
      end
      let temp_point[point] = $t
      let vref_point[point] = v(vref)
      let iq_point[point] = -i(VSUP)
      let vcore_point[point] = v(xdut.vcore)
      let vds_up1[point] = v(xdut.xcore.g1) - v(xdut.xcore.s1)
      let vds_up2[point] = v(xdut.xcore.g2) - v(xdut.xcore.s2)
      let vds_up3[point] = v(xdut.xcore.g3) - v(xdut.xcore.s3)
      let vds_up4[point] = v(xdut.xcore.g4) - v(xdut.xcore.s4)
      let vds_up5[point] = v(xdut.xcore.g5) - v(xdut.vcore)
      if level = best
        let vref_low_best[point] = v(vref)
      end
      let point = point + 1
    end

    let v27 = vref_point[0]
    let tc_low[level] = (vecmax(vref_point) - vecmin(vref_point)) / v27 / 165 * 1e6
    if level = best
      let low_done = 1
    end
    let iq_min = vecmin(iq_point)
    let vcore_min = vecmin(vcore_point)
    if (iq_min < v(iq_floor_low)) | (vcore_min < 1)
      let running = 0
      echo "level $&level low: not running, supply current down to $&iq_min A, VCORE down to $&vcore_min V"
    end
    let ut = 8.617333e-5 * (temp_point + 273.15)
    let updev = vector(5)
    let updev[0] = vecmin(vds_up1 / ut)
    let updev[1] = vecmin(vds_up2 / ut)
    let updev[2] = vecmin(vds_up3 / ut)
    let updev[3] = vecmin(vds_up4 / ut)
    let updev[4] = vecmin(vds_up5 / ut)
    if vecmin(updev) < updev_min
      let updev_min = vecmin(updev)
    end
    let this_tc = tc_low[level]
    echo "vref_27_low_level$&level = $&v27"
    echo "tc_low_level$&level = $&this_tc"
    destroy all
  end
  let level = level + 1
end

let tc_full_ppm = tc_full[best]

* TRIM STEP AT THE BEST LEVEL
* The larger change of the -40 to 125 C slope to either neighbour of the best level, in
* ppm/C of VREF at 27 C.
let step_lower = 0
let step_upper = 0
let below = best - 1
let above = best + 1
if best > 0
  let step_lower = abs(slope_full[best] - slope_full[below]) / mid_full[best] * 1e6
end
if best < 6
  let step_upper = abs(slope_full[above] - slope_full[best]) / mid_full[best] * 1e6
end
let trim_step_ppm = step_lower
if step_upper > step_lower
  let trim_step_ppm = step_upper
end
let tc_low_ppm = tc_low[best]

* CURVATURE AT THE BEST LEVEL
* Peak-to-peak of VREF(T) after the straight line that minimises it (what a continuous trim
* would leave), by ternary search over the slope, and the range of VREF in low power minus
* VREF at full rate over temperature.
let kelvin = temp_point + 273.15
let vref_best = vector(14)
let point = 0
while point < 14
  let stored = best * 14 + point
  let vref_best[point] = vref_full_all[stored]
  let point = point + 1
end
let bow = vector(2)
foreach which 0 1
  if $which = 0
    let curve = vref_best
  else
    let curve = vref_low_best
  end
  let lower = -500e-6
  let upper = 500e-6
  let step = 0
  while step < 60
    let third_a = lower + (upper - lower) / 3
    let third_b = upper - (upper - lower) / 3
    let flat_a = curve - third_a * kelvin
    let flat_b = curve - third_b * kelvin
    if (vecmax(flat_a) - vecmin(flat_a)) < (vecmax(flat_b) - vecmin(flat_b))
      let upper = third_b
    else
      let lower = third_a
    end
    let step = step + 1
  end
  let flat_a = curve - lower * kelvin
  let bow[$which] = (vecmax(flat_a) - vecmin(flat_a)) * 1e3
end
let bow_full_mv = bow[0]
let bow_low_mv = bow[1]
let mode_difference = vref_low_best - vref_best
let mode_tilt_mv = (vecmax(mode_difference) - vecmin(mode_difference)) * 1e3
let tc_pass_80 = tc_full_ppm <= 80
echo "best_level = $&best"
if running & sample
  echo "tc_full_ppm = $&tc_full_ppm"
  echo "tc_pass_80 = $&tc_pass_80"
end
if running & (sample = 0)
  echo "tc_full_ppm = $&tc_full_ppm"
  echo "tc_low_ppm = $&tc_low_ppm"
  echo "tc_pass_80 = $&tc_pass_80"
  echo "updev_vds_ut_min = $&updev_min"
  echo "trim_step_ppm = $&trim_step_ppm"
  if low_done
    echo "bow_full_mv = $&bow_full_mv"
    echo "bow_low_mv = $&bow_low_mv"
    echo "mode_tilt_mv = $&mode_tilt_mv"
  end
end
if running = 0
  * A sample that leaves the running state does not reach 80 ppm/C either: it counts as a
  * miss in the mismatch yield, while its TC figures stay void.
  echo "trim: a point of a sweep is not the running state"
  echo "tc_pass_80 = 0"
end
.endc
.end
