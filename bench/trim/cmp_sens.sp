* ccomp: input offset per mV of threshold on each device of one half, with auto-zero and without
.include header.spice
.include sens_copy.spice
.include fins.spice

* drive the strobe from a logic-like source: 10 ps edges behind 150 ohm, 1.5 ns of auto-zero, 1 ns high
Vdd  vdd 0 {vdd}
Vck  cks 0 PULSE(0 {vdd} 1.5n 10p 10p 1n 4.5n)
Rck  cks ck 150
Cck  ck 0 1f
Vinn inn 0 0.25
Vinp inp 0 0.25
X1 vdd 0 ck inp inn out ccomp_sens
Cout out 0 1f

.control
option klu

* integrate by Gear with a 2 ps step limit, and count the runs that stop short: near the flip point the latch
* fires close to balance, and the kit's devices lose Newton there on 4 ps trapezoidal steps (ff_cold)
option method=gear

* make every vector before the first analysis
let short = 0
let tend = 0
let lo = 0
let hi = 0
let k = 0
let n = 0
let mid = 0
let vp = 0
let vdd = 0
let base = 0
let az = 0
let raw = 0
let mode = 0
let res = vector(2)
let saz = 0
let sraw = 0
let sig = 0
let span = 0
let steps = 0
let edges = 0
op
let vdd = v(vdd)

* bisect the flip point with no offset, then with 10 mV on each device held through auto-zero (within
* +-1.5 mV, 1.5 uV) and stepped in only at the strobe (raw, within +-30 mV, 59 uV)
let n = -1
foreach dev $devs
  let mode = 0
  while mode < 2
    if n >= 0
      if mode = 0
        alter @v.x1.{$dev}[pulse] = [ 10m 10m 0 1p 1p 1 2 ]
      else
        alter @v.x1.{$dev}[pulse] = [ 0 10m 1.5n 1p 1p 1 2 ]
      end
    end
    let span = 1.5m
    let steps = 11
    if mode = 1
      let span = 30m
      let steps = 10
    end
    let lo = -span
    let hi = span
    let k = 0
    while k < steps
      let mid = (lo + hi)/2
      let vp = 0.25 + mid
      alter vinp dc = $&vp
      destroy all
      let tend = 0
      tran 2p 2.6n 0 2p
      let tend = time[length(time)-1]
      if tend < 2.6n*0.999
        let short = short + 1
      end
      meas tran dec find v(out) at=2.6n
      if dec > vdd/2
        let hi = mid
      else
        let lo = mid
      end
      let k = k + 1
    end
    let res[mode] = (lo + hi)/2
    if abs(res[mode]) > 0.99*span
      let edges = edges + 1
    end
    let mode = mode + 1
    if n < 0
      let mode = 2
    end
  end
  if n < 0
    let base = res[0]
  else
    let az = (res[0] - base)/10m
    let raw = (res[1] - base)/10m
    alter @v.x1.{$dev}[pulse] = [ 0 0 0 1p 1p 1 2 ]
    echo "sens $&n $&az $&raw"
    let sig = 30m/sqrt(fins[n])
    let saz = saz + (az*sig)^2
    let sraw = sraw + (raw*sig)^2
  end
  let n = n + 1
end

* sum both halves, each device's sigma 30 mV over the square root of its fins
let saz = sqrt(2*saz)
let sraw = sqrt(2*sraw)
echo "cmp_sigma_az_v = $&saz"
echo "cmp_sigma_raw_v = $&sraw"
echo "cmp_sens_edges = $&edges"
echo "cmp_runs_short = $&short"
.endc
.end
