BLORA start-up waveforms after a 10 us supply ramp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/blora_ctrl.spice
.include cells/blora_startup.spice
.include cells/blora_bias.spice
.include cells/blora_ota.spice
.include cells/blora_core.spice
.include cells/blora_buffer.spice
.include benches/include/blora_wired.inc
.param vdd=3.3 lp=0 level=3 ramp_us=10
.include benches/include/harness.inc
XDUT vdd 0 en mode trim0 trim1 trim2 trim3 trim4 trim5 vref blora
VSUP vdds 0 DC {vdd} PWL(0 0 {ramp_us*1u} {vdd})
VENW enw 0 1
VMODEW modew 0 {lp}
.option num_threads=1

.control
set num_threads=1
set wr_singlescale

* RESULTS
* made before the first analysis, so they live in the constant plot and outlast it
let vref_dc = 0
let vcore_dc = 0
let floor = 0
let running = 0

* RUNNING STATE AT THE SAME CORNER
op
let vref_dc = v(vref)
let vcore_dc = v(xdut.vcore)
let floor = v(iq_floor_full)
if v(modew) > 0.5
  let floor = v(iq_floor_low)
end
let running = (-i(VSUP) >= floor) & (vcore_dc >= 1)

* RAMP
* Waveforms go to startup.txt in the run folder: time, VDD, VREF, VCORE.
tran 0.2u 500u 0 1u
wrdata startup.txt v(vdd) v(vref) v(xdut.vcore)
let vref_end = v(vref)[length(v(vref)) - 1]
let vcore_end = v(xdut.vcore)[length(v(xdut.vcore)) - 1]
if running
  echo "vref_dc_v = $&vref_dc"
  echo "vref_end_v = $&vref_end"
  echo "vcore_end_v = $&vcore_end"
else
  echo "startup_wave: the DC operating point is not the running state"
end
.endc
.end
