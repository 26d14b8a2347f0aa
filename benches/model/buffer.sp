BLORA model fit: buffer offset against temperature and supply, each mode
.include @HEADER@
.include @NETLIST@
.option num_threads=1
* a millivolt is a tenth of a percent, so the default tolerance is too coarse for the fit
.option reltol=1e-5

* SUPPLY AND BIAS
* a unit diode on PB carries the fitted unit current, as the generator's PB line does
VSUP vdd 0 @VDD@
XPD pb pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
IPB pb 0 100n
VENA ena 0 @VDD@
VENAB enab 0 0

* INPUT AT THE CORE'S LEVEL
VIN inp 0 1.23
XBUF vdd 0 pb ena enab inp out out blora_buffer
CLOAD out 0 100p

.control
set num_threads=1
@UNIT@
foreach m 0 1
  let low_power = $m
  let t = -40
  while t <= 125
    option temp = $&t
    let x = (t + 273.15 - t0) / t0
    let unit = exp((1 - low_power) * (a0_0 + a1_0*x + a2_0*x*x + a3_0*x*x*x + a4_0*x*x*x*x + a5_0*x*x*x*x*x) + low_power * (a0_1 + a1_1*x + a2_1*x*x + a3_1*x*x*x + a4_1*x*x*x*x + a5_1*x*x*x*x*x))
    alter IPB dc = $&unit
    alter VSUP dc = @VDD@
    alter VENA dc = @VDD@
    op
    let offset = v(out) - v(inp)
    echo "buffer $m $&t @VDD@ $&offset"
    foreach supply 2.7 5.5
      alter VSUP dc = $supply
      alter VENA dc = $supply
      op
      let offset = v(out) - v(inp)
      echo "buffer $m $&t $supply $&offset"
    end
    let t = t + 15
  end
end
.endc
.end
