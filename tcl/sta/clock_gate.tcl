foreach library $env(ETALON_LIBERTY) {
  read_liberty $library
}
read_verilog $env(ETALON_NETLIST)
link_design clock_gate_top

create_clock -name clk -period 2 [get_ports clk]
set_input_delay 0.5 -clock clk [get_ports {enable d}]
set_output_delay 0.2 -clock clk [get_ports q]
set_input_transition 0.05 [all_inputs]

# GATE SETUP AND HOLD
report_checks -to [get_pins gate/GATE] -path_delay max -format full
report_checks -to [get_pins gate/GATE] -path_delay min -format full
exit
