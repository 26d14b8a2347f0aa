BLORA phase margins of the buffer loop and the generator's OTA loop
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
VMODEW modew 0 {lp}
.option num_threads=1

.control
set num_threads=1

* RESULTS
let running = 0
let bias_pm_deg = 0
let buffer_pm_deg = 0

op
let floor = v(iq_floor_full)
if v(modew) > 0.5
  let floor = v(iq_floor_low)
end
let running = (-i(VSUP) >= floor) & (v(vcore) >= 1)

* Middlebrook's double injection: T = (Tv Ti - 1) / (Tv + Ti + 2), with the voltage probe
* driving the loaded side and the current probe feeding the driving side.

* BUFFER LOOP
alter VBUFPROBE acmag = 1
ac dec 40 10 100meg
let tv = -v(vref) / v(vref_fb)
set voltage_plot = $curplot
alter VBUFPROBE acmag = 0
alter IBUFPROBE acmag = 1
ac dec 40 10 100meg
let ti = -(i(VBUFPROBE) + 1) / i(VBUFPROBE)
let gain = ({$voltage_plot}.tv * ti - 1) / ({$voltage_plot}.tv + ti + 2)
let gain_db = db(gain)
let gain_deg = 180 / pi * cph(gain)
meas ac buffer_ugf when gain_db=0 fall=1
meas ac buffer_phase find gain_deg at=buffer_ugf
let buffer_pm_deg = 180 + buffer_phase
alter IBUFPROBE acmag = 0

* GENERATOR LOOP
alter VBIASPROBE acmag = 1
ac dec 40 10 100meg
let tv = -v(pb_ota) / v(pb)
set voltage_plot = $curplot
alter VBIASPROBE acmag = 0
alter IBIASPROBE acmag = 1
ac dec 40 10 100meg
let ti = -(i(VBIASPROBE) + 1) / i(VBIASPROBE)
let gain = ({$voltage_plot}.tv * ti - 1) / ({$voltage_plot}.tv + ti + 2)
let gain_db = db(gain)
let gain_deg = 180 / pi * cph(gain)
meas ac bias_ugf when gain_db=0 fall=1
meas ac bias_phase find gain_deg at=bias_ugf
let bias_pm_deg = 180 + bias_phase

if running
  echo "buffer_pm_deg = $&buffer_pm_deg"
  echo "bias_pm_deg = $&bias_pm_deg"
else
  echo "loop: the operating point is not the running state"
end
.endc
.end
