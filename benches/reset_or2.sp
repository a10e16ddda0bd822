* ASVHB_OR2 reset bench: RST_N asserted and released with a valid code and RACK high, with null inputs, and in a chain of two stages
.include token_env.sp

* timing
* every transition is allowed one phase, and reset is held for hold after it is asserted
* at ss, -40 C and 0.6 V the extracted stage takes 25 ns from RST_N falling to LACK high and
* 22 ns from RST_N rising to LACK falling, so a phase is twice that and the skew two phases
.param phase=50n hold=1u skew=100n ramp=0.1n drain=300n cload=5f
.param start=5n on={start + 2*phase} assert={on + 2*phase} release={assert + hold}
.param null={release + 2*phase} tstop={release + drain}
.csparam vsupply={vdd}
.csparam phase={phase}
.csparam on={on}
.csparam assert={assert}
.csparam release={release}
.csparam skew={skew}

VENV env 0 {vdd}
VZERO zero 0 0

* the dc value of each source is its level while reset is held, for the operating point
* reset of the single stages
VRST rst_n 0 dc 0 pwl(0 0 {on} 0 {on + ramp} {vdd} {assert} {vdd} {assert + ramp} 0 {release} 0 {release + ramp} {vdd})

* RACK of the single stages, high until the handshake after the release
VRACK rack 0 dc {vdd} pwl(0 {vdd} {null + phase} {vdd} {null + phase + ramp} 0 {null + 2*phase} 0 {null + 2*phase + ramp} {vdd})

* held code and its validity
VHELD held 0 dc {vdd} pwl(0 0 {start} 0 {start + ramp} {vdd} {null} {vdd} {null + ramp} 0)

* tokens before and after the reset, with their validity
VOLD old 0 dc 0 pwl(0 0 {start} 0 {start + ramp} {vdd} {on + phase} {vdd} {on + phase + ramp} 0)
VNEW new 0 dc 0 pwl(0 0 {release + phase} 0 {release + phase + ramp} {vdd} {null} {vdd} {null + ramp} 0)
bboth both 0 v = max(v(old), v(new))

* one stage for each held code, with its own supply so that its reset current can be read alone
Vdd_a0b0 vdd_a0b0 0 {vdd}
Vdd_a0b1 vdd_a0b1 0 {vdd}
Vdd_a1b0 vdd_a1b0 0 {vdd}
Vdd_a1b1 vdd_a1b1 0 {vdd}
xa0b0 zero held zero held held held rack rst_n qt_a0b0 qf_a0b0 lack_a0b0 rvalq_a0b0 vdd_a0b0 0 ASVHB_OR2
xa0b1 zero held held zero held held rack rst_n qt_a0b1 qf_a0b1 lack_a0b1 rvalq_a0b1 vdd_a0b1 0 ASVHB_OR2
xa1b0 held zero zero held held held rack rst_n qt_a1b0 qf_a1b0 lack_a1b0 rvalq_a1b0 vdd_a1b0 0 ASVHB_OR2
xa1b1 held zero held zero held held rack rst_n qt_a1b1 qf_a1b1 lack_a1b1 rvalq_a1b1 vdd_a1b1 0 ASVHB_OR2

* stages that hold a token with null inputs when reset is asserted, and take one of the other rail after the release
Vdd_nullt vdd_nullt 0 {vdd}
Vdd_nullf vdd_nullf 0 {vdd}
xnullt old new old new both both rack rst_n qt_nullt qf_nullt lack_nullt rvalq_nullt vdd_nullt 0 ASVHB_OR2
xnullf new old new old both both rack rst_n qt_nullf qf_nullf lack_nullf rvalq_nullf vdd_nullf 0 ASVHB_OR2

* chains of two stages, stage 1 driving input A of stage 2, with reset released first to
* stage 1 (chain up) or to stage 2 (chain down)
* every source sends two tokens, A of stage 1 true and then false and each B false
VGO go 0 pwl(0 0 {start} 0 {start + ramp} {vdd})
VEARLY early 0 pwl(0 0 {on} 0 {on + ramp} {vdd})
VLATE late 0 pwl(0 0 {on + skew} 0 {on + skew + ramp} {vdd})

Vdd_up1 vdd_up1 0 {vdd}
Vdd_up2 vdd_up2 0 {vdd}
xbit_up va_up1 env bit_up token_toggle first=1
xsa_up1 lack_up1 go bit_up env at_up1 af_up1 va_up1 token_source tokens=2 rise=2n fall=2n
xsb_up1 lack_up1 go zero env bt_up1 bf_up1 vb_up1 token_source tokens=2 rise=2n fall=2n
xup1 at_up1 af_up1 bt_up1 bf_up1 va_up1 vb_up1 lack_up2 early qt_up1 qf_up1 lack_up1 rvalq_up1 vdd_up1 0 ASVHB_OR2
xsb_up2 lack_up2 go zero env bt_up2 bf_up2 vb_up2 token_source tokens=2 rise=2n fall=2n
xup2 qt_up1 qf_up1 bt_up2 bf_up2 rvalq_up1 vb_up2 rack_up late qt_up2 qf_up2 lack_up2 rvalq_up2 vdd_up2 0 ASVHB_OR2
xsink_up rvalq_up2 go env rack_up token_sink rise=2n fall=2n

