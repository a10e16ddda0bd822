* handshake environment of behavioural sources for the benches of state-holding cells

* responder: out follows !ack after its rise or fall delay while go is high, and is low before
* go rises, so every cell starts from its all-null code
.subckt hs_respond ack go out params: rise=1n fall=1n ramp=0.1n
aread [ack go] [dack dgo] hs_read
.model hs_read adc_bridge(in_low={vdd/2} in_high={vdd/2})
anot dack dnack hs_not
.model hs_not d_inverter(rise_delay=1e-12 fall_delay=1e-12)
adelay [dnack dgo] dout hs_delay
.model hs_delay d_and(rise_delay={rise} fall_delay={fall})
adrive [dout] [out] hs_drive
.model hs_drive dac_bridge(out_low=0 out_high={vdd} t_rise={ramp} t_fall={ramp})
.ends hs_respond

* code counter: a and b start at first and second and step through 00, 10, 11, 01 at step after
* each rise of ack, and odd is a xor b
* step must be longer than the lag of a source and shorter than its rise delay, because code and
* late may change only while the data and the delayed validity inside each source are low
.subckt hs_code ack a b odd even params: step=15n first=0 second=0
aread [ack] [dack] hs_code_read
.model hs_code_read adc_bridge(in_low={vdd/2} in_high={vdd/2})
afirst ~db dack NULL NULL da NULL hs_code_first
.model hs_code_first d_dff(clk_delay={step} ic={first} rise_delay=1e-12 fall_delay=1e-12)
asecond da dack NULL NULL db NULL hs_code_second
.model hs_code_second d_dff(clk_delay={step} ic={second} rise_delay=1e-12 fall_delay=1e-12)
aparity [da db] dodd hs_code_xor
.model hs_code_xor d_xor(rise_delay=1e-12 fall_delay=1e-12)
aeven dodd deven hs_code_not
.model hs_code_not d_inverter(rise_delay=1e-12 fall_delay=1e-12)
adrive [da db dodd deven] [a b odd even] hs_code_drive
.model hs_code_drive dac_bridge(out_low=0 out_high={vdd} t_rise=0.1n t_fall=0.1n)
.ends hs_code

* dual-rail source: the rail that code selects rises rise after ack rises and falls fall after ack
* falls while go is high, and valid follows it at once or, with late high, after lag on both edges
.subckt hs_source ack go code late t f valid params: rise=1n fall=1n lag=1n ramp=0.1n
aread [ack go code late] [dack dgo dcode dlate] hs_source_read
.model hs_source_read adc_bridge(in_low={vdd/2} in_high={vdd/2})
adata [dack dgo] ddata hs_source_data
.model hs_source_data d_and(rise_delay={rise} fall_delay={fall})
adelay [dack dgo] ddelayed hs_source_delayed
.model hs_source_delayed d_and(rise_delay={rise + lag} fall_delay={fall + lag})
atrue [ddata dcode] dt hs_source_gate
afalse [ddata ~dcode] df hs_source_gate
anow [ddata ~dlate] dnow hs_source_gate
alater [ddelayed dlate] dlater hs_source_gate
.model hs_source_gate d_and(rise_delay=1e-12 fall_delay=1e-12)
avalid [dnow dlater] dvalid hs_source_or
.model hs_source_or d_or(rise_delay=1e-12 fall_delay=1e-12)
adrive [dt df dvalid] [t f valid] hs_source_drive
.model hs_source_drive dac_bridge(out_low=0 out_high={vdd} t_rise={ramp} t_fall={ramp})
.ends hs_source

* dual-rail sink: out is the NOR of the two rails after delay, so it is high from the start
.subckt hs_sink t f out params: delay=1n ramp=0.1n
aread [t f] [dt df] hs_sink_read
.model hs_sink_read adc_bridge(in_low={vdd/2} in_high={vdd/2})
anor [dt df] dout hs_sink_nor
.model hs_sink_nor d_nor(rise_delay={delay} fall_delay={delay})
adrive [dout] [out] hs_sink_drive
.model hs_sink_drive dac_bridge(out_low=0 out_high={vdd} t_rise={ramp} t_fall={ramp})
.ends hs_sink
