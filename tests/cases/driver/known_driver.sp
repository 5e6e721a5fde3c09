ideal ramp behind a known resistor into a lumped load, output crossings of both edges from the input's 50% crossing
.param vdd=1.8 reference=1e-9 slew=1e-10 load=1e-15
.param t0_rise=0 dt_rise=1e-11 t0_fall=0 dt_fall=1e-11
.option reltol=1e-6 abstol=1e-15 vntol=1e-9

vin in 0 pwl(0 0 {reference-slew/2} 0 {reference+slew/2} {vdd})

vrise source_rise 0 pwl(0 0 {reference+t0_rise} 0 {reference+t0_rise+dt_rise} {vdd})
rrise source_rise out_rise {{rd_rise}}
crise out_rise 0 {load}

vfall source_fall 0 pwl(0 {vdd} {reference+t0_fall} {vdd} {reference+t0_fall+dt_fall} 0)
rfall source_fall out_fall {{rd_fall}}
cfall out_fall 0 {load}

.control
rusage everything
* quoted, because set holds a number in a list to six digits but keeps a string whole
set reference_values = ( {{reference_values}} )
set slew_values = ( {{slew_values}} )
set load_values = ( {{load_values}} )
set t0_rise_values = ( {{t0_rise_values}} )
set dt_rise_values = ( {{dt_rise_values}} )
set t0_fall_values = ( {{t0_fall_values}} )
set dt_fall_values = ( {{dt_fall_values}} )
set tstop_values = ( {{tstop_values}} )
set tmax_values = ( {{tmax_values}} )
foreach point {{points}}
  echo "igrc_point $point"
  alterparam reference=$reference_values[$point]
  alterparam slew=$slew_values[$point]
  alterparam load=$load_values[$point]
  alterparam t0_rise=$t0_rise_values[$point]
  alterparam dt_rise=$dt_rise_values[$point]
  alterparam t0_fall=$t0_fall_values[$point]
  alterparam dt_fall=$dt_fall_values[$point]
  reset
  tran $tmax_values[$point] $tstop_values[$point] 0 $tmax_values[$point]
  meas tran rise_t10 trig v(in) val=0.9 rise=1 targ v(out_rise) val=0.18 rise=1
  meas tran rise_t20 trig v(in) val=0.9 rise=1 targ v(out_rise) val=0.36 rise=1
  meas tran rise_t50 trig v(in) val=0.9 rise=1 targ v(out_rise) val=0.9 rise=1
  meas tran rise_t80 trig v(in) val=0.9 rise=1 targ v(out_rise) val=1.44 rise=1
  meas tran rise_t90 trig v(in) val=0.9 rise=1 targ v(out_rise) val=1.62 rise=1
  meas tran fall_t10 trig v(in) val=0.9 rise=1 targ v(out_fall) val=1.62 fall=1
  meas tran fall_t20 trig v(in) val=0.9 rise=1 targ v(out_fall) val=1.44 fall=1
  meas tran fall_t50 trig v(in) val=0.9 rise=1 targ v(out_fall) val=0.9 fall=1
  meas tran fall_t80 trig v(in) val=0.9 rise=1 targ v(out_fall) val=0.36 fall=1
  meas tran fall_t90 trig v(in) val=0.9 rise=1 targ v(out_fall) val=0.18 fall=1
end
echo "igrc_done"
.endc
.end
