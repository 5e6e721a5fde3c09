input pin internal energy, supply charge while each input toggles and the output holds
{{models}}
.include "{{netlist}}"
.temp {{temp}}
.param vdd={{vdd}} slew=1e-10
.param ramp_rise={{ramp_rise}} ramp_fall={{ramp_fall}}
.option klu method=gear reltol={{reltol}} chgtol={{chgtol}} trtol=0.15

vpwr VPWR 0 {vdd}
vpb VPB 0 {vdd}
vgnd VGND 0 0
vnb VNB 0 0
{{sources}}
{{instance}}
cload {{output}} 0 {{load}}

* each transient makes a new plot, so the edge windows are composed again after it
* meas replaces a one-valued vector after from= or to= by its value in %e, which keeps the seven digits of the lists
* a trailing 0 keeps a one-item list a vector, because ngspice will not index a vector of length one
.control
rusage everything
foreach slew_point {{slews}}
  alterparam slew=$slew_point
  reset
  echo "igrc_point $slew_point"
  tran {{tstep}} {{tstop}}
  compose edge_starts values {{edge_starts}} 0
  compose edge_ends values {{edge_ends}} 0
  let edge_index = 0
  foreach edge {{edges}}
    let edge_start = edge_starts[edge_index]
    let edge_end = edge_ends[edge_index]
    meas tran {$edge}_supply_charge integ i(vpwr) from=edge_start to=edge_end
    meas tran {$edge}_bias_charge integ i(vpb) from=edge_start to=edge_end
    let edge_index = edge_index + 1
  end
  meas tran output_swing_during_inputs max v({{output}}) from={{first}} to={{tstop}}
end
echo "igrc_done"
.endc
.end
