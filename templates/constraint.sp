* etalon-drift {{kind}} {{cell}} {{pin}} {{data_edge}} against {{related_pin}} {{clock_edge}}, {{part}}
.lib "{{models}}" {{section}}
.include "{{netlist}}"
.temp {{temp}}
.options reltol=1e-5 abstol=1e-15 vntol=1e-8
{{options_line}}

* SUPPLIES
{{supplies}}

* STIMULUS
{{sources}}

* CELL AND LOAD
X1 {{ports}} {{cell}}
CLOAD {{output}} 0 {{load}}

.control
set noaskquit
* the wall time so far is the time spent reading the models and the netlist
rusage all

* TABLE CONSTANTS
let tearly = {{t_early}}
let tready = {{t_ready}}
let tstep = {{t_step}}
let direction = {{direction}}
let pin = {{p_in}}
let pclk = {{p_clock}}
let va = {{v_start}}
let vb = {{v_before}}
let vc = {{v_after}}
let rfast = {{r_fast}}
let vdd = {{vdd}}
let vout_th = {{v_out_threshold}}
let vout_end = {{v_out_end}}
let vout_rail = {{v_out_rail}}
let glitch = {{glitch_bound}}
let pushout = {{pushout_ratio}}
let multiple = {{window_multiple}}
let wlong = {{window_long}}
let band = {{decided_band}}
let lattice = 1e-12
let fine = 1e-13
let root_steps = {{root_steps}}

* SOURCES ALTERED EACH STEP
* the breakpoints go to alter as vectors, because $& prints only six digits (0.1 ps at 10 ns)
let pwl_data = vector(12)
let pwl_data[0] = 0
let pwl_data[1] = va
let pwl_data[2] = tearly
let pwl_data[3] = va
let pwl_data[4] = tearly + rfast
let pwl_data[5] = vb
let pwl_data[7] = vb
let pwl_data[9] = vb + pin * (vc - vb)
let pwl_data[11] = vc
{{clock_vector}}

* UNIT STATE
let res_pf = vector({{points_in_unit}}) * 0
let res_sc = vector({{points_in_unit}}) * 0
let relaxed_of = vector({{groups_in_unit}}) * 0

* LOOP STATE
let rd = 0
let rc = 0
let nwide = 0
let relaxed_run = 0
let group = 0
let phase = 0
let steps = 0
let gsteps = 0
let psteps = 0
let bsteps = 0
let budget = 0
let haspos = 0
let hasneg = 0
let lo_known = 0
let mstep = 10
let start = 0
let ppf = 0
let psc = 0
let width = 0
let ncentre = 0
let nhi = 0
let nlo = 0
let ncur = 0
let qhi = 0
let qlo = 0
let tpf = 0
let t = 0
let ramp = 0
let lead = 0
let tc = 0
let te = 0
let tedges = 0
let window = 0
let long = 0
let tstop = 0
let tend = 0
let ttrig = 0
let tlast = 0
let relaxed = 0
let deadline = 0
let dflag = 0
let undecided = 0
let rerun = 0
let relaxed_out = 0
let railend = 0
let tsettle = 0
let settle = 0
let smax = 0
let margin_end = 0
let pass = 0
let deviation = 0
let quantity = 0
let mpos = 0
let qpos = 0
let mneg = 0
let qneg = 0
let ma = 0
let qa = 0
let mb = 0
let qb = 0
let fa = 0
let fb = 0
let lastside = 0
let rsteps = 0
let mcur = 0
let wsecond = 0
let tsecond = 0
let enter_bisect = 0
let enter_root = 0
let skip = 0
let mprev = 0
let qprev = 0
let mlast = 0
let qlast = 0
let estimate = 0
let secant = 0
let slope = 0
let prev_slope = 0
let gap = 0
let width_old = 0
let width_mid = 0
{{points}}
.endc
.end
