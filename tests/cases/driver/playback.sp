thevenin drivers rendered by igrc, played back into one capacitor per edge
.param load={{load}}
.option reltol=1e-6 abstol=1e-15 vntol=1e-9

{{subcircuits}}

xrise out_rise {{rise_name}} t0={{t0_rise}} dt={{dt_rise}}
crise out_rise 0 {load}
xfall out_fall {{fall_name}} t0={{t0_fall}} dt={{dt_fall}}
cfall out_fall 0 {load}

.control
rusage everything
echo "igrc_point 1"
tran {{tmax}} {{tstop}} 0 {{tmax}}
meas tran rise_t10 when v(out_rise)=0.18 rise=1
meas tran rise_t20 when v(out_rise)=0.36 rise=1
meas tran rise_t50 when v(out_rise)=0.9 rise=1
meas tran rise_t80 when v(out_rise)=1.44 rise=1
meas tran rise_t90 when v(out_rise)=1.62 rise=1
meas tran fall_t10 when v(out_fall)=1.62 fall=1
meas tran fall_t20 when v(out_fall)=1.44 fall=1
meas tran fall_t50 when v(out_fall)=0.9 fall=1
meas tran fall_t80 when v(out_fall)=0.36 fall=1
meas tran fall_t90 when v(out_fall)=0.18 fall=1
echo "igrc_done"
.endc
.end
