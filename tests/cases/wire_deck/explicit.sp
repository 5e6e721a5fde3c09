wire delay with the ladder written out element by element, for comparison with decks/wire.sp at one point
{{models}}
{{includes}}
.temp {{temp}}
.param vdd={{vdd}} slew={{slew}}
.param ramp_rise={{ramp_rise}} ramp_fall={{ramp_fall}}
.option klu method=gear reltol={{reltol}} chgtol=1e-16 trtol=0.15

vpwr VPWR 0 {vdd}
vpb VPB 0 {vdd}
vgnd VGND 0 0
vnb VNB 0 0
{{sources}}
{{driver}}
{{nodeset}}

{{elements}}

{{receiver}}
creceiver receiver_x 0 {{receiver_load}}

.control
rusage everything
echo "igrc_point 1"
{{include ../../../decks/wire_measures.sp}}
echo "igrc_done"
.endc
.end
