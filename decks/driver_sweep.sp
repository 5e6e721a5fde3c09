driver sweep, output crossings of every arc of one cell into a lumped load at every input slew and load
{{models}}
.include "{{netlist}}"
.temp {{temp}}
.param vdd={{vdd}} slew=1e-10 {{load_params}}
.param ramp_rise={{ramp_rise}} ramp_fall={{ramp_fall}}
.option klu method=gear reltol={{reltol}} chgtol=1e-16 trtol=0.15

vpwr VPWR 0 {vdd}
vpb VPB 0 {vdd}
vgnd VGND 0 0
vnb VNB 0 0

* one instance of the cell per arc, each with its own stimulus and load
{{sources}}
{{instances}}
{{loads}}

.control
rusage everything
* quoted, because set holds a number in a list to six digits but keeps a string whole
set slew_values = ( {{slew_values}} )
{{load_values}}
* ngspice ends a variable name at an underscore inside a list index, so the loop variables have none
foreach row {{slew_indexes}}
  foreach column {{load_indexes}}
    alterparam slew=$slew_values[$row]
    {{load_alters}}
    reset
    echo "igrc_point $row $column"
    save {{saved}}
    tran {{tstep}} {{tstop}}
    {{measures}}
    destroy all
  end
end
echo "igrc_done"
.endc
.end
