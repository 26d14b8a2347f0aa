BLORA model fit: Q1 emitter-base voltage at the stack current of each mode
.include @HEADER@
.option num_threads=1
* a millivolt is a tenth of a percent, so the default tolerance is too coarse for the fit
.option reltol=1e-5

* Q1 AS DRAWN
* every unit of the mirror returns through Q1, with the trim units and the series pairs at their
* measured shares
@Q1@
IQ 0 s0 4u

.control
set num_threads=1
@UNIT@
@Q1_UNITS@
foreach m 0 1
  let low_power = $m
  let t = -40
  while t <= 125
    option temp = $&t
    let x = (t + 273.15 - t0) / t0
    let unit = exp((1 - low_power) * (a0_0 + a1_0*x + a2_0*x*x + a3_0*x*x*x + a4_0*x*x*x*x + a5_0*x*x*x*x*x) + low_power * (a0_1 + a1_1*x + a2_1*x*x + a3_1*x*x*x + a4_1*x*x*x*x + a5_1*x*x*x*x*x))
    let dt = t - 27
    let units = (1 - low_power) * (n0_0 + n1_0*dt + n2_0*dt*dt + n3_0*dt*dt*dt) + low_power * (n0_1 + n1_1*dt + n2_1*dt*dt + n3_1*dt*dt*dt)
    let iq = units * unit
    alter IQ dc = $&iq
    op
    echo "q1 $m $&t $&iq $&v(s0)"
    let t = t + 5
  end
end
.endc
.end
