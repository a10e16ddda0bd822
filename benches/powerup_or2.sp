* ASVHB_OR2 power-up bench: VDD ramped from 0 in 10 ns and in 100 us with RST_N low, then one four-phase handshake
.include token_env.sp

.param short=10n long=100u settle=20n phase=20n ramp=0.1n cload=5f
.param release_short={short + settle} release_long={long + settle} tstop={long + settle + 8*phase}
.csparam vsupply={vdd}
.csparam release_short={release_short}
.csparam release_long={release_long}

* each ramp feeds three stages: two whose sources present a code as soon as the supply is up,
* so that the code is held through the reset, and one whose source starts after the release
* the consumer of each stage leaves reset with it, so RACK follows the supply until then
VSHORT vs 0 pwl(0 0 {short} {vdd} {release_short} {vdd})
VLONG vl 0 pwl(0 0 {long} {vdd} {release_long} {vdd})
VRST_SHORT rst_short 0 pwl(0 0 {release_short} 0 {release_short + ramp} {vdd})
VRST_LONG rst_long 0 pwl(0 0 {release_long} 0 {release_long + ramp} {vdd})
VGO_SHORT go_short 0 pwl(0 0 {release_short + phase} 0 {release_short + phase + ramp} {vdd})
VGO_LONG go_long 0 pwl(0 0 {release_long + phase} 0 {release_long + phase + ramp} {vdd})

* short ramp: A=1 B=0 held, A=0 B=0 held, A=0 B=1 after the release
xsa_short_t lack_short_t vs vs vs at_short_t af_short_t va_short_t token_source
xsb_short_t lack_short_t vs 0 vs bt_short_t bf_short_t vb_short_t token_source
xshort_t at_short_t af_short_t bt_short_t bf_short_t va_short_t vb_short_t rack_short_t rst_short qt_short_t qf_short_t lack_short_t rvalq_short_t vs 0 ASVHB_OR2
xsink_short_t rvalq_short_t rst_short vs rack_short_t token_sink

xsa_short_f lack_short_f vs 0 vs at_short_f af_short_f va_short_f token_source
xsb_short_f lack_short_f vs 0 vs bt_short_f bf_short_f vb_short_f token_source
xshort_f at_short_f af_short_f bt_short_f bf_short_f va_short_f vb_short_f rack_short_f rst_short qt_short_f qf_short_f lack_short_f rvalq_short_f vs 0 ASVHB_OR2
xsink_short_f rvalq_short_f rst_short vs rack_short_f token_sink

xsa_short_late lack_short_late go_short 0 vs at_short_late af_short_late va_short_late token_source
xsb_short_late lack_short_late go_short vs vs bt_short_late bf_short_late vb_short_late token_source
xshort_late at_short_late af_short_late bt_short_late bf_short_late va_short_late vb_short_late rack_short_late rst_short qt_short_late qf_short_late lack_short_late rvalq_short_late vs 0 ASVHB_OR2
xsink_short_late rvalq_short_late rst_short vs rack_short_late token_sink

* long ramp, the same three stages
xsa_long_t lack_long_t vl vl vl at_long_t af_long_t va_long_t token_source
xsb_long_t lack_long_t vl 0 vl bt_long_t bf_long_t vb_long_t token_source
xlong_t at_long_t af_long_t bt_long_t bf_long_t va_long_t vb_long_t rack_long_t rst_long qt_long_t qf_long_t lack_long_t rvalq_long_t vl 0 ASVHB_OR2
xsink_long_t rvalq_long_t rst_long vl rack_long_t token_sink

xsa_long_f lack_long_f vl 0 vl at_long_f af_long_f va_long_f token_source
xsb_long_f lack_long_f vl 0 vl bt_long_f bf_long_f vb_long_f token_source
xlong_f at_long_f af_long_f bt_long_f bf_long_f va_long_f vb_long_f rack_long_f rst_long qt_long_f qf_long_f lack_long_f rvalq_long_f vl 0 ASVHB_OR2
xsink_long_f rvalq_long_f rst_long vl rack_long_f token_sink

xsa_long_late lack_long_late go_long 0 vl at_long_late af_long_late va_long_late token_source
xsb_long_late lack_long_late go_long vl vl bt_long_late bf_long_late vb_long_late token_source
xlong_late at_long_late af_long_late bt_long_late bf_long_late va_long_late vb_long_late rack_long_late rst_long qt_long_late qf_long_late lack_long_late rvalq_long_late vl 0 ASVHB_OR2
xsink_long_late rvalq_long_late rst_long vl rack_long_late token_sink

