BLORA model fit: start-up on EN and settling after MODE changes, whole reference
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/include/blora_wired.inc
.param vdd=@VDD@ level=@LEVEL@
.include @ROOT@/benches/include/harness.inc
XDUT vdd 0 en mode trim0 trim1 trim2 trim3 trim4 trim5 vref blora
VSUP vdds 0 {vdd}
* EN at 20 us, low power at 600 us, full rate again at 1100 us
VENW enw 0 PWL(0 0 20u 0 20.1u 1)
VMODEW modew 0 PWL(0 0 600u 0 600.1u 1 1100u 1 1100.1u 0)
.option num_threads=1
* a millivolt is a tenth of a percent, so the default tolerance is too coarse for the fit
.option reltol=1e-5

.control
set num_threads=1
tran 0.2u 1600u 0 1u
let iq = -i(VSUP)

* START-UP
meas tran vfull avg v(vref) from=560u to=600u
let v10 = 0.1 * vfull
let v90 = 0.9 * vfull
meas tran t10 when v(vref)=$&v10 rise=1 from=20u
meas tran t90 when v(vref)=$&v90 rise=1 from=20u

* MODE CHANGES
* the supply current's step carries the time constant; VREF itself moves by less than a millivolt
meas tran ifull avg iq from=560u to=600u
meas tran ilow avg iq from=1060u to=1100u
meas tran iback avg iq from=1560u to=1600u
let idown = ilow + 0.368 * (ifull - ilow)
let iup = iback - 0.368 * (iback - ilow)
meas tran tdown when iq=$&idown fall=last from=600u to=1100u
meas tran tup when iq=$&iup rise=last from=1100u to=1600u
let start10 = t10 - 20.1e-6
let start90 = t90 - 20.1e-6
let tau_low = tdown - 600.1e-6
let tau_full = tup - 1100.1e-6
echo "dynamics $&start10 $&start90 $&tau_low $&tau_full $&vfull $&ifull $&ilow"
.endc
.end
