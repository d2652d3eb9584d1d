.param vth_shift = 0.05