cqt_short_t qt_short_t 0 {cload}
cqf_short_t qf_short_t 0 {cload}
cqt_short_f qt_short_f 0 {cload}
cqf_short_f qf_short_f 0 {cload}
cqt_short_late qt_short_late 0 {cload}
cqf_short_late qf_short_late 0 {cload}
cqt_long_t qt_long_t 0 {cload}
cqf_long_t qf_long_t 0 {cload}
cqt_long_f qt_long_f 0 {cload}
cqf_long_f qf_long_f 0 {cload}
cqt_long_late qt_long_late 0 {cload}
cqf_long_late qf_long_late 0 {cload}

* gear integration, because the trapezoidal rule leaves the rails ringing by 0.002 % of VDD after the short ramp
.options reltol=1e-4 method=gear
.tran 1n {tstop} 0 500n

.control
run
let vd = vsupply
let half = vd / 2
let last = length(time) - 1
let prev = last - 1
let later = time[1,$&last]
let void = -1e30
let lost = 0

* rises of Q_T and Q_F expected after the release, in the order of the stages below
compose rises_t values 1 0 1 1 0 1
compose rises_f values 0 1 0 0 1 0
let rails = vector(6)
let lacks = vector(6)
let cycles = vector(6)
let handshake_errors = 0
let both_high = 0

let k = 0
foreach s short_t short_f short_late long_t long_f long_late
  let release = release_short
  if k ge 3
    let release = release_long
  end
  let qt = v(qt_{$s})
  let qf = v(qf_{$s})
  let lack = v(lack_{$s})
  let rack = v(rack_{$s})
  let rail_t = abs(qt)
  let rail_f = abs(qf)

  * levels at the release, and the end of the handshake
  let rt = void
  let rf = void
  let l = void
  let done = void
  meas tran rt find rail_t at=$&release
  meas tran rf find rail_f at=$&release
  meas tran l find lack at=$&release
  meas tran done when rack=$&half rise=last
  let lost = lost + (rt eq void) + (rf eq void) + (l eq void) + (done eq void)
  let rail_high = rt
  if rf gt rt
    let rail_high = rf
  end
  let rails_after_reset_{$s}_pct = rail_high / vd * 100
  let lack_after_reset_{$s}_pct = l / vd * 100
  let rails[$&k] = rails_after_reset_{$s}_pct
  let lacks[$&k] = lack_after_reset_{$s}_pct
  let cycles[$&k] = (done - release) * 1e9

  * one token on the right rail, one fall and one rise of RACK, and null with LACK high at the end
  let after = later ge release
  let up_t = floor(mean((qt[1,$&last] gt half) & (qt[0,$&prev] le half) & after) * last + 0.5)
  let up_f = floor(mean((qf[1,$&last] gt half) & (qf[0,$&prev] le half) & after) * last + 0.5)
  let rack_falls = floor(mean((rack[1,$&last] le half) & (rack[0,$&prev] gt half) & after) * last + 0.5)
  let rack_rises = floor(mean((rack[1,$&last] gt half) & (rack[0,$&prev] le half) & after) * last + 0.5)
  let errors = abs(up_t - rises_t[$&k]) + abs(up_f - rises_f[$&k]) + abs(rack_falls - 1) + abs(rack_rises - 1)
  let errors = errors + (qt[$&last] gt half) + (qf[$&last] gt half) + (lack[$&last] le half)
  let handshake_errors_{$s} = errors
  let handshake_errors = handshake_errors + errors

  let both = (qt gt half) & (qf gt half)
  let both_high = both_high + both[0] + floor(mean(both[1,$&last] gt both[0,$&prev]) * last + 0.5)
  let k = k + 1
end

let rails_after_reset_pct = vecmax(rails)
let lack_after_reset_pct = vecmin(lacks)
let cycle_ns = vecmax(cycles)

* a failed measure withholds every figure, so that each row of the run fails for want of it
if lost eq 0
  print rails_after_reset_pct lack_after_reset_pct handshake_errors both_high cycle_ns
  print rails_after_reset_short_t_pct rails_after_reset_short_f_pct rails_after_reset_short_late_pct rails_after_reset_long_t_pct rails_after_reset_long_f_pct rails_after_reset_long_late_pct
  print lack_after_reset_short_t_pct lack_after_reset_short_f_pct lack_after_reset_short_late_pct lack_after_reset_long_t_pct lack_after_reset_long_f_pct lack_after_reset_long_late_pct
  print handshake_errors_short_t handshake_errors_short_f handshake_errors_short_late handshake_errors_long_t handshake_errors_long_f handshake_errors_long_late
else
  echo powerup_or2: no figure is printed because $&lost measures failed
end
.endc
.end
