buffer loop phase margin, Middlebrook injection at INN
.include cells/blora_buffer.spice
.option num_threads=1
.param vdd=3.3

* SUPPLY AND BIAS
VSUP vdds 0 {vdd}
RSUP vdds vdd 10
XPD pb pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
IPB pb 0 100n
VENA ena 0 {vdd}
VENAB enab 0 0

* INPUT FROM THE CORE
VIN vin 0 1.24
RIN vin inp 200k
.nodeset v(out)=1.24

* LOOP BREAK
* OUT to INN closed through the injection pair
VINJ inn out dc 0 ac 1
IINJ 0 inn dc 0 ac 0

XBUF vdd 0 pb ena enab inp inn out blora_buffer
CLOAD out 0 100p

.control
set num_threads=1
let follows = vector(2)
let offset = vector(2)
foreach mode 0 1
  if $mode = 0
    alter ipb dc=100n
  else
    alter ipb dc=25n
  end

* RUNNING STATE
* OUT must follow INP within 0.5%, or the mode's figures are not printed
  op
  let const.follows[$mode] = abs(v(out)-v(inp)) le 0.005*v(inp)
  let const.offset[$mode] = 1000*(v(out)-v(inp))
  destroy $curplot

* VOLTAGE INJECTION
  alter vinj acmag=1
  alter iinj acmag=0
  ac dec 40 1 100meg
  let tv = -v(out)/v(inn)
  set vplot = $curplot

* CURRENT INJECTION
  alter vinj acmag=0
  alter iinj acmag=1
  ac dec 40 1 100meg
* i(vinj) flows from INN into OUT, so the output side returns -i(vinj) and INN takes 1-i(vinj)
  let ti = i(vinj)/(1-i(vinj))

* MIDDLEBROOK COMBINATION
  let tloop = ({$vplot}.tv*ti-1)/({$vplot}.tv+ti+2)
  let tdb = db(tloop)
  let tph = 180/pi*cph(tloop)
  meas ac ugf when tdb=0 fall=1
  meas ac phase_ugf find tph at=ugf
  meas ac dc_gain_db find tdb at=1
  let pm = 180+phase_ugf
  let ugf_khz = ugf/1000
  let offset_mv = const.offset[$mode]
  if const.follows[$mode] = 1
    echo "buffer_pm_deg_lp$mode = $&pm"
    echo "buffer_ugf_khz_lp$mode = $&ugf_khz"
    echo "buffer_loop_gain_db_lp$mode = $&dc_gain_db"
  else
    echo "buffer_loop: lp = $mode is not the running state, OUT - INP = $&offset_mv mV"
  end
end
.endc
.end
