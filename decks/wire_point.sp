* point numbers start at 1, as list indices do
echo "igrc_point $point"
alterparam near_via_ohm=$near_via_ohm_values[$point]
alterparam far_via_ohm=$far_via_ohm_values[$point]
alterparam near_farad=$near_farad_values[$point]
alterparam far_farad=$far_farad_values[$point]
alterparam leg1_ohm=$leg1_ohm_values[$point]
alterparam leg1_farad=$leg1_farad_values[$point]
alterparam leg2_ohm=$leg2_ohm_values[$point]
alterparam leg2_farad=$leg2_farad_values[$point]
alterparam load=$load_values[$point]
reset
