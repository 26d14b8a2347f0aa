BLORA VREF over temperature at every trim level, both modes
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/blora_ctrl.spice
.include cells/blora_startup.spice
.include cells/blora_bias.spice
.include cells/blora_ota.spice
.include cells/blora_core.spice
.include cells/blora_buffer.spice
.include cells/blora.spice
.param vdd=3.3 lp=0 level=2 low_all=0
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
* KLU and 15 C steps: with the extracted core most sweep points need gmin stepping, and 34
* points a sweep made the mismatch run far too long. At tt the coarser grid gave the same
* box TC to 0.01 ppm/C.
.option klu

.control
set num_threads=1

* RESULTS
* made before the first analysis, so they live in the constant plot and outlast every sweep
let tc_full = vector(7)
let tc_low = vector(7)
let best = 0
let updev_min = 1e6
let running = 1
let sweep_all = 0
let level = 0
let sample = 0

while level < 7
  alterparam level = $&level
  reset

  * FULL RATE
  alter VMODEW dc = 0
  dc temp -40 125 15
  meas dc v27 find v(vref) at=27
  meas dc vcold find v(vref) at=-40
  meas dc vhot find v(vref) at=125
  let tc_full[level] = (vecmax(v(vref)) - vecmin(v(vref))) / v27 / 165 * 1e6
  let sample = v(mc_flag)[0] > 0.5
  let iq_min = vecmin(-i(VSUP))
  let vcore_min = vecmin(v(xdut.vcore))
  if (iq_min < v(iq_floor_full)[0]) | (vcore_min < 1)
    let running = 0
    echo "level $&level full: not running, supply current down to $&iq_min A, VCORE down to $&vcore_min V"
  end
  let ut = 8.617333e-5 * (-40 + 15 * vector(length(v(vref))) + 273.15)
  let updev = vector(5)
  let updev[0] = vecmin((v(xdut.xcore.g1) - v(xdut.xcore.s1)) / ut)
  let updev[1] = vecmin((v(xdut.xcore.g2) - v(xdut.xcore.s2)) / ut)
  let updev[2] = vecmin((v(xdut.xcore.g3) - v(xdut.xcore.s3)) / ut)
  let updev[3] = vecmin((v(xdut.xcore.g4) - v(xdut.xcore.s4)) / ut)
  let updev[4] = vecmin((v(xdut.xcore.g5) - v(xdut.vcore)) / ut)
  if vecmin(updev) < updev_min
    let updev_min = vecmin(updev)
  end
  let this_tc = tc_full[level]
  echo "vref_cold_level$&level = $&vcold"
  echo "vref_27_level$&level = $&v27"
  echo "vref_hot_level$&level = $&vhot"
  echo "tc_full_level$&level = $&this_tc"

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
let sweep_all = v(low_all)[0] gt 0.5
let level = 0
while level < 7
  if (sample = 0) & (sweep_all | (level = best) | (level = 0))
    alterparam level = $&level
    reset
    alter VMODEW dc = 1
    dc temp -40 125 15
    meas dc v27 find v(vref) at=27
    let tc_low[level] = (vecmax(v(vref)) - vecmin(v(vref))) / v27 / 165 * 1e6
    let iq_min = vecmin(-i(VSUP))
    let vcore_min = vecmin(v(xdut.vcore))
    if (iq_min < v(iq_floor_low)[0]) | (vcore_min < 1)
      let running = 0
      echo "level $&level low: not running, supply current down to $&iq_min A, VCORE down to $&vcore_min V"
    end
    let ut = 8.617333e-5 * (-40 + 15 * vector(length(v(vref))) + 273.15)
    let updev = vector(5)
    let updev[0] = vecmin((v(xdut.xcore.g1) - v(xdut.xcore.s1)) / ut)
    let updev[1] = vecmin((v(xdut.xcore.g2) - v(xdut.xcore.s2)) / ut)
    let updev[2] = vecmin((v(xdut.xcore.g3) - v(xdut.xcore.s3)) / ut)
    let updev[3] = vecmin((v(xdut.xcore.g4) - v(xdut.xcore.s4)) / ut)
    let updev[4] = vecmin((v(xdut.xcore.g5) - v(xdut.vcore)) / ut)
    if vecmin(updev) < updev_min
      let updev_min = vecmin(updev)
    end
    let this_tc = tc_low[level]
    echo "vref_27_low_level$&level = $&v27"
    echo "tc_low_level$&level = $&this_tc"
  end
  let level = level + 1
end

let tc_full_ppm = tc_full[best]
let tc_low_ppm = tc_low[best]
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
end
if running = 0
  * A sample that leaves the running state does not reach 80 ppm/C either: it counts as a
  * miss in the mismatch yield, while its TC figures stay void.
  echo "trim: a point of a sweep is not the running state"
  echo "tc_pass_80 = 0"
end
.endc
.end
