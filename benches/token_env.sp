* dual-rail token sources and sinks for the benches of the ASVHB stages

* source of one dual-rail input: presents a token while lack and go are high, returns it to null
* once lack falls, and stops after the number of tokens given (1 or 2); bit picks the rail.
* out_t, out_f and valid swing from 0 to v(supply), so they follow a ramping supply
.subckt token_source lack go bit supply out_t out_f valid params: tokens=1 rise=1n fall=1n lag=1p ramp=0.1n

* lack and bit are read at half of v(supply) and go at half of vdd
* a fixed threshold on lack chattered while a ramping supply passed it, because lack follows the supply in reset
black lack_share 0 v = v(lack) / max(v(supply), {vdd/100})
bbit bit_share 0 v = v(bit) / max(v(supply), {vdd/100})
ashare [lack_share bit_share] [dlack dbit] token_share
.model token_share adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12)
ago [go] [dgo] token_go
.model token_go adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)

* count the tokens taken, each at a fall of lack while it is presented
* a fall of lack with no token presented, as in a supply ramp, counts nothing
anot dlack dtaken token_not
.model token_not d_inverter(rise_delay=1e-12 fall_delay=1e-12)
acounted [dlast dpresent] dcounted token_or
aone dcounted dtaken null null dlast dmore token_count
.model token_count d_dff(clk_delay=1e-12 ic={2 - tokens})
aend [dlast dpresent] dend token_and
aended [dspent dend] dended token_or
aspent dended dtaken null null dspent dfresh token_spent
.model token_spent d_dff(clk_delay=1e-12 ic=0)
.model token_or d_or(rise_delay=1e-12 fall_delay=1e-12)
.model token_and d_and(rise_delay=1e-12 fall_delay=1e-12)

apresent [dlack dgo dfresh] dpresent token_present
.model token_present d_and(rise_delay={rise} fall_delay={fall})
atrue [dpresent dbit] dtrue token_rail
afalse [dpresent ~dbit] dfalse token_rail
.model token_rail d_and(rise_delay=1e-12 fall_delay=1e-12)
avalid dpresent dvalid token_lag
.model token_lag d_buffer(rise_delay={lag} fall_delay=1e-12)

adrive [dtrue dfalse dvalid] [ltrue lfalse lvalid] token_drive
.model token_drive dac_bridge(out_low=0 out_high=1 t_rise={ramp} t_fall={ramp})
btrue out_t 0 v = v(ltrue) * v(supply)
bfalse out_f 0 v = v(lfalse) * v(supply)
bvalid valid 0 v = v(lvalid) * v(supply)
.ends token_source

* bit that changes on every fall of valid, while the source is null
.subckt token_toggle valid supply bit params: first=0
bvalid valid_share 0 v = v(valid) / max(v(supply), {vdd/100})
aread [valid_share] [dvalid] toggle_read
.model toggle_read adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12)
anot dvalid dnull toggle_not
.model toggle_not d_inverter(rise_delay=1e-12 fall_delay=1e-12)
aflip dnext dnull null null dbit dnext toggle_flip
.model toggle_flip d_dff(clk_delay=1e-12 ic={first})
adrive [dbit] [lbit] toggle_drive
.model toggle_drive dac_bridge(out_low=0 out_high=1 t_rise=10p t_fall=10p)
bbit bit 0 v = v(lbit) * v(supply)
.ends token_toggle

* sink: rack falls once valid is high and rises once it is low; rack is high before go rises,
* as from a consumer held in reset
.subckt token_sink valid go supply rack params: rise=1n fall=1n ramp=0.1n
bvalid valid_share 0 v = v(valid) / max(v(supply), {vdd/100})
aread [valid_share] [dvalid] sink_read
.model sink_read adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12)
ago [go] [dgo] sink_go
.model sink_go adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
aack [dvalid dgo] dack sink_ack
.model sink_ack d_nand(rise_delay={rise} fall_delay={fall})
adrive [dack] [lack] sink_drive
.model sink_drive dac_bridge(out_low=0 out_high=1 t_rise={ramp} t_fall={ramp})
brack rack 0 v = v(lack) * v(supply)
.ends token_sink