Vdd_down1 vdd_down1 0 {vdd}
Vdd_down2 vdd_down2 0 {vdd}
xbit_down va_down1 env bit_down token_toggle first=1
xsa_down1 lack_down1 go bit_down env at_down1 af_down1 va_down1 token_source tokens=2 rise=2n fall=2n
xsb_down1 lack_down1 go zero env bt_down1 bf_down1 vb_down1 token_source tokens=2 rise=2n fall=2n
xdown1 at_down1 af_down1 bt_down1 bf_down1 va_down1 vb_down1 lack_down2 late qt_down1 qf_down1 lack_down1 rvalq_down1 vdd_down1 0 ASVHB_OR2
xsb_down2 lack_down2 go zero env bt_down2 bf_down2 vb_down2 token_source tokens=2 rise=2n fall=2n
xdown2 qt_down1 qf_down1 bt_down2 bf_down2 rvalq_down1 vb_down2 rack_down early qt_down2 qf_down2 lack_down2 rvalq_down2 vdd_down2 0 ASVHB_OR2
xsink_down rvalq_down2 go env rack_down token_sink rise=2n fall=2n

* loads of the outputs that no stage of the bench drives
cqt_a0b0 qt_a0b0 0 {cload}
cqf_a0b0 qf_a0b0 0 {cload}
clack_a0b0 lack_a0b0 0 {cload}
crvalq_a0b0 rvalq_a0b0 0 {cload}
cqt_a0b1 qt_a0b1 0 {cload}
cqf_a0b1 qf_a0b1 0 {cload}
clack_a0b1 lack_a0b1 0 {cload}
crvalq_a0b1 rvalq_a0b1 0 {cload}
cqt_a1b0 qt_a1b0 0 {cload}
cqf_a1b0 qf_a1b0 0 {cload}
clack_a1b0 lack_a1b0 0 {cload}
crvalq_a1b0 rvalq_a1b0 0 {cload}
cqt_a1b1 qt_a1b1 0 {cload}
cqf_a1b1 qf_a1b1 0 {cload}
clack_a1b1 lack_a1b1 0 {cload}
crvalq_a1b1 rvalq_a1b1 0 {cload}
cqt_nullt qt_nullt 0 {cload}
cqf_nullt qf_nullt 0 {cload}
clack_nullt lack_nullt 0 {cload}
crvalq_nullt rvalq_nullt 0 {cload}
cqt_nullf qt_nullf 0 {cload}
cqf_nullf qf_nullf 0 {cload}
clack_nullf lack_nullf 0 {cload}
crvalq_nullf rvalq_nullf 0 {cload}
cqt_up2 qt_up2 0 {cload}
cqf_up2 qf_up2 0 {cload}
crvalq_up2 rvalq_up2 0 {cload}
cqt_down2 qt_down2 0 {cload}
cqf_down2 qf_down2 0 {cload}
crvalq_down2 rvalq_down2 0 {cload}

* reltol=1e-3 halves the run against 1e-4, and moves the judged levels by less than 0.1 % of VDD
.options reltol=1e-3
.tran 0.1n {tstop} 0 5n

.control
* supply current of each single stage at the operating point with reset held
op
let steady = vector(6)
let steady[0] = -i(vdd_a0b0)
let steady[1] = -i(vdd_a0b1)
let steady[2] = -i(vdd_a1b0)
let steady[3] = -i(vdd_a1b1)
let steady[4] = -i(vdd_nullt)
let steady[5] = -i(vdd_nullf)

run
let vd = vsupply
let half = vd / 2
let last = length(time) - 1
let prev = last - 1
let later = time[1,$&last]
let void = -1e30
let lost = 0

* windows of the single stages
let reset_on = phase
let reset_held = assert + phase
let settled = release - 1n
let first = (later ge on) & (later lt assert)
let held = (later ge assert) & (later lt release)
let after = later ge release

* rises of Q_T and Q_F expected before the reset and after the release
compose first_t values 0 1 1 1 1 0
compose first_f values 1 0 0 0 0 1
compose after_t values 0 1 1 1 0 1
compose after_f values 1 0 0 0 1 0
let evaluations = 0
let evaluations_expected = 0
let evaluation_errors = 0
let both_high = 0
let currents = vector(6)
let holding = vector(6)
let rails = vector(10)
let lacks = vector(10)
let resets = vector(6)
let releases = vector(4)

