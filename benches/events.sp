BLORA recovery after EN cycling, MODE changes and supply dips in both modes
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

* EVENTS
* full rate: EN low 400 to 500 us, then MODE high at 1000 us
* low power: EN low 1500 to 1600 us, VDD dips to 1.0 V from 2100 to 2300 us, then MODE low at 2800 us
* full rate: VDD dips to 1.0 V from 3300 to 3500 us
VSUP vdds 0 DC {vdd} PWL(0 0 10u {vdd} 2100u {vdd} 2101u 1.0 2300u 1.0 2301u {vdd}
+ 3300u {vdd} 3301u 1.0 3500u 1.0 3501u {vdd})
VENW enw 0 DC 1 PWL(0 1 400u 1 400.1u 0 500u 0 500.1u 1 1500u 1 1500.1u 0 1600u 0 1600.1u 1)
VMODEW modew 0 DC 0 PWL(0 0 1000u 0 1000.1u 1 2800u 1 2800.1u 0)
.option num_threads=1

.control
set num_threads=1

* RESULTS
* made before the first analysis, so they live in the constant plot and outlast it
let vref_full = 0
let running_full = 0
let vref_low = 0
let running_low = 0
let mode_step_mv = 0

* RUNNING STATES AT THE SAME CORNER
op
let vref_full = v(vref)
let running_full = (-i(VSUP) >= v(iq_floor_full)) & (v(xdut.vcore) >= 1)
alter VMODEW dc = 1
op
let vref_low = v(vref)
let running_low = (-i(VSUP) >= v(iq_floor_low)) & (v(xdut.vcore) >= 1)
alter VMODEW dc = 0

if running_full & running_low
  let mode_step_mv = abs(vref_low - vref_full) * 1000
  echo "mode_step_mv = $&mode_step_mv"
end

tran 0.5u 4000u 0 1u
meas tran vref_off avg v(vref) from=490u to=500u
echo "en_off_vref_v = $&vref_off"

* GENERATOR GATE
* G is the highest node of the generator's nfet_01v8 devices, whose other terminals sit at or
* above VSS, so its peak is their largest terminal pair.
meas tran gate_mode_up max v(xdut.xbias.g) from=1000u to=1500u
meas tran gate_mode_down max v(xdut.xbias.g) from=2800u to=3300u
let mode_gate_v = gate_mode_up
if gate_mode_down > gate_mode_up
  let mode_gate_v = gate_mode_down
end
echo "mode_gate_v = $&mode_gate_v"
meas tran gate_peak max v(xdut.xbias.g)
echo "gate_peak_v = $&gate_peak"

* RECOVERY WINDOWS
* Each figure is the worst of its events in both modes.
if running_full & running_low
  echo "window en_recover_us 1 500.1e-6 1000e-6 $&vref_full 0.005" > windows.txt
  echo "window mode_recover_us 1 1000.1e-6 1500e-6 $&vref_low 0.005" >> windows.txt
  echo "window en_recover_us 1 1600.1e-6 2100e-6 $&vref_low 0.005" >> windows.txt
  echo "window dip_recover_us 1 2301e-6 2800e-6 $&vref_low 0.005" >> windows.txt
  echo "window mode_recover_us 1 2800.1e-6 3300e-6 $&vref_full 0.005" >> windows.txt
  echo "window dip_recover_us 1 3501e-6 4000e-6 $&vref_full 0.005" >> windows.txt
  set wr_singlescale
  wrdata waves.txt v(vref)
else
  echo "events: a DC operating point is not the running state"
end
.endc
.end
