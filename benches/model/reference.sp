BLORA model comparison: VREF of the whole reference over temperature at one level, both modes
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/include/blora_wired.inc
.param vdd=@VDD@ level=@LEVEL@
.include @ROOT@/benches/include/harness.inc
XDUT vdd 0 en mode trim0 trim1 trim2 trim3 trim4 trim5 vref blora
.include @ROOT@/benches/include/nodeset.inc
VSUP vdds 0 {vdd}
VENW enw 0 1
VMODEW modew 0 0
.option num_threads=1
* As in the trim bench, a DC sweep over temperature puts a point near 80 C off the curve, and at
* a tighter tolerance its first low-power point falls to the off state. Each temperature is an
* operating point of its own at reltol 1e-4, which agrees with 1e-5 to 10 uV where both converge.
* Since the generator's gate filter, the low-power point at -25 C needs more than the default
* 100 iterations. With every block extracted, the low-power point at -40 C and level 2 ended in a
* false solution whose supply current flowed back into VSUP. A 1e12 ohm shunt on every node
* removes it and moves VREF by about 0.1 mV in low power and 20 uV at full rate.
.option klu reltol=1e-4 itl1=500 rshunt=1e12

.control
set num_threads=1
foreach t -40 -25 -10 5 20 27 35 50 65 80 95 110 125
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
end
.endc
.end
