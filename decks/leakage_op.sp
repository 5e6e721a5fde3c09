leakage power of a combinational state at the operating point, every source's current with the inputs held
{{models}}
.include "{{netlist}}"
.temp {{temp}}
.param vdd={{vdd}}
.option klu

vpwr VPWR 0 {vdd}
vpb VPB 0 {vdd}
vgnd VGND 0 0
vnb VNB 0 0
{{sources}}
{{instance}}

.control
rusage everything
echo "igrc_point op"
op
{{measures}}
echo "igrc_done"
.endc
.end
