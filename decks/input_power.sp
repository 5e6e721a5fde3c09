input pin internal energy, supply charge while each input toggles and the output holds
{{models}}
.include "{{netlist}}"
.temp {{temp}}
.param vdd={{vdd}} slew=1e-10
.param ramp_rise={{ramp_rise}} ramp_fall={{ramp_fall}}
.option klu method=gear reltol=1e-4 chgtol=1e-18 trtol=0.15

vpwr VPWR 0 {vdd}
vpb VPB 0 {vdd}
vgnd VGND 0 0
vnb VNB 0 0
{{sources}}
{{instance}}
cload {{output}} 0 {{load}}

.control
rusage everything
foreach slew_point {{slews}}
  alterparam slew=$slew_point
  reset
  echo "igrc_point $slew_point"
  tran {{tstep}} {{tstop}}
{{measures}}
  meas tran output_swing_during_inputs max v({{output}}) from={{first}} to={{tstop}}
end
echo "igrc_done"
.endc
.end
