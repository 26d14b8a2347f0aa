buffer supply rejection and output noise
.include cells/blora_buffer.spice
.option num_threads=1
.param vdd=3.3

* SUPPLY AND BIAS
* the bench diode keeps PB a fixed VSG below VDD, as the generator does
VSUP vdds 0 dc {vdd} ac 1
RSUP vdds vdd 10
XPD pb pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
IPB pb 0 100n
BENA ena 0 V = v(vdd)
VENAB enab 0 0

* INPUT FROM THE CORE
VIN vin 0 dc 1.24 ac 0
RIN vin inp 200k
* the noise analysis repeats the operating point and does not converge without this
.nodeset v(out)=1.24

XBUF vdd 0 pb ena enab inp out out blora_buffer
CLOAD out 0 100p

.control
set num_threads=1
let running = 0
op
let vout = v(out)
print vout

* RUNNING STATE
* OUT must follow INP within 0.5%, or nothing is printed
let const.running[0] = abs(v(out)-v(inp)) le 0.005*v(inp)
if const.running = 0
  echo "buffer_psrr: the operating point is not the running state"
end

* PSRR
ac dec 40 10 10meg
let psrr = -db(v(out)/v(vdd))
meas ac psrr_db find psrr at=1k
meas ac psrr_10k_db find psrr at=10k
meas ac psrr_100_db find psrr at=100
if const.running = 1
  echo "psrr_db = $&psrr_db"
end

* NOISE
* default solver, KLU breaks .noise
noise v(out) vin dec 20 10 100k
let vn_uvrms = 1e6*onoise_total
if const.running = 1
  echo "vn_uvrms = $&vn_uvrms"
end

* BUFFER SHARE
* the second run makes the 200 kohm source noiseless, leaving the buffer's own noise
alter rin noisy=0
noise v(out) vin dec 20 10 100k
let vn_buffer_uvrms = 1e6*onoise_total
if const.running = 1
  echo "vn_buffer_uvrms = $&vn_buffer_uvrms"
end
.endc
.end
