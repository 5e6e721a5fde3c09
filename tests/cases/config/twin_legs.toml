pdk_root = "$PDK_ROOT/sky130A"
kit_liberty_dir = "{pdk}/libs.ref/sky130_fd_sc_hd/lib"
kit_spice = "{pdk}/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
kit_lef = "{pdk}/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
models = "{pdk}/libs.tech/combined/sky130.lib.spice"
build = "build"
lib_out = "lib"
jobs = 0
cells = ["sky130_fd_sc_hd__dlclkp_2", "sky130_fd_sc_hd__sdlclkp_4", "sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__dfrtp_4", "sky130_fd_sc_hd__dlxtp_1", "sky130_fd_sc_hd__dfxbp_1", "sky130_fd_sc_hd__clkbuf_1", "sky130_fd_sc_hd__clkbuf_2", "sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__clkbuf_8", "sky130_fd_sc_hd__clkbuf_16"]

[[corners]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 25.0

[[corners]]
name = "ss"
process = "ss"
vdd = 1.6
temp = 100.0

[[corners]]
name = "ff"
process = "ff"
vdd = 1.95
temp = -40.0

[grid]
slews = 8
slew_min_ns = 0.005
slew_max_ns = 1.5
loads = 8
load_min_ff = 0.5
max_output_slew_ns = 1.5
search_load_max_ff = 4096.0
search_steps = 14
search_wait_slews = 32.0
end_slew_pct = 5.0
capacitance_slew_ns = 0.1
side_slew_ns = 0.05
settle_ns = 6.0
between_pct = 5.0
between_ps = 2.0
between_loads = 3
refinements = 2
constraint_slews = 3
constraint_resolution_ps = 1.0
constraint_range_ns = 3.0
degradation_pct = 10.0
glitch_pct = 10.0
leakage_settle_ns = 1.0e7
leakage_window_ns = 1.0e6
leakage_level_pct = 10.0
input_swing_pct = 10.0

[grid.search_steps_of]
"sky130_fd_sc_hd__clkbuf_1" = 11
"sky130_fd_sc_hd__clkbuf_16" = 15
"sky130_fd_sc_hd__dfxbp_1" = 11
"sky130_fd_sc_hd__dfxtp_1" = 11
"sky130_fd_sc_hd__dlxtp_1" = 11

[check]
capacitance_pct = 25.0
leakage_pct = 2.0
energy_pct = 2.0
report_power_pct = 25.0

[wires]
kit_mag = "{pdk}/libs.ref/sky130_fd_sc_hd/mag"
magic_rc = "{pdk}/libs.tech/magic/sky130A.magicrc"
magic_tech = "{pdk}/libs.tech/magic/sky130A.tech"
sections = 20
receiver = { cell = "sky130_fd_sc_hd__clkbuf_8", pin = "A" }
drivers = [
    { cell = "sky130_fd_sc_hd__dlclkp_2", pin = "GCLK" },
    { cell = "sky130_fd_sc_hd__sdlclkp_4", pin = "GCLK" },
    { cell = "sky130_fd_sc_hd__dfxtp_1", pin = "Q" },
    { cell = "sky130_fd_sc_hd__dfrtp_4", pin = "Q" },
    { cell = "sky130_fd_sc_hd__dlxtp_1", pin = "Q" },
    { cell = "sky130_fd_sc_hd__dfxbp_1", pin = "Q" },
    { cell = "sky130_fd_sc_hd__dfxbp_1", pin = "Q_N" },
    { cell = "sky130_fd_sc_hd__clkbuf_8", pin = "X" },
]

[wires.training]
loads_ff = [0.0, 10.0, 50.0]

[[wires.training.shapes]]
layers = ["met1", "met2", "met3", "met4"]
legs_um = [[25.0], [50.0], [100.0], [200.0], [400.0], [800.0], [1600.0]]

[wires.unseen]
loads_ff = [5.0, 25.0]

[[wires.unseen.shapes]]
layers = ["met1", "met2", "met3", "met4"]
legs_um = [[70.0], [70.0000000001], [300.0], [1200.0], [150.0, 450.0], [600.0, 200.0]]

[[wires.unseen.shapes]]
layers = ["met1", "met2"]
legs_um = [[2400.0]]
