BLORA start-up of the core after a supply ramp, and SCCT stress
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
VRAMP ramp_us 0 {ramp_us}
.option num_threads=1

.control
set num_threads=1

* RESULTS
* made before the first analysis, so they live in the constant plot and outlast it
let vcore_dc = 0
let floor = 0
let running = 0
let ramp_end = 0
let stop = 0
let scct_vmax = 0

* RUNNING STATE AT THE SAME CORNER
op
let vcore_dc = v(xdut.vcore)
let floor = v(iq_floor_full)
if v(modew) > 0.5
  let floor = v(iq_floor_low)
end
let running = (-i(VSUP) >= floor) & (vcore_dc >= 1)
let ramp_end = v(ramp_us) * 1e-6
let stop = ramp_end + 500e-6

* RAMP
tran 0.2u $&stop 0 1u
if running
  echo "window bias_start_us 1 $&ramp_end $&stop $&vcore_dc 0.01" > windows.txt
  set wr_singlescale
  wrdata waves.txt v(xdut.vcore)
else
  echo "startup: the DC operating point is not the running state"
end

* NFET_01V8 TERMINAL PAIRS
* A stage's down device has every terminal of its up device and of its clamp, so one spread
* covers all three. The generator's repeated units share their nodes.
* stage 1
let high = (v(xdut.xcore.s1) + v(xdut.xcore.g1) + abs(v(xdut.xcore.s1) - v(xdut.xcore.g1))) / 2
let high = (high + v(xdut.xcore.s0) + abs(high - v(xdut.xcore.s0))) / 2
let high = (high + v(xdut.xcore.s0) + abs(high - v(xdut.xcore.s0))) / 2
let low = (v(xdut.xcore.s1) + v(xdut.xcore.g1) - abs(v(xdut.xcore.s1) - v(xdut.xcore.g1))) / 2
let low = (low + v(xdut.xcore.s0) - abs(low - v(xdut.xcore.s0))) / 2
let low = (low + v(xdut.xcore.s0) - abs(low - v(xdut.xcore.s0))) / 2
let spread = vecmax(high - low)
echo "stage 1: $&spread V"
if spread > scct_vmax
  let scct_vmax = spread
end
* stage 2
let high = (v(xdut.xcore.s2) + v(xdut.xcore.g2) + abs(v(xdut.xcore.s2) - v(xdut.xcore.g2))) / 2
let high = (high + v(xdut.xcore.s1) + abs(high - v(xdut.xcore.s1))) / 2
let high = (high + v(xdut.xcore.s0) + abs(high - v(xdut.xcore.s0))) / 2
let low = (v(xdut.xcore.s2) + v(xdut.xcore.g2) - abs(v(xdut.xcore.s2) - v(xdut.xcore.g2))) / 2
let low = (low + v(xdut.xcore.s1) - abs(low - v(xdut.xcore.s1))) / 2
let low = (low + v(xdut.xcore.s0) - abs(low - v(xdut.xcore.s0))) / 2
let spread = vecmax(high - low)
echo "stage 2: $&spread V"
if spread > scct_vmax
  let scct_vmax = spread
end
* stage 3
let high = (v(xdut.xcore.s3) + v(xdut.xcore.g3) + abs(v(xdut.xcore.s3) - v(xdut.xcore.g3))) / 2
let high = (high + v(xdut.xcore.s2) + abs(high - v(xdut.xcore.s2))) / 2
let high = (high + v(xdut.xcore.s0) + abs(high - v(xdut.xcore.s0))) / 2
let low = (v(xdut.xcore.s3) + v(xdut.xcore.g3) - abs(v(xdut.xcore.s3) - v(xdut.xcore.g3))) / 2
let low = (low + v(xdut.xcore.s2) - abs(low - v(xdut.xcore.s2))) / 2
let low = (low + v(xdut.xcore.s0) - abs(low - v(xdut.xcore.s0))) / 2
let spread = vecmax(high - low)
echo "stage 3: $&spread V"
if spread > scct_vmax
  let scct_vmax = spread
