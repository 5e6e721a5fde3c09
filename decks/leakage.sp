leakage power per state, every source's current averaged at the end of a hold long enough for dc levels
{{models}}
.include "{{netlist}}"
.temp {{temp}}
.param vdd={{vdd}}
.param ramp_rise={{ramp_rise}} ramp_fall={{ramp_fall}} slew=0
.option klu method=gear reltol=1e-4 abstol=1e-16 chgtol=1e-18 trtol=0.15

vpwr VPWR 0 {vdd}
vpb VPB 0 {vdd}
vgnd VGND 0 0
vnb VNB 0 0
{{sources}}
{{instance}}

.control
rusage everything
echo "igrc_point leakage"
tran {{tstep}} {{tstop}}
{{measures}}
echo "igrc_done"
.endc
.end
