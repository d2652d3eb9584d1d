models = "combined/sky130.lib.spice"
section = "tt"
vdd = 1.80
options = ""
netlist = "plain"
