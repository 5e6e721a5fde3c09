* every measure is made whether or not the far end crossed its thresholds
* only the nodes that the measures read are kept, and each point's plot is dropped after its measures
save {{saved}}
tran {{tstep}} {{tstop}}
meas tran input_to_near_rise trig {{rise_trigger}} targ v(near) val={{out_rise}} td={{rise_start}} rise=1
meas tran near_to_far_rise trig v(near) val={{out_rise}} td={{rise_start}} rise=1 targ v(far) val={{out_rise}} td={{rise_start}} rise=1
meas tran input_to_far_rise trig {{rise_trigger}} targ v(far) val={{out_rise}} td={{rise_start}} rise=1
meas tran far_slew_rise trig v(far) val={{slew_lower_rise}} td={{rise_start}} rise=1 targ v(far) val={{slew_upper_rise}} td={{rise_start}} rise=1
meas tran input_to_near_fall trig {{fall_trigger}} targ v(near) val={{out_fall}} td={{fall_start}} fall=1
meas tran near_to_far_fall trig v(near) val={{out_fall}} td={{fall_start}} fall=1 targ v(far) val={{out_fall}} td={{fall_start}} fall=1
meas tran input_to_far_fall trig {{fall_trigger}} targ v(far) val={{out_fall}} td={{fall_start}} fall=1
meas tran far_slew_fall trig v(far) val={{slew_upper_fall}} td={{fall_start}} fall=1 targ v(far) val={{slew_lower_fall}} td={{fall_start}} fall=1
meas tran far_before_rise find v(far) at={{rise_start}}
meas tran far_before_fall find v(far) at={{fall_start}}
meas tran far_at_end find v(far) at={{end_at}}
{{waveforms}}
destroy all