let k = 0
foreach s a0b0 a0b1 a1b0 a1b1 nullt nullf
  let qt = v(qt_{$s})
  let qf = v(qf_{$s})
  let lack = v(lack_{$s})
  let supply = -i(vdd_{$s})
  let rail_t = abs(qt)
  let rail_f = abs(qf)

  * levels while reset is held, and the supply current at the end of the hold
  let rt1 = void
  let rf1 = void
  let rt2 = void
  let rf2 = void
  let l1 = void
  let l2 = void
  let c = void
  meas tran rt1 max rail_t from=$&reset_on to=$&on
  meas tran rf1 max rail_f from=$&reset_on to=$&on
  meas tran rt2 max rail_t from=$&reset_held to=$&release
  meas tran rf2 max rail_f from=$&reset_held to=$&release
  meas tran l1 min lack from=$&reset_on to=$&on
  meas tran l2 min lack from=$&reset_held to=$&release
  meas tran c find supply at=$&settled
  let lost = lost + (rt1 eq void) + (rf1 eq void) + (rt2 eq void) + (rf2 eq void) + (l1 eq void) + (l2 eq void) + (c eq void)
  let rail_high = rt1
  if rf1 gt rail_high
    let rail_high = rf1
  end
  if rt2 gt rail_high
    let rail_high = rt2
  end
  if rf2 gt rail_high
    let rail_high = rf2
  end
  let lack_low = l1
  if l2 lt lack_low
    let lack_low = l2
  end
  let rails_in_reset_{$s}_pct = rail_high / vd * 100
  let lack_in_reset_{$s}_pct = lack_low / vd * 100
  let reset_current_{$s}_ua = op1.steady[$&k] * 1e6
  let hold_current_{$s}_ua = c * 1e6
  let rails[$&k] = rails_in_reset_{$s}_pct
  let lacks[$&k] = lack_in_reset_{$s}_pct
  let currents[$&k] = reset_current_{$s}_ua
  let holding[$&k] = hold_current_{$s}_ua

  * time from the assertion to LACK high
  let dr = void
  meas tran dr trig v(rst_n) val=$&half fall=1 targ lack val=$&half rise=1
  let lost = lost + (dr eq void)
  let resets[$&k] = dr * 1e9

  * rises of each rail in each window
  let up_t = (qt[1,$&last] gt half) & (qt[0,$&prev] le half)
  let up_f = (qf[1,$&last] gt half) & (qf[0,$&prev] le half)
  let n_first_t = floor(mean(up_t * first) * last + 0.5)
  let n_first_f = floor(mean(up_f * first) * last + 0.5)
  let n_held = floor(mean((up_t + up_f) * held) * last + 0.5)
  let n_after_t = floor(mean(up_t * after) * last + 0.5)
  let n_after_f = floor(mean(up_f * after) * last + 0.5)
  let evaluations = evaluations + n_after_t + n_after_f
  let evaluations_expected = evaluations_expected + after_t[$&k] + after_f[$&k]
  let errors = abs(n_first_t - first_t[$&k]) + abs(n_first_f - first_f[$&k]) + n_held
  let errors = errors + abs(n_after_t - after_t[$&k]) + abs(n_after_f - after_f[$&k])
  let evaluation_errors_{$s} = errors
  let evaluation_errors = evaluation_errors + errors

  let both = (qt gt half) & (qf gt half)
  let both_high = both_high + both[0] + floor(mean(both[1,$&last] gt both[0,$&prev]) * last + 0.5)
  let k = k + 1
end

* time from the release to LACK falling, in the stages that hold a code
let k = 0
foreach s a0b0 a0b1 a1b0 a1b1
  let dt = void
  meas tran dt trig v(rst_n) val=$&half rise=2 targ v(lack_{$s}) val=$&half fall=2
  let lost = lost + (dt eq void)
  let releases[$&k] = dt * 1e9
  let k = k + 1
end

