blora_core temperature coefficient over trim codes

.include cells/blora_core.spice
.option num_threads=1
.param vdd=3.3
.csparam vsup={vdd}

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
XPREF pb pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
* Sink in nA set by viset. Its temperature law is chosen by vlaw: 0 constant,
* 1 proportional to absolute temperature, 2 square root of it (mobility times UT^2).
BSINK pb 0 I = 1e-9*v(iset)*((temper + 273.15)/300.15)^(v(law) - 0.75*v(law)*(v(law) - 1))
VISET iset 0 100
VLAW law 0 0

* CONTROL PINS
VENAB enab 0 0
VLP lp 0 0
VLPB lpb 0 {vdd}
VTB0 tb0 0 0
VTB1 tb1 0 0
VTB2 tb2 0 0
VTB3 tb3 0 0
VTB4 tb4 0 0
VTB5 tb5 0 0
VTBB0 tbb0 0 {vdd}
VTBB1 tbb1 0 {vdd}
VTBB2 tbb2 0 {vdd}
VTBB3 tbb3 0 {vdd}
VTBB4 tbb4 0 {vdd}
VTBB5 tbb5 0 {vdd}

* CORE AND BUFFER INPUT LOAD
XCORE vdd 0 pb enab lp lpb tb0 tb1 tb2 tb3 tb4 tb5 tbb0 tbb1 tbb2 tbb3 tbb4 tbb5 vcore blora_core
CL vcore 0 100f

.control
set num_threads=1

* RESULT VECTORS
* index = law*14 + mode*7 + (N - 1)
setplot const
let tcv = vector(42)
let v27v = vector(42)
let vdsv = vector(42)
let stressv = vector(42)
let vsdv = vector(42)
let iddv = vector(42)
let npts = vector(42)
let okv = vector(42)
let vminv = vector(42)

* SWEEPS
foreach law 0 1 2
  alter vlaw dc = $law
  foreach mode 0 1
    if $mode = 1
      alter viset dc = 25
      alter vlp dc = $&vsup
      alter vlpb dc = 0
    else
      alter viset dc = 100
      alter vlp dc = 0
      alter vlpb dc = $&vsup
    end
    foreach n 0 1 2 3 4 5 6
      foreach k 0 1 2 3 4 5
        if $k < $n
          alter vtb$k dc = $&vsup
          alter vtbb$k dc = 0
        else
          alter vtb$k dc = 0
          alter vtbb$k dc = $&vsup
        end
      end
      dc temp -40 125 5
      let vc = v(vcore)
      let v27 = vc[13] + 0.4*(vc[14] - vc[13])
      let tc = (vecmax(vc) - vecmin(vc))/v27/165*1e6
      let ut = 8.617333e-5*(233.15 + 5*vector(length(vc)))
      let vds1 = vecmin((v(xcore.g1) - v(xcore.s1))/ut)
      let vds2 = vecmin((v(xcore.g2) - v(xcore.s2))/ut)
      let vds3 = vecmin((v(xcore.g3) - v(xcore.s3))/ut)
      let vds4 = vecmin((v(xcore.g4) - v(xcore.s4))/ut)
      let vds5 = vecmin((v(xcore.g5) - v(vcore))/ut)
      * min(a, b) = (a + b - abs(a - b))/2
      let vdsall = (vds1 + vds2 - abs(vds1 - vds2))/2
      let vdsall = (vdsall + vds3 - abs(vdsall - vds3))/2
      let vdsall = (vdsall + vds4 - abs(vdsall - vds4))/2
      let vdsall = (vdsall + vds5 - abs(vdsall - vds5))/2
* every nfet_01v8 has its body at S0 and its gate at or above its other terminals
      let stress = vecmax(v(xcore.g5) - v(xcore.s0))
      let stress4 = vecmax(v(xcore.g4) - v(xcore.s0))
      let stress = (stress + stress4 + abs(stress - stress4))/2
      let vsd = vecmin($&vsup - v(xcore.g5))
      let vsdf = vecmin($&vsup - v(xcore.f5))
      let vsd = (vsd + vsdf - abs(vsd - vsdf))/2
      let idd = -i(vdd)
      let idd27 = idd[13] + 0.4*(idd[14] - idd[13])
      let idx = $law*14 + $mode*7 + $n
      let const.tcv[idx] = tc
      let const.v27v[idx] = v27
      let const.vdsv[idx] = vdsall
      let const.stressv[idx] = stress
      let const.vsdv[idx] = vsd
      let const.iddv[idx] = idd27
      let const.npts[idx] = length(vc)
      let const.vminv[idx] = vecmin(vc)
      let const.okv[idx] = (length(vc) ge 34) & (vecmin(vc) ge 1)
      destroy $curplot
    end
  end
end
setplot const

* REPORT
* A sweep is in the running state when all 34 points converged and VCORE stays at
* or above 1 V. Only such sweeps give figures.
let ok = 1
let j = 0
while j < 42
  if okv[j] = 0
    let ok = 0
    let points = npts[j]
    let lowest = vminv[j]
    echo "core_tc: sweep $&j leaves the running state, $&points points, VCORE down to $&lowest V"
  end
  let j = j + 1
end
echo "sweeps_complete = $&ok"

foreach law 0 1 2
  set tag = ""
  if $law = 1
    set tag = "_ptat"
  end
  if $law = 2
    set tag = "_sqrt"
  end
  let best = -1
  let j = 0
  while j < 7
    let jf = $law*14 + j
    let jl = jf + 7
    let a = tcv[jf]
    let b = tcv[jl]
    let nn = j + 1
    if okv[jf] = 1
      echo "tc_full_n$&nn$tag = $&a"
      if best < 0
        let best = j
      end
      if tcv[jf] < tcv[$law*14 + best]
        let best = j
      end
    end
    if okv[jl] = 1
      echo "tc_low_n$&nn$tag = $&b"
    end
    let j = j + 1
  end
  if best < 0
    echo "core_tc: no full-rate sweep of law $law is in the running state"
  else
    let jf = $law*14 + best
    let jl = jf + 7
    let nbest = best + 1
    let a = tcv[jf]
    let c = v27v[jf]
    let e = iddv[jf]*1e6
    echo "best_n$tag = $&nbest"
    echo "tc_full_ppm$tag = $&a"
    echo "vcore_27_v$tag = $&c"
    echo "idd_27_ua$tag = $&e"
    if okv[jl] = 1
      let b = tcv[jl]
      let d = v27v[jl]
      let f = iddv[jl]*1e6
      echo "tc_low_ppm$tag = $&b"
      echo "vcore_27_low_v$tag = $&d"
      echo "idd_27_low_ua$tag = $&f"
    end
  end
end

* DEFAULT CODE AND HEADROOM
if okv[3] = 1
  let a = v27v[3]
  let a2 = tcv[3]
  echo "vcore_27_default_v = $&a"
  echo "tc_full_default_ppm = $&a2"
end
if okv[10] = 1
  let b = v27v[10]
  let b2 = tcv[10]
  echo "vcore_27_default_low_v = $&b"
  echo "tc_low_default_ppm = $&b2"
end
if ok = 1
  let a = vecmin(vdsv)
  let b = vecmax(stressv)
  let c = vecmin(vsdv)
  echo "min_up_vds_ut = $&a"
  echo "max_nfet_v = $&b"
  echo "min_vsd_g5_v = $&c"
end
.endc

.end
