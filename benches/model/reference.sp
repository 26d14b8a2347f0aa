BLORA model comparison: VREF of the whole reference over temperature at one level, both modes
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/blora.spice
.param vdd=@VDD@ level=@LEVEL@
.include @ROOT@/benches/include/harness.inc
XDUT vdd 0 en mode trim0 trim1 trim2 trim3 trim4 trim5 vref blora
.include @ROOT@/benches/include/nodeset.inc
VSUP vdds 0 {vdd}
VENW enw 0 1
VMODEW modew 0 0
.option num_threads=1
* As in the trim bench, the extracted core needs gmin stepping at most points. With the default
* tolerance a point of a DC sweep can land a millivolt off the curve, and at a tighter one the
* sweep's first point in low power fails to the off state. Operating points in 15 C steps
* outward from 27 C, each started from the last, hold the running state at 1e-4 and agree with
* 1e-5 to 10 uV where both converge. Every step changes either the temperature at full rate or
* the mode, so that each low-power point starts from full rate at its own temperature. The gate
* filter of the generator couples G to XA, and the low-power point at -25 C then needs more
* than the default 100 iterations.
.option klu reltol=1e-4 itl1=500

.control
set num_threads=1
foreach t 27 20 5 -10 -25 -40 27 35 50 65 80 95 110 125
  option temp = $t
  alter VMODEW dc = 0
  op
  if (-i(VSUP) < v(iq_floor_full)) | (v(xdut.vcore) < 1)
    echo "reference: full rate at $t C is not the running state"
  else
    echo "reference 0 $t $&v(vref)"
  end
  alter VMODEW dc = 1
  op
  if (-i(VSUP) < v(iq_floor_low)) | (v(xdut.vcore) < 1)
    echo "reference: low power at $t C is not the running state"
  else
    echo "reference 1 $t $&v(vref)"
  end
  alter VMODEW dc = 0
  op
end
.endc
.end
