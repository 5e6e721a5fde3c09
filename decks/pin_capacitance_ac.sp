input pin capacitance by small-signal ac at bias points across the supply
{{models}}
.include "{{netlist}}"
.temp {{temp}}
.param vdd={{vdd}} bias=0
.option klu

vpwr VPWR 0 {vdd}
vpb VPB 0 {vdd}
vgnd VGND 0 0
vnb VNB 0 0
v{{pin}} {{pin}} 0 dc {bias} ac 1
{{sources}}
{{instance}}

.control
rusage everything
foreach bias_point {{biases}}
  alterparam bias=$bias_point
  reset
  echo "igrc_point $bias_point"
  ac lin 1 1e6 1e6
  let small_signal_capacitance = -imag(v{{pin}}#branch)/(2*pi*1e6)
  print small_signal_capacitance
end
echo "igrc_done"
.endc
.end
