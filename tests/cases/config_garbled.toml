models = "combined/sky130.lib.spice"
section = "tt"
vdd = 1.80 V
temp = 25
options = ""
netlist = "plain"
