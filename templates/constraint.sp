* etalon-drift {{kind}} {{cell}} {{pin}} {{data_edge}} against {{related_pin}} {{clock_edge}}, row {{row}}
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

* ROW CONSTANTS
let tc = {{t_clock}}
let tearly = {{t_early}}
let tstop = {{t_stop}}
let tstep = {{t_step}}
let tend = tstop - 1e-12
let direction = {{direction}}
let pin = {{p_in}}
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
let lattice = 1e-12
let fine = 1e-13
let root_steps = {{root_steps}}

* DATA SOURCE
* the breakpoints go to alter as a vector, because $& prints only six digits (0.1 ps at 10 ns)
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

* LOOP STATE
let rd = 0
let nwide = 0
let hint = 0
let hint_pf = 0
let hint_sc = 0
let relaxed_run = 0
let phase = 0
let steps = 0
let gsteps = 0
let bsteps = 0
let budget = 0
let haspos = 0
let hasneg = 0
let lo_known = 0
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
let te = 0
let tlast = 0
let relaxed = 0
let deadline = 0
let dflag = 0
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
let nprev = 0
let prev_pf1 = 0
let prev_pf2 = 0
let prev_sc1 = 0
let prev_sc2 = 0
let prev_x1 = 0
let prev_x2 = 0
{{points}}
.endc
.end
