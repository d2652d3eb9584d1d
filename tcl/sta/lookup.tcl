read_liberty $env(ETALON_LIBERTY)
read_verilog $env(ETALON_NETLIST)
link_design lookup_top

# The check takes the clock pin's slew from set_clock_transition while the clock is ideal, so the
# clock port's input transition below does not reach the table.
create_clock -name clk -period 10 [get_ports clk]
set_clock_transition $env(ETALON_CLOCK_SLEW) [get_clocks clk]
set_input_transition $env(ETALON_DATA_SLEW) [all_inputs]
set_input_delay 1 -clock clk [get_ports d]

# RISING AND FALLING DATA
report_checks -rise_to [get_pins flop/D] -path_delay max -format full -digits 6
report_checks -fall_to [get_pins flop/D] -path_delay max -format full -digits 6
exit
