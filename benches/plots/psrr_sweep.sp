BLORA supply rejection at VREF from 10 Hz to 10 MHz, both modes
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
set wr_singlescale

* RESULTS
* made before the first analysis, so they live in the constant plot and outlast every analysis
let running_full = 0
let running_low = 0
let psrr_1k_full_db = 0
let psrr_1k_low_db = 0

* FULL RATE
op
let running_full = (-i(VSUP) >= v(iq_floor_full)) & (v(xdut.vcore) >= 1)
ac dec 20 10 10meg
let psrr = -db(v(vref))
wrdata psrr_full.txt psrr
meas ac psrr_at_1k find psrr at=1k
let psrr_1k_full_db = psrr_at_1k

* LOW POWER
alter VMODEW dc = 1
op
let running_low = (-i(VSUP) >= v(iq_floor_low)) & (v(xdut.vcore) >= 1)
ac dec 20 10 10meg
let psrr = -db(v(vref))
wrdata psrr_low.txt psrr
meas ac psrr_at_1k find psrr at=1k
let psrr_1k_low_db = psrr_at_1k

if running_full & running_low
  echo "psrr_1k_full_db = $&psrr_1k_full_db"
  echo "psrr_1k_low_db = $&psrr_1k_low_db"
else
  echo "psrr_sweep: an operating point is not the running state"
end
.endc
.end
