models = "combined/sky130.lib.spice"
section = "tt"
vdd = true
temp = 25
options = ""
netlist = "plain"
