BLORA macro from its flat extraction: start-up transient and VREF at the default code
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/views/blora_top.spice
.param vdd=3.3 lp=0 level=3
.include benches/include/harness.inc
XDUT vdd 0 en mode trim0 trim1 trim2 trim3 trim4 trim5 vref blora
VSUP vdds 0 DC {vdd} PWL(0 0 10u {vdd})
VENW enw 0 1
VMODEW modew 0 0
.option num_threads=1

.control
set num_threads=1
let vref_dc = 0
let running = 0

* RUNNING STATE
op
let vref_dc = v(vref)
let running = (-i(VSUP) >= v(iq_floor_full)) & (vref_dc >= 1)

* START-UP
tran 0.5u 510u 0 1u
meas tran vref_end avg v(vref) from=500u to=510u
if running & (abs(vref_end - vref_dc) <= 0.005 * vref_dc)
  echo "vref_v = $&vref_end"
else
  echo "top: the run did not reach the running state (DC $&vref_dc V, end of transient $&vref_end V)"
end
.endc
.end
