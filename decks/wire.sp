wire delay, a driver cell through a fixed-topology RC ladder into clkbuf_8, output rise then fall at every wire and load
{{models}}
{{includes}}
.temp {{temp}}
.param vdd={{vdd}} slew={{slew}}
.param ramp_rise={{ramp_rise}} ramp_fall={{ramp_fall}}
.param receiver_load={{receiver_load}}
.option klu method=gear reltol={{reltol}} chgtol=1e-16 trtol=0.15

vpwr VPWR 0 {vdd}
vpb VPB 0 {vdd}
vgnd VGND 0 0
vnb VNB 0 0
{{sources}}
{{driver}}
{{nodeset}}

{{include wire_ladder.sp}}

{{receiver}}
creceiver receiver_x 0 {receiver_load}

.control
rusage everything
{{include wire_values.sp}}
foreach point {{points}}
  {{include wire_point.sp}}
  {{include wire_measures.sp}}
end
echo "igrc_done"
.endc
.end
