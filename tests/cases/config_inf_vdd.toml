models = "combined/sky130.lib.spice"
section = "tt"
vdd = inf
temp = 25
options = ""
netlist = "plain"
