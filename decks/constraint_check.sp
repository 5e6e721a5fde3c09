constraint check, one slew point, the reference trial at the far end of the search range and trials at the written value and just below it
{{models}}
.include "{{netlist}}"
.temp {{temp}}
.param vdd={{vdd}} slew={{related_slew}} slew_constrained={{constrained_slew}} load={{load}}
.param ramp_rise={{ramp_rise}} ramp_fall={{ramp_fall}}
.param in_rise={{in_rise}} in_fall={{in_fall}}
.param search_low={{search_low}}
.param constraint='search_low+{{far}}*{{step}}'
.option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15

vpwr VPWR 0 {vdd}
vpb VPB 0 {vdd}
vgnd VGND 0 0
vnb VNB 0 0
{{sources}}
{{instance}}
cload {{output}} 0 {load}

* the low end of the search range, which can follow the slew, is held on a source as in the search deck
vsearch_low low_end 0 {search_low}
.save {{saved}} v(low_end)

.control
rusage everything
set expect_switch = {{expect_switch}}
set expect_high = {{expect_high}}
set expect_settle = {{expect_settle}}

* far end, the reference trial
set reference_trial = 1
echo "igrc_point far"
tran {{tstep}} {{tstop}}
meas tran search_low find v(low_end) at=0
{{include constraint_judge.sp}}
set reference_trial = 0

foreach value {{values}}
  alterparam constraint=$value
  reset
  echo "igrc_point $value"
  tran {{tstep}} {{tstop}}
  {{include constraint_judge.sp}}
end
echo "igrc_done"
.endc
.end
