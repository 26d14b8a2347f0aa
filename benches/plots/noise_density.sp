BLORA output noise density of VREF from 10 Hz to 100 kHz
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
VMODEW modew 0 {lp}
.option num_threads=1

.control
set num_threads=1
set wr_singlescale

* RESULTS
* made before the first analysis, so they live in the constant plot and outlast it
let running = 0
let floor = 0
let vn_1k_nv = 0
let f_check = 0

op
let floor = v(iq_floor_full)
if v(modew) > 0.5
  let floor = v(iq_floor_low)
end
let running = (-i(VSUP) >= floor) & (v(xdut.vcore) >= 1)

* DENSITY
* The spectrum goes to noise.txt in the run folder: frequency, V/sqrt(Hz) at VREF.
noise v(vref) VSUP dec 20 10 100k 1
setplot noise1
wrdata noise.txt onoise_spectrum
* 1 kHz is point 40 of a sweep from 10 Hz at 20 points a decade; meas does not read a noise plot
let vn_1k_nv = real(onoise_spectrum[40]) * 1e9
let f_check = real(frequency[40])
setplot noise2
let vn_uvrms = onoise_total * 1e6
if running
  echo "vn_uvrms = $&vn_uvrms"
  if abs(f_check - 1000) < 1e-3
    echo "vn_1k_nv_per_rthz = $&vn_1k_nv"
  else
    echo "noise_density: point 40 of the spectrum is not at 1 kHz"
  end
else
  echo "noise_density: the operating point is not the running state"
end
.endc
.end
