rising_edge arc delay and slew table after a preset clock edge, measured from the second clock edge on
{{models}}
.include "{{netlist}}"
.temp {{temp}}
.param vdd={{vdd}} slew=1e-10 load=1e-15
.param ramp_rise={{ramp_rise}} ramp_fall={{ramp_fall}}
.option klu method=gear reltol={{reltol}} chgtol=1e-16 trtol=0.15

vpwr VPWR 0 {vdd}
vpb VPB 0 {vdd}
vgnd VGND 0 0
vnb VNB 0 0
{{sources}}
{{instance}}
cload {{output}} 0 {load}
{{pair_load}}

.control
rusage everything
foreach slew_point {{slews}}
  foreach load_point {{loads}}
    alterparam slew=$slew_point
    alterparam load=$load_point
    reset
    echo "igrc_point $slew_point $load_point"
    tran {{tstep}} {{tstop}}
    meas tran cell_rise trig v({{related}}) val={{in_rise}} td={{measure_from}} rise=1 targ v({{output}}) val={{out_rise}} td={{measure_from}} rise=1
    meas tran rise_transition trig v({{output}}) val={{slew_lower_rise}} td={{measure_from}} rise=1 targ v({{output}}) val={{slew_upper_rise}} td={{measure_from}} rise=1
    meas tran cell_fall trig v({{related}}) val={{in_rise}} td={{measure_from}} rise=2 targ v({{output}}) val={{out_fall}} td={{measure_from}} fall=1
    meas tran fall_transition trig v({{output}}) val={{slew_upper_fall}} td={{measure_from}} fall=1 targ v({{output}}) val={{slew_lower_fall}} td={{measure_from}} fall=1
    meas tran rise_supply_charge integ i(vpwr) from={{window1_from}} to={{window1_to}}
    meas tran rise_bias_charge integ i(vpb) from={{window1_from}} to={{window1_to}}
    meas tran fall_supply_charge integ i(vpwr) from={{window2_from}} to={{window2_to}}
    meas tran fall_bias_charge integ i(vpb) from={{window2_from}} to={{window2_to}}
  end
end
echo "igrc_done"
.endc
.end
