leakage power of a combinational state at the operating point, every source's current with the inputs held
{{models}}
.include "{{netlist}}"
.temp {{temp}}
.param vdd={{vdd}}
.option klu
* ngspice's default gmin of 1e-12 S from every node to ground draws tens of pA, more than a cell leaks
.option gmin=1e-15

vpwr VPWR 0 {vdd}
vpb VPB 0 {vdd}
vgnd VGND 0 0
vnb VNB 0 0
{{sources}}
{{instance}}

* the braces in {$source}_current end the variable name, which would otherwise run on to source_current
.control
rusage everything
echo "igrc_point {{state}}"
op
foreach source vpwr vpb {{input_sources}}
  let {$source}_current = i($source)
  print {$source}_current
end
echo "igrc_done"
.endc
.end
