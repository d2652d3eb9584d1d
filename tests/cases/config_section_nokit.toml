models = "combined/sky130.lib.spice"
section = "nokit"
vdd = 1.80
temp = 25
options = ""
netlist = "plain"
