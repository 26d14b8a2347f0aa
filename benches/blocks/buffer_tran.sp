buffer offset, steps, enable and supply current
.include cells/blora_buffer.spice
.option num_threads=1
.param vdd=3.3

* SUPPLY AND BIAS
* 10 us supply ramp, the DC value serves the temperature sweep
VSUP vdds 0 dc {vdd} pwl(0 0 10u {vdd})
RSUP vdds vdd 10
XPD pb pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
IPB pb 0 100n

* ENABLE
* off from 400 us to 500 us
VENW enw 0 dc 1 pwl(0 1 400u 1 400.1u 0 500u 0 500.1u 1)
BENA ena 0 V = v(vdd)*v(enw)
BENAB enab 0 V = v(vdd)*(1-v(enw))

* INPUT FROM THE CORE
* 1.24 V, then a step to 1.26 V at 200 us and to 1.22 V at 300 us
VIN vin 0 dc 1.24 pwl(0 1.24 200u 1.24 200.1u 1.26 300u 1.26 300.1u 1.22)
RIN vin inp 200k

* BUFFER CURRENT PROBE
VIQ vdd vddb 0

XBUF vddb 0 pb ena enab inp out out blora_buffer
CLOAD out 0 100p
.nodeset v(out)=1.24

.control
set num_threads=1

* OFFSET OVER TEMPERATURE
* Every point must draw at least half of the typical buffer current (17.3 uA at tt, 27 C),
* or the offsets are not printed.
dc temp -40 125 5
let offset_mv = 1000*(v(out)-v(inp))
let iq_dc = i(viq)
meas dc offset_cold_mv find offset_mv at=-40
meas dc offset_mv_27 find offset_mv at=27
meas dc offset_hot_mv find offset_mv at=125
meas dc offset_max_mv max offset_mv
meas dc offset_min_mv min offset_mv
let offset_drift_uv_per_c = 1000*(offset_hot_mv-offset_cold_mv)/165
let offset_span_mv = offset_max_mv-offset_min_mv
let iq_dc_min_ua = 1e6*vecmin(iq_dc)
if iq_dc_min_ua ge 8.64
  echo "offset_mv = $&offset_mv_27"
  echo "offset_cold_mv = $&offset_cold_mv"
  echo "offset_hot_mv = $&offset_hot_mv"
  echo "offset_span_mv = $&offset_span_mv"
  echo "offset_drift_uv_per_c = $&offset_drift_uv_per_c"
else
  echo "buffer_tran: the temperature sweep leaves the running state, buffer current down to $&iq_dc_min_ua uA"
end

foreach mode 0 1
  if $mode = 0
    alter ipb dc=100n
  else
    alter ipb dc=25n
  end
  tran 0.1u 700u 0 0.2u
  let err = abs(v(out)-v(inp))
  let iq = i(viq)
  let settle_ramp_s = 0
  let settle_rise_s = 0
  let settle_fall_s = 0
  let settle_en_s = 0

* START-UP
  meas tran settle_ramp_s when err=6.2m fall=last from=10u to=190u
  meas tran out_peak_v max v(out) from=0 to=190u
  let settle_ramp_us = 1e6*settle_ramp_s

* STEPS
  meas tran settle_rise_s when err=1m fall=last from=200u to=295u
  meas tran settle_fall_s when err=1m fall=last from=300u to=395u
  let step_rise_us = 1e6*settle_rise_s-200
  let step_fall_us = 1e6*settle_fall_s-300

* SUPPLY CURRENT
  meas tran iq_a avg iq from=150u to=195u
  meas tran iq_off_a avg iq from=450u to=495u
  meas tran out_off_v find v(out) at=495u
  let iq_ua = 1e6*iq_a
  let iq_off_na = 1e9*iq_off_a

* ENABLE AGAIN
  meas tran settle_en_s when err=6.2m fall=last from=500u to=695u
  let settle_en_us = 1e6*settle_en_s-500

* RUNNING STATE
* OUT within 0.5% of INP at the end of every window, and at least half of the
* typical buffer current (17.3 uA full rate, 4.36 uA low power)
  meas tran err_ramp find err at=195u
  meas tran err_rise find err at=295u
  meas tran err_fall find err at=395u
  meas tran err_en find err at=695u
  let floor_ua = 8.64
  if $mode = 1
    let floor_ua = 2.18
  end
  let ended = (err_ramp le 6.2m) & (err_rise le 6.2m) & (err_fall le 6.2m) & (err_en le 6.2m)
  if ended & (iq_ua ge floor_ua)
    echo "iq_ua_lp$mode = $&iq_ua"
    echo "iq_off_na_lp$mode = $&iq_off_na"
    echo "out_off_v_lp$mode = $&out_off_v"
    echo "out_peak_v_lp$mode = $&out_peak_v"
    if settle_ramp_s gt 0
      echo "settle_ramp_us_lp$mode = $&settle_ramp_us"
    end
    if settle_en_s gt 0
      echo "settle_en_us_lp$mode = $&settle_en_us"
    end
* the step bands are 1 mV wide, so an offset above 1 mV leaves them unmet
    if settle_rise_s gt 0
      echo "step_rise_us_lp$mode = $&step_rise_us"
    end
    if settle_fall_s gt 0
      echo "step_fall_us_lp$mode = $&step_fall_us"
    end
  else
    echo "buffer_tran: lp = $mode does not end in the running state ($&iq_ua uA)"
  end
end
.endc
.end
