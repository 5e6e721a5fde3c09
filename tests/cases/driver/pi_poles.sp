thevenin ramps through the pi and two pole sections of one wire, far-end crossings of both edges from the ramp's start
.option reltol=1e-7 abstol=1e-15 vntol=1e-9

vrise source_rise 0 pwl(0 0 {{start_rise}} 0 {{end_rise}} 1.8)
rdrive_rise source_rise near_rise {{rd_rise}}
cnear_rise near_rise 0 {{c_near}}
rpi_rise near_rise pi_far_rise {{r_pi}}
cfar_rise pi_far_rise 0 {{c_far}}
gsection1_rise 0 section1_rise near_rise 0 {{gain1}}
csection1_rise section1_rise 0 1e-12
rsection1_rise section1_rise 0 {{resistance1}}
gsection2_rise 0 section2_rise near_rise 0 {{gain2}}
csection2_rise section2_rise 0 1e-12
rsection2_rise section2_rise 0 {{resistance2}}
bfar_rise far_rise 0 v=v(section1_rise)+v(section2_rise)

vfall source_fall 0 pwl(0 1.8 {{start_fall}} 1.8 {{end_fall}} 0)
rdrive_fall source_fall near_fall {{rd_fall}}
cnear_fall near_fall 0 {{c_near}}
rpi_fall near_fall pi_far_fall {{r_pi}}
cfar_fall pi_far_fall 0 {{c_far}}
gsection1_fall 0 section1_fall near_fall 0 {{gain1}}
csection1_fall section1_fall 0 1e-12
rsection1_fall section1_fall 0 {{resistance1}}
gsection2_fall 0 section2_fall near_fall 0 {{gain2}}
csection2_fall section2_fall 0 1e-12
rsection2_fall section2_fall 0 {{resistance2}}
bfar_fall far_fall 0 v=v(section1_fall)+v(section2_fall)

.control
rusage everything
echo "igrc_point 1"
tran {{tmax}} {{tstop}} 0 {{tmax}}
meas tran far_rise_t10 when v(far_rise)=0.18 rise=1
meas tran far_rise_t20 when v(far_rise)=0.36 rise=1
meas tran far_rise_t50 when v(far_rise)=0.9 rise=1
meas tran far_rise_t80 when v(far_rise)=1.44 rise=1
meas tran far_rise_t90 when v(far_rise)=1.62 rise=1
meas tran far_fall_t10 when v(far_fall)=1.62 fall=1
meas tran far_fall_t20 when v(far_fall)=1.44 fall=1
meas tran far_fall_t50 when v(far_fall)=0.9 fall=1
meas tran far_fall_t80 when v(far_fall)=0.36 fall=1
meas tran far_fall_t90 when v(far_fall)=0.18 fall=1
echo "igrc_done"
.endc
.end
