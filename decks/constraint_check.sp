constraint check, one slew point, trials at the written value and just below it
{{models}}
.include "{{netlist}}"
.temp {{temp}}
.param vdd={{vdd}} slew={{related_slew}} slew_constrained={{constrained_slew}} load={{load}}
.param ramp_rise={{ramp_rise}} ramp_fall={{ramp_fall}}
.param in_rise={{in_rise}} in_fall={{in_fall}}
.param constraint={{far_value}}
.option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15

vpwr VPWR 0 {vdd}
vpb VPB 0 {vdd}
vgnd VGND 0 0
vnb VNB 0 0
{{sources}}
{{instance}}
cload {{output}} 0 {load}
.save {{saved}}

.control
rusage everything
set value = {{far_value}}
echo "igrc_point $value"
tran {{tstep}} {{tstop}}
{{reference}}
{{figures}}

foreach value {{values}}
  alterparam constraint=$value
  reset
  echo "igrc_point $value"
  tran {{tstep}} {{tstop}}
  {{figures}}
end
echo "igrc_done"
.endc
.end
