BLORA output noise of VREF from 10 Hz to 100 kHz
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
VSUP vdds 0 DC {vdd} AC 1
VENW enw 0 1
VMODEW modew 0 0
.option num_threads=1

.control
set num_threads=1

* RESULTS
* made before the first analysis, so they live in the constant plot and outlast it
let running_full = 0
let running_low = 0
let vn_uvrms = 0
let vn_low_uvrms = 0

* FULL RATE
op
let running_full = (-i(VSUP) >= v(iq_floor_full)) & (v(xdut.vcore) >= 1)
noise v(vref) VSUP dec 20 10 100k 1
setplot noise2
let vn_uvrms = onoise_total * 1e6

* LOW POWER
alter VMODEW dc = 1
op
let running_low = (-i(VSUP) >= v(iq_floor_low)) & (v(xdut.vcore) >= 1)
noise v(vref) VSUP dec 20 10 100k 1
setplot noise4
let vn_low_uvrms = onoise_total * 1e6

if running_full
  echo "vn_uvrms = $&vn_uvrms"
else
  echo "noise: the full-rate operating point is not the running state"
end
if running_low
  echo "vn_low_uvrms = $&vn_low_uvrms"
else
  echo "noise: the low-power operating point is not the running state"
end
.endc
.end
