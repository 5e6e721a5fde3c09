supply energy of a flop clocked for whole cycles while D toggles once a cycle, both outputs loaded
{{models}}
.include "{{netlist}}"
.temp {{temp}}
.param vdd={{vdd}} slew={{slew}} load={{load}}
.param ramp_rise={{ramp_rise}} ramp_fall={{ramp_fall}}
.option klu method=gear reltol={{reltol}} chgtol={{chgtol}} trtol=0.15

vpwr VPWR 0 {vdd}
vpb VPB 0 {vdd}
vgnd VGND 0 0
vnb VNB 0 0
{{sources}}
{{instance}}
{{loads}}

.control
rusage everything
echo "igrc_point {{slew}} {{load}}"
tran {{tstep}} {{tstop}}
meas tran supply_charge_over_cycles integ i(vpwr) from={{window_from}} to={{window_to}}
meas tran bias_charge_over_cycles integ i(vpb) from={{window_from}} to={{window_to}}
meas tran output_level_at_window_start find v({{output}}) at={{window_from}}
meas tran output_level_one_cycle_on find v({{output}}) at={{one_cycle_on}}
echo "igrc_done"
.endc
.end
