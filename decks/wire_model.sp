wire delay model, a driver cell into the pi of each wire, with the far end built from two poles and residues of the near end
{{models}}
{{includes}}
.temp {{temp}}
.param vdd={{vdd}} slew={{slew}}
.param ramp_rise={{ramp_rise}} ramp_fall={{ramp_fall}}
.param c_near={{c_near}} r_pi={{r_pi}} c_far={{c_far}}
.param pole1={{pole1}} residue1={{residue1}} pole2={{pole2}} residue2={{residue2}}
.param section_farad=1e-12
.option klu method=gear reltol={{reltol}} chgtol=1e-16 trtol=0.15

vpwr VPWR 0 {vdd}
vpb VPB 0 {vdd}
vgnd VGND 0 0
vnb VNB 0 0
{{sources}}
{{driver}}
{{nodeset}}

cnear near 0 {c_near}
rpi near pi_far {r_pi}
cfar pi_far 0 {c_far}

* Section i holds residue_i v(near) / (s - pole_i): a current of residue_i section_farad v(near) into
* section_farad with a conductance of -pole_i section_farad. The capacitor is 1 pF so that its charge
* stays far above chgtol.
gsection1 0 section1 near 0 {residue1*section_farad}
csection1 section1 0 {section_farad}
rsection1 section1 0 {-1/(pole1*section_farad)}
gsection2 0 section2 near 0 {residue2*section_farad}
csection2 section2 0 {section_farad}
rsection2 section2 0 {-1/(pole2*section_farad)}
bfar far 0 v=v(section1)+v(section2)

.control
rusage everything
* quoted, because set holds a number in a list to six digits but keeps a string whole
set c_near_values = ( {{c_near_values}} )
set r_pi_values = ( {{r_pi_values}} )
set c_far_values = ( {{c_far_values}} )
set pole1_values = ( {{pole1_values}} )
set residue1_values = ( {{residue1_values}} )
set pole2_values = ( {{pole2_values}} )
set residue2_values = ( {{residue2_values}} )
foreach point {{points}}
  echo "igrc_point $point"
  alterparam c_near=$c_near_values[$point]
  alterparam r_pi=$r_pi_values[$point]
  alterparam c_far=$c_far_values[$point]
  alterparam pole1=$pole1_values[$point]
  alterparam residue1=$residue1_values[$point]
  alterparam pole2=$pole2_values[$point]
  alterparam residue2=$residue2_values[$point]
  reset
  {{include wire_measures.sp}}
end
echo "igrc_done"
.endc
.end