* chain stages while their own reset is held
* the release of the neighbour kicks the LACK of a stage still in reset through the RACK gates,
* so the stage released later is judged from one phase after that edge
let first_release = on
let second_release = on + skew
let kick_end = on + phase
let kicks = vector(2)
let k = 6
foreach s up1 down2 up2 down1
  let from_time = reset_on
  let to_time = first_release
  if k ge 8
    let from_time = kick_end
    let to_time = second_release
  end
  let rail_t = abs(v(qt_{$s}))
  let rail_f = abs(v(qf_{$s}))
  let rt = void
  let rf = void
  let l = void
  meas tran rt max rail_t from=$&from_time to=$&to_time
  meas tran rf max rail_f from=$&from_time to=$&to_time
  meas tran l min v(lack_{$s}) from=$&from_time to=$&to_time
  let lost = lost + (rt eq void) + (rf eq void) + (l eq void)
  if k ge 8
    let kick = void
    meas tran kick min v(lack_{$s}) from=$&first_release to=$&kick_end
    let lost = lost + (kick eq void)
    let j = k - 8
    let kicks[$&j] = (vd - kick) / vd * 100
  end
  let rail_high = rt
  if rf gt rt
    let rail_high = rf
  end
  let rails_in_reset_{$s}_pct = rail_high / vd * 100
  let lack_in_reset_{$s}_pct = l / vd * 100
  let rails[$&k] = rails_in_reset_{$s}_pct
  let lacks[$&k] = lack_in_reset_{$s}_pct

  let both = (v(qt_{$s}) gt half) & (v(qf_{$s}) gt half)
  let both_high = both_high + both[0] + floor(mean(both[1,$&last] gt both[0,$&prev]) * last + 0.5)
  let k = k + 1
end

* tokens of every source and stage of each chain, counted as rises of each rail
foreach n at_up1 af_up1 bt_up1 bf_up1 qt_up1 qf_up1 bt_up2 bf_up2 qt_up2 qf_up2 at_down1 af_down1 bt_down1 bf_down1 qt_down1 qf_down1 bt_down2 bf_down2 qt_down2 qf_down2
  let node = v($n)
  let rises = (node[1,$&last] gt half) & (node[0,$&prev] le half)
  let tokens_$n = (node[0] gt half) + floor(mean(rises) * last + 0.5)
end
let chain_errors = 0
let chain_tokens = 1e30
foreach c up down
  let sent = tokens_at_{$c}1 + tokens_af_{$c}1
  let delivered = tokens_qt_{$c}2 + tokens_qf_{$c}2
  let errors = abs(tokens_qt_{$c}1 - tokens_at_{$c}1) + abs(tokens_qf_{$c}1 - tokens_af_{$c}1)
  let errors = errors + abs(tokens_bt_{$c}1 + tokens_bf_{$c}1 - sent)
  let errors = errors + abs(tokens_qt_{$c}2 - tokens_qt_{$c}1) + abs(tokens_qf_{$c}2 - tokens_qf_{$c}1)
  let errors = errors + abs(tokens_bt_{$c}2 + tokens_bf_{$c}2 - delivered)
  let chain_errors_{$c} = errors
  let chain_tokens_{$c} = delivered
  let chain_errors = chain_errors + errors
  if delivered lt chain_tokens
    let chain_tokens = delivered
  end
end

let reset_current_ua = vecmax(currents)
let hold_current_ua = vecmax(holding)
let rails_in_reset_pct = vecmax(rails)
let lack_in_reset_pct = vecmin(lacks)
let lack_kick_pct = vecmax(kicks)
let reset_delay_ns = vecmax(resets)
let release_delay_ns = vecmax(releases)

* a failed measure withholds every figure, so that each row of the run fails for want of it
if lost eq 0
  print reset_current_ua hold_current_ua rails_in_reset_pct lack_in_reset_pct lack_kick_pct
  print reset_delay_ns release_delay_ns evaluations evaluations_expected evaluation_errors both_high
  print chain_errors chain_tokens chain_errors_up chain_errors_down chain_tokens_up chain_tokens_down
  print reset_current_a0b0_ua reset_current_a0b1_ua reset_current_a1b0_ua reset_current_a1b1_ua reset_current_nullt_ua reset_current_nullf_ua
  print hold_current_a0b0_ua hold_current_a0b1_ua hold_current_a1b0_ua hold_current_a1b1_ua hold_current_nullt_ua hold_current_nullf_ua
  print rails_in_reset_a0b0_pct rails_in_reset_a0b1_pct rails_in_reset_a1b0_pct rails_in_reset_a1b1_pct rails_in_reset_nullt_pct rails_in_reset_nullf_pct
  print rails_in_reset_up1_pct rails_in_reset_up2_pct rails_in_reset_down1_pct rails_in_reset_down2_pct
  print lack_in_reset_a0b0_pct lack_in_reset_a0b1_pct lack_in_reset_a1b0_pct lack_in_reset_a1b1_pct lack_in_reset_nullt_pct lack_in_reset_nullf_pct
  print lack_in_reset_up1_pct lack_in_reset_up2_pct lack_in_reset_down1_pct lack_in_reset_down2_pct
  print evaluation_errors_a0b0 evaluation_errors_a0b1 evaluation_errors_a1b0 evaluation_errors_a1b1 evaluation_errors_nullt evaluation_errors_nullf
else
  echo reset_or2: no figure is printed because $&lost measures failed
end
.endc
.end