end
* stage 4
let high = (v(xdut.xcore.s4) + v(xdut.xcore.g4) + abs(v(xdut.xcore.s4) - v(xdut.xcore.g4))) / 2
let high = (high + v(xdut.xcore.s3) + abs(high - v(xdut.xcore.s3))) / 2
let high = (high + v(xdut.xcore.s0) + abs(high - v(xdut.xcore.s0))) / 2
let low = (v(xdut.xcore.s4) + v(xdut.xcore.g4) - abs(v(xdut.xcore.s4) - v(xdut.xcore.g4))) / 2
let low = (low + v(xdut.xcore.s3) - abs(low - v(xdut.xcore.s3))) / 2
let low = (low + v(xdut.xcore.s0) - abs(low - v(xdut.xcore.s0))) / 2
let spread = vecmax(high - low)
echo "stage 4: $&spread V"
if spread > scct_vmax
  let scct_vmax = spread
end
* stage 5
let high = (v(xdut.vcore) + v(xdut.xcore.g5) + abs(v(xdut.vcore) - v(xdut.xcore.g5))) / 2
let high = (high + v(xdut.xcore.s4) + abs(high - v(xdut.xcore.s4))) / 2
let high = (high + v(xdut.xcore.s0) + abs(high - v(xdut.xcore.s0))) / 2
let low = (v(xdut.vcore) + v(xdut.xcore.g5) - abs(v(xdut.vcore) - v(xdut.xcore.g5))) / 2
let low = (low + v(xdut.xcore.s4) - abs(low - v(xdut.xcore.s4))) / 2
let low = (low + v(xdut.xcore.s0) - abs(low - v(xdut.xcore.s0))) / 2
let spread = vecmax(high - low)
echo "stage 5: $&spread V"
if spread > scct_vmax
  let scct_vmax = spread
end
* generator triode, upper
let high = (v(xdut.xbias.s) + v(xdut.xbias.g) + abs(v(xdut.xbias.s) - v(xdut.xbias.g))) / 2
let high = (high + v(xdut.xbias.r1) + abs(high - v(xdut.xbias.r1))) / 2
let high = (high + 0 + abs(high - 0)) / 2
let low = (v(xdut.xbias.s) + v(xdut.xbias.g) - abs(v(xdut.xbias.s) - v(xdut.xbias.g))) / 2
let low = (low + v(xdut.xbias.r1) - abs(low - v(xdut.xbias.r1))) / 2
let low = (low + 0 - abs(low - 0)) / 2
let spread = vecmax(high - low)
echo "generator triode, upper: $&spread V"
if spread > scct_vmax
  let scct_vmax = spread
end
* generator triode, lower
let high = (v(xdut.xbias.r1) + v(xdut.xbias.g) + abs(v(xdut.xbias.r1) - v(xdut.xbias.g))) / 2
let high = (high + 0 + abs(high - 0)) / 2
let high = (high + 0 + abs(high - 0)) / 2
let low = (v(xdut.xbias.r1) + v(xdut.xbias.g) - abs(v(xdut.xbias.r1) - v(xdut.xbias.g))) / 2
let low = (low + 0 - abs(low - 0)) / 2
let low = (low + 0 - abs(low - 0)) / 2
let spread = vecmax(high - low)
echo "generator triode, lower: $&spread V"
if spread > scct_vmax
  let scct_vmax = spread
end
* generator gate diode
let high = (v(xdut.xbias.g) + v(xdut.xbias.g) + abs(v(xdut.xbias.g) - v(xdut.xbias.g))) / 2
let high = (high + 0 + abs(high - 0)) / 2
let high = (high + 0 + abs(high - 0)) / 2
let low = (v(xdut.xbias.g) + v(xdut.xbias.g) - abs(v(xdut.xbias.g) - v(xdut.xbias.g))) / 2
let low = (low + 0 - abs(low - 0)) / 2
let low = (low + 0 - abs(low - 0)) / 2
let spread = vecmax(high - low)
echo "generator gate diode: $&spread V"
if spread > scct_vmax
  let scct_vmax = spread
end
* generator clamp diode
let high = (v(xdut.xbias.c) + v(xdut.xbias.c) + abs(v(xdut.xbias.c) - v(xdut.xbias.c))) / 2
let high = (high + 0 + abs(high - 0)) / 2
let high = (high + 0 + abs(high - 0)) / 2
let low = (v(xdut.xbias.c) + v(xdut.xbias.c) - abs(v(xdut.xbias.c) - v(xdut.xbias.c))) / 2
let low = (low + 0 - abs(low - 0)) / 2
let low = (low + 0 - abs(low - 0)) / 2
let spread = vecmax(high - low)
echo "generator clamp diode: $&spread V"
if spread > scct_vmax
  let scct_vmax = spread
end
echo "scct_vmax_v = $&scct_vmax"
.endc
.end
