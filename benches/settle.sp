BLORA settling of VREF after a 10 us supply ramp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/blora_ctrl.spice
.include cells/blora_startup.spice
.include cells/blora_bias.spice
.include cells/blora_ota.spice
.include cells/blora_core.spice
.include cells/blora_buffer.spice
.include benches/include/blora_wired.inc
.param vdd=2.7 lp=0 level=3
.include benches/include/harness.inc
XDUT vdd 0 en mode trim0 trim1 trim2 trim3 trim4 trim5 vref blora
VSUP vdds 0 DC {vdd} PWL(0 0 10u {vdd})
VENW enw 0 1
VMODEW modew 0 {lp}
.option num_threads=1

.control
set num_threads=1

* RESULTS
* made before the first analysis, so they live in the constant plot and outlast it
let vref_dc = 0
let floor = 0
let running = 0

* RUNNING STATE AT THE SAME CORNER
op
let vref_dc = v(vref)
let floor = v(iq_floor_full)
if v(modew) > 0.5
  let floor = v(iq_floor_low)
end
let running = (-i(VSUP) >= floor) & (v(xdut.vcore) >= 1)

* RAMP
* the ramp starts at t = 0, so the settling time counts from there
tran 0.2u 510u 0 0.5u
if running
  echo "window settle_us 1 0 510e-6 $&vref_dc 0.005" > windows.txt
  set wr_singlescale
  wrdata waves.txt v(vref)
else
  echo "settle: the DC operating point is not the running state"
end
.endc
.end
