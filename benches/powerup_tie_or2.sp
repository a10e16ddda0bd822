* TIE-fed ASVHB_OR2 power-up bench: VDD ramped from 0 in 10 ns, one TIE driving two C2_X1 and the B inputs of two stages, RST_N released hold after the ramp
.param ramp=10n hold=150u after=5u edge=0.1n cload=5f
.param release={ramp+hold} tstop={ramp+hold+after}
.csparam vsupply={vdd}
.csparam ramp_end={ramp}
.csparam release={release}

* the transient starts from the operating point with the supply at 0 V
VSUP vs 0 pwl(0 0 {ramp} {vdd})
VRST rst_n 0 pwl(0 0 {release} 0 {release + edge} {vdd})

* input A of both stages holds a false token from the middle of the ramp on
VAF a_f 0 pwl(0 0 {ramp/2} 0 {ramp/2 + edge} {vdd/2} {ramp} {vdd})

xtie hi lo vs 0 TIE
xc1 hi lo y1 vs 0 C2_X1
xc2 lo hi y2 vs 0 C2_X1

* stage b0 has B tied to 0 and must raise Q_F, stage b1 has B tied to 1 and must raise Q_T
* LVALB is on LO, so that the constant input never blocks the pre-charge
xb0 0 a_f lo hi a_f lo vs rst_n qt_b0 qf_b0 lack_b0 rvalq_b0 vs 0 ASVHB_OR2
xb1 0 a_f hi lo a_f lo vs rst_n qt_b1 qf_b1 lack_b1 rvalq_b1 vs 0 ASVHB_OR2

cy1 y1 0 {cload}
cy2 y2 0 {cload}
cqt_b0 qt_b0 0 {cload}
cqf_b0 qf_b0 0 {cload}
cqt_b1 qt_b1 0 {cload}
cqf_b1 qf_b1 0 {cload}

.options reltol=1e-4 method=gear
.tran 1n {tstop} 0 50n

.control
run
let vd = vsupply
let half = vd / 2
let last = length(time) - 1
let prev = last - 1
let later = time[1,$&last]
let void = -1e30
let lost = 0

* levels of the tie outputs at the release, as their distance from their rails
let hi_at = void
let lo_at = void
meas tran hi_at find v(hi) at=$&release
meas tran lo_at find v(lo) at=$&release
let lost = lost + (hi_at eq void) + (lo_at eq void)
let hi_low_pct = abs(vd - hi_at) / vd * 100
let lo_high_pct = abs(lo_at) / vd * 100
let tie_at_release_pct = hi_low_pct
if lo_high_pct gt hi_low_pct
  let tie_at_release_pct = lo_high_pct
end

* last time between the ramp and the release at which HI was below 90 % or LO above 10 % of VDD
* the stages kick both outputs at the release, so the window ends there
let unsettled = ((v(hi) lt 0.9 * vd) | (v(lo) gt 0.1 * vd)) & (time ge ramp_end) & (time le release)
let tie_settle_us = (vecmax(time * unsettled) - ramp_end) * 1e6
if tie_settle_us lt 0
  let tie_settle_us = 0
end

* each stage raises its right rail once after the release, never its wrong rail, and holds it
compose right values 0 1
let k = 0
let evaluation_errors = 0
foreach s b0 b1
  let qt = v(qt_{$s})
  let qf = v(qf_{$s})
  let good = qt
  let bad = qf
  if right[$&k] eq 0
    let good = qf
    let bad = qt
  end
  let after = later ge release
  let rises = floor(mean((good[1,$&last] gt half) & (good[0,$&prev] le half) & after) * last + 0.5)
  let wrong = floor(mean((bad[1,$&last] gt half) & after) * last + 0.5)
  let errors = abs(rises - 1) + (wrong gt 0) + (good[$&last] le half) + (bad[$&last] gt half)
  let evaluation_errors_{$s} = errors
  let wrong_rail_{$s} = wrong gt 0
  let evaluation_errors = evaluation_errors + errors
  let k = k + 1
end

* a failed measure withholds every figure, so that each row of the run fails for want of it
if lost eq 0
  print tie_at_release_pct hi_low_pct lo_high_pct evaluation_errors evaluation_errors_b0 evaluation_errors_b1
  print wrong_rail_b0 wrong_rail_b1
  if tie_at_release_pct le 10
    print tie_settle_us
  else
    echo powerup_tie_or2: HI and LO had not settled at the release
  end
else
  echo powerup_tie_or2: no figure is printed because $&lost measures failed
end
.endc
.end
