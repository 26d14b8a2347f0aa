BLORA supply current of a settled transient in both modes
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
VSUP vdds 0 DC {vdd} PWL(0 0 10u {vdd})
VENW enw 0 1
VMODEW modew 0 0
.option num_threads=1

.control
set num_threads=1

* RESULTS
* made before the first analysis, so they live in the constant plot and outlast it
let vref_full = 0
let running_full = 0
let vref_low = 0
let running_low = 0
let iq_full_ua = 0
let settled_full = 0

* FULL RATE
op
let vref_full = v(vref)
let running_full = (-i(VSUP) >= v(iq_floor_full)) & (v(xdut.vcore) >= 1)
tran 0.5u 510u 0 2u
meas tran iq_full avg i(VSUP) from=410u to=510u
meas tran vref_full_end avg v(vref) from=500u to=510u
let iq_full_ua = -iq_full * 1e6
let settled_full = abs(vref_full_end - vref_full) <= 0.005 * vref_full

* LOW POWER
alter VMODEW dc = 1
op
let vref_low = v(vref)
let running_low = (-i(VSUP) >= v(iq_floor_low)) & (v(xdut.vcore) >= 1)
tran 0.5u 510u 0 2u
meas tran iq_low avg i(VSUP) from=410u to=510u
meas tran vref_low_end avg v(vref) from=500u to=510u
let iq_low_ua = -iq_low * 1e6
let settled_low = abs(vref_low_end - vref_low) <= 0.005 * vref_low

if running_full & settled_full
  echo "iq_full_ua = $&iq_full_ua"
else
  echo "supply: full rate did not settle to its running state"
end
if running_low & settled_low
  echo "iq_low_ua = $&iq_low_ua"
else
  echo "supply: low power did not settle to its running state"
end
.endc
.end
