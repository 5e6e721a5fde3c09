leakage power per state, every source's current averaged at the end of a hold long enough for dc levels
{{models}}
.include "{{netlist}}"
.temp {{temp}}
.param vdd={{vdd}}
.param ramp_rise={{ramp_rise}} ramp_fall={{ramp_fall}} slew=0
.option klu method=gear reltol={{reltol}} abstol=1e-16 chgtol={{chgtol}} trtol=0.15
* ngspice's default gmin of 1e-12 S from every node to ground draws tens of pA, more than a cell leaks
.option gmin=1e-15

vpwr VPWR 0 {vdd}
vpb VPB 0 {vdd}
vgnd VGND 0 0
vnb VNB 0 0
{{sources}}
{{instance}}

* meas replaces a one-valued vector after from=, to= or at= by its value in %e, which keeps the seven digits of the lists
* the braces in {$source}_current end the variable name, which would otherwise run on to source_current
* a trailing 0 keeps a one-item list a vector, because ngspice will not index a vector of length one
.control
rusage everything
tran {{tstep}} {{tstop}}
compose window_starts values {{window_starts}} 0
compose window_ends values {{window_ends}} 0
let state_index = 0
foreach state {{states}}
  echo "igrc_point $state"
  let window_start = window_starts[state_index]
  let window_end = window_ends[state_index]
  foreach source vpwr vpb {{input_sources}}
    meas tran {$source}_current avg i($source) from=window_start to=window_end
  end
  meas tran output_level find v({{output}}) at=window_end
  let state_index = state_index + 1
end
echo "igrc_done"
.endc
.end
