BLORA line regulation of VREF from 2.7 to 5.5 V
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
VSUP vdds 0 {vdd}
VENW enw 0 1
VMODEW modew 0 0
.option num_threads=1
* KLU and 0.2 V steps keep the sweep short on the extracted core, where most points need gmin stepping
.option klu

.control
set num_threads=1
let running = 0
dc VSUP 2.7 5.5 0.2
let iq = -i(VSUP)
let running = (vecmin(iq) >= v(iq_floor_full)[0]) & (vecmin(v(xdut.vcore)) >= 1)
let linereg_mv_per_v = (vecmax(v(vref)) - vecmin(v(vref))) / 2.8 * 1000
if running
  echo "linereg_mv_per_v = $&linereg_mv_per_v"
else
  echo "linereg: a point of the sweep is not the running state"
end
.endc
.end
