BLORA buffer alone in unity gain into 100 pF: phase margin in the worse of the two modes
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/blora_buffer.spice
.param vdd=3.3
.option num_threads=1

* SUPPLY AND BIAS
* PB comes from a mirror diode like the generator's, fed with the typical I_B of each mode
VSUP vdds 0 {vdd}
RSUP vdds vdd 10
XPREF pb pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
IB pb 0 100n

* PINS
* enabled, both enables through 1 kohm from sources that follow the supply
BENA ena_drv 0 V = v(vdds)
RENA ena_drv ena 1k
RENAB 0 enab 1k

* INPUT
* 1.25 V through 200 kohm, about the core's output impedance at VCORE
VIN vin 0 1.25
RIN vin inp 200k
.nodeset v(out)=1.25 v(inn)=1.25

* LOOP PROBES
* OUT is tied back to INN through the voltage probe, the current probe feeds OUT
VPROBE inn out DC 0 AC 0
IPROBE 0 out DC 0 AC 0

XBUF vdd 0 pb ena enab inp inn out blora_buffer
CLOAD out 0 100p

.control
set num_threads=1

* RESULTS
* made before the first analysis, so they live in the constant plot and outlast it
let margins = vector(2)
let offsets = vector(2)
let running = vector(2)

foreach mode 0 1
  if $mode = 0
    alter IB dc = 100n
  else
    alter IB dc = 25n
  end

* RUNNING STATE
* OUT must follow INP within 30 mV, or the run gives no figure
  op
  let const.offsets[$mode] = 1000 * (v(out) - v(inp))
  let const.running[$mode] = abs(v(out) - v(inp)) le 0.03

* Middlebrook's double injection: T = (Tv Ti - 1) / (Tv + Ti + 2), with the voltage probe
* driving the loaded side and the current probe feeding the driving side.
  alter VPROBE acmag = 1
  alter IPROBE acmag = 0
  ac dec 40 10 100meg
  let tv = -v(out) / v(inn)
  set voltage_plot = $curplot
  alter VPROBE acmag = 0
  alter IPROBE acmag = 1
  ac dec 40 10 100meg
  let ti = -(i(VPROBE) + 1) / i(VPROBE)
  let gain = ({$voltage_plot}.tv * ti - 1) / ({$voltage_plot}.tv + ti + 2)
  let gain_db = db(gain)
  let gain_deg = 180 / pi * cph(gain)
  let ugf = -1
  let phase = -1000
  meas ac ugf when gain_db=0 fall=1
  meas ac phase find gain_deg at=ugf
  let const.margins[$mode] = 180 + phase
  if ugf < 0
    let const.running[$mode] = 0
  end
  let margin = const.margins[$mode]
  let offset = const.offsets[$mode]
  let ugf_khz = ugf / 1000
  echo "buffer: lp = $mode, margin $&margin deg at $&ugf_khz kHz, OUT - INP $&offset mV"
end

if running[0] & running[1]
  let pm_deg = vecmin(margins)
  let pm_full_deg = margins[0]
  let pm_low_deg = margins[1]
  echo "pm_deg = $&pm_deg"
  echo "pm_full_deg = $&pm_full_deg"
  echo "pm_low_deg = $&pm_low_deg"
else
  echo "buffer: a mode is not the running state or has no unity-gain crossing"
end
.endc
.end
