* .include "nokit.spice" is a comment line
.param
+ vth_shift = 0
.inc ../device/fet.spice
