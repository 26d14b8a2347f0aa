BLORA VREF over temperature in 5 C steps at every trim level, both modes
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/blora_ctrl.spice
.include cells/blora_startup.spice
.include cells/blora_bias.spice
.include cells/blora_ota.spice
.include cells/blora_core.spice
.include cells/blora_buffer.spice
.include benches/include/blora_wired.inc
.param vdd=3.3 lp=0 level=3
.include benches/include/harness.inc
XDUT vdd 0 en mode trim0 trim1 trim2 trim3 trim4 trim5 vref blora
.include benches/include/nodeset.inc
VSUP vdds 0 {vdd}
VENW enw 0 1
VMODEW modew 0 0
.option num_threads=1
* KLU, as in the trim bench: most points on the extracted core need gmin stepping. With every
* block extracted, low-power points at tt ended in a false solution whose supply current flowed
* back into VSUP. A 1e12 ohm shunt on every node removes it, as in the model bench.
.option klu rshunt=1e12

.control
set num_threads=1
set wr_singlescale

* RESULTS
* made before the first analysis, so they live in the constant plot and outlast every point
let temps = vector(34) * 5 - 40
let vrefs = vector(34)
let running = 1
let power_mode = 0
let level = 0
let default_v27 = 0
let k = 0
let t = 0
let floor = 0
let iq_min = 1
let vcore_min = 10
let vcold = 0
let vhot = 0
let v27 = 0
let tc = 0

* POINTS
* Every temperature is its own operating point. A DC sweep of temperature on the extracted
* core lands 1 to 6 mV off the curve at 80 C, while an operating point there does not.
while power_mode < 2
  let level = 0
  while level < 7
    alterparam level = $&level
    reset
    alter VMODEW dc = $&power_mode
    let iq_min = 1
    let vcore_min = 10
    let k = 0
    while k < 34
      let t = temps[k]
      option temp = $&t
      op
      let vrefs[k] = v(vref)
      if -i(VSUP) < iq_min
        let iq_min = -i(VSUP)
      end
      if v(xdut.vcore) < vcore_min
        let vcore_min = v(xdut.vcore)
      end
      let k = k + 1
    end
    let floor = v(iq_floor_full)
    if power_mode = 1
      let floor = v(iq_floor_low)
    end
    if (iq_min < floor) | (vcore_min < 1)
      let running = 0
      echo "level $&level, mode $&power_mode: not running, supply current down to $&iq_min A, VCORE down to $&vcore_min V"
    end

    * FIGURES
    * 27 C lies between the points at 25 and 30 C
    let vcold = vrefs[0]
    let vhot = vrefs[33]
    let v27 = vrefs[13] + (vrefs[14] - vrefs[13]) * 0.4
    let tc = (vecmax(vrefs) - vecmin(vrefs)) / v27 / 165 * 1e6
    setplot const
    setscale temps
    if power_mode = 0
      wrdata vref_full_level{$&level}.txt vrefs
      echo "vref_cold_level$&level = $&vcold"
      echo "vref_27_level$&level = $&v27"
      echo "vref_hot_level$&level = $&vhot"
      echo "tc_full_level$&level = $&tc"
      if level = 2
        let default_v27 = v27
      end
    else
      wrdata vref_low_level{$&level}.txt vrefs
      echo "vref_cold_low_level$&level = $&vcold"
      echo "vref_27_low_level$&level = $&v27"
      echo "vref_hot_low_level$&level = $&vhot"
      echo "tc_low_level$&level = $&tc"
    end
    let level = level + 1
  end
  let power_mode = power_mode + 1
end

if running
  echo "vref_27_v = $&default_v27"
else
  echo "vref_temp: a point is not the running state"
end
.endc
.end
