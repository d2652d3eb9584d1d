.param vth_shift = 0
.include "nokit.spice"
