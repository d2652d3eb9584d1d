models = "combined/sky130.lib.spice"
section = "tt"
vdd = 1.80
temp = 25
options = ""
netlist = "plain"
delay_index = "nokit"
