BLORA supply rejection at VREF, 1 kHz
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
let running = 0
op
let running = (-i(VSUP) >= v(iq_floor_full)) & (v(xdut.vcore) >= 1)
ac lin 1 1k 1k
let psrr_db = -db(v(vref))
if running
  echo "psrr_db = $&psrr_db"
else
  echo "psrr: the operating point is not the running state"
end
.endc
.end
