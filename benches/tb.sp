BLORA start-up transient and VREF at the default code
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
VMODEW modew 0 {lp}
.option num_threads=1

.control
set num_threads=1

* RESULTS
* made before the first analysis, so they live in the constant plot and outlast it
let vref_dc = 0
let vcore_dc = 0
let iq_dc = 0
let floor = 0
let running = 0

* RUNNING STATE AT THE SAME CORNER
op
let vref_dc = v(vref)
let vcore_dc = v(xdut.vcore)
let iq_dc = -i(VSUP) * 1e6
let floor = v(iq_floor_full)
if v(modew) > 0.5
  let floor = v(iq_floor_low)
end
let running = (iq_dc * 1e-6 >= floor) & (vcore_dc >= 1)
echo "vref_dc = $&vref_dc"
echo "iq_dc_ua = $&iq_dc"

* START-UP
tran 0.5u 510u 0 1u
meas tran vref_end avg v(vref) from=500u to=510u
meas tran vcore_end avg v(xdut.vcore) from=500u to=510u
meas tran iq_end avg i(VSUP) from=410u to=510u
let iq_ua = -iq_end * 1e6
let ended_inside = abs(vref_end - vref_dc) <= 0.005 * vref_dc
if running & ended_inside
  echo "vref_v = $&vref_end"
  echo "vcore_v = $&vcore_end"
  echo "iq_ua = $&iq_ua"
else
  echo "tb: the run did not reach the running state (DC $&vref_dc V, end of transient $&vref_end V)"
end
.endc
.end
