input pin capacitance, charge from each pin's source over its rising and falling ramp
{{models}}
.include "{{netlist}}"
.temp {{temp}}
.param vdd={{vdd}} slew={{slew}}
.param ramp_rise={{ramp_rise}} ramp_fall={{ramp_fall}}
.option klu method=gear reltol=1e-4 chgtol=1e-16 trtol=0.15

vpwr VPWR 0 {vdd}
vpb VPB 0 {vdd}
vgnd VGND 0 0
vnb VNB 0 0
{{sources}}
{{instance}}

.control
rusage everything
echo "igrc_point {{slew}}"
tran {{tstep}} {{tstop}}
{{measures}}
echo "igrc_done"
.endc
.end
