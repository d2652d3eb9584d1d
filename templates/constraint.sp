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
let wlo = {{wide_lo}}
let whi = {{wide_hi}}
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
let resolution = 1e-12
let neighbour = 32e-12

* LOOP STATE
let prev = 0
let rd = 0
let t = 0
let te = 0
let t1 = 0
let t2 = 0
let t3 = 0
let vmid = 0
let lo = 0
let hi = 0
let width = 0
let phase = 0
let steps = 0
let budget = 0
let pass = 0
let second = 0
let second_hi = 0
let relaxed = 0
let deadline = 0
let tpf = 0
let tsecond = 0
let tlast = 0
let deviation = 0
let dflag = 0
{{points}}
.endc
.end
