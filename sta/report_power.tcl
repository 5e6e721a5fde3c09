foreach library $libraries {
  read_liberty $library
}
read_verilog $verilog
link_design $design

create_clock -name clock -period $period [get_ports $clock]
set_clock_transition $slew [get_clocks clock]
set_input_transition $slew [get_ports $data]
set_load $load [get_ports $outputs]

# one transition a clock period on D and on every output
set_power_activity -input_ports [get_ports $data] -activity 1 -duty 0.5
set_power_activity -pins [get_pins $output_pins] -activity 1 -duty 0.5

puts "igrc power"
report_power -format json -digits 6
puts "igrc end"
