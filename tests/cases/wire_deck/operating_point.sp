operating point of dfxbp_1 with the wire decks' sources, once with the nodeset of its slave latch and once without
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
xbare CLK D VGND VNB VPB VPWR bare_q bare_q_n sky130_fd_sc_hd__dfxbp_1

.control
rusage everything
op
echo "igrc_point 1"
let set_q = v(near)
let set_q_n = v(Q_N)
let bare_q = v(bare_q)
let bare_q_n = v(bare_q_n)
print set_q set_q_n bare_q bare_q_n
echo "igrc_done"
.endc
.end
