* only the nodes that the measures read are kept, and each point's plot is dropped after its measures
save {{saved}}
tran {{tstep}} {{tstop}}
meas tran far_before_rise find v(far) at={{rise_start}}
meas tran far_before_fall find v(far) at={{fall_start}}
meas tran far_at_end find v(far) at={{end_at}}
meas tran far_max_after_rise max v(far) from={{rise_start}} to={{end_at}}
meas tran far_min_after_fall min v(far) from={{fall_start}} to={{end_at}}
* A far end that never crosses a threshold would stop the deck with a failed measure, so its edge is
* left unmeasured and flagged, and igrc runs the point again with a longer settle. The near end leads
* the far end, so it has crossed too whenever the far end has.
if far_before_rise < {{far_rise_low}} & far_max_after_rise > {{far_rise_high}}
  echo "far_reached_rise = 1"
  meas tran input_to_near_rise trig {{rise_trigger}} targ v(near) val={{out_rise}} td={{rise_start}} rise=1
  meas tran near_to_far_rise trig v(near) val={{out_rise}} td={{rise_start}} rise=1 targ v(far) val={{out_rise}} td={{rise_start}} rise=1
  meas tran input_to_far_rise trig {{rise_trigger}} targ v(far) val={{out_rise}} td={{rise_start}} rise=1
  meas tran far_slew_rise trig v(far) val={{slew_lower_rise}} td={{rise_start}} rise=1 targ v(far) val={{slew_upper_rise}} td={{rise_start}} rise=1
else
  echo "far_reached_rise = 0"
end
if far_before_fall > {{far_fall_high}} & far_min_after_fall < {{far_fall_low}}
  echo "far_reached_fall = 1"
  meas tran input_to_near_fall trig {{fall_trigger}} targ v(near) val={{out_fall}} td={{fall_start}} fall=1
  meas tran near_to_far_fall trig v(near) val={{out_fall}} td={{fall_start}} fall=1 targ v(far) val={{out_fall}} td={{fall_start}} fall=1
  meas tran input_to_far_fall trig {{fall_trigger}} targ v(far) val={{out_fall}} td={{fall_start}} fall=1
  meas tran far_slew_fall trig v(far) val={{slew_upper_fall}} td={{fall_start}} fall=1 targ v(far) val={{slew_lower_fall}} td={{fall_start}} fall=1
else
  echo "far_reached_fall = 0"
end
{{waveforms}}
destroy all
