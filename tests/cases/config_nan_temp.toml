models = "combined/sky130.lib.spice"
section = "tt"
vdd = 1.80
temp = nan
options = ""
netlist = "plain"
