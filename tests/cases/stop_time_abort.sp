* edfxtp_1 D hold rise at CLK 1.5 ns and D 0.01 ns, a step that ngspice 45 ends just short of its stop time
.lib "{models}" tt
.include "{netlist}"
.temp 25
.options reltol=1e-5 abstol=1e-15 vntol=1e-8
* options none

* SUPPLIES
VVGND vgnd 0 0
VVNB vnb 0 0
VVPB vpb 0 1.8
VVPWR vpwr 0 1.8

* STIMULUS
VCLK clk 0 pwl(0 0 2.91667e-10 0 3e-10 0.9 3.08333e-10 1.8 6.91667e-10 1.8 7e-10 0.9 7.08333e-10 0 1.925e-09 0 1.93333e-09 0.9 1.94167e-09 1.8)
VD d 0 pwl(0 1.8)
VDE de 0 1.8

* CELL AND LOAD
X1 clk d de vgnd vnb vpb vpwr q sky130_fd_sc_hd__edfxtp_1
CLOAD q 0 5e-16

.control
set noaskquit

* TABLE CONSTANTS
let tearly = 9e-10
let tready = 1.91667e-09
let tstep = 1e-11
let direction = -1
let pin = 0.5
let pclk = 0.5
let va = 1.8
let vb = 0
let vc = 1.8
let rfast = 1.66667e-11
let vdd = 1.8
let vout_th = 0.9
let vout_end = 0
let vout_rail = 1.8
let glitch = 0.18
let pushout = 1.1
let multiple = 11
let wlong = 4e-09
let band = 0.18
let lattice = 1e-12
let fine = 1e-13
let root_steps = 24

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
let pwl_clock = vector(20)
let pwl_clock[0] = 0
let pwl_clock[1] = 0
let pwl_clock[2] = 2.91667e-10
let pwl_clock[3] = 0
let pwl_clock[4] = 3e-10
let pwl_clock[5] = 0.9
let pwl_clock[6] = 3.08333e-10
let pwl_clock[7] = 1.8
let pwl_clock[8] = 6.91667e-10
let pwl_clock[9] = 1.8
let pwl_clock[10] = 7e-10
let pwl_clock[11] = 0.9
let pwl_clock[12] = 7.08333e-10
let pwl_clock[13] = 0
let pwl_clock[14] = 1.925e-09
let pwl_clock[15] = 0
let pwl_clock[16] = 1.93333e-09
let pwl_clock[17] = 0.9
let pwl_clock[18] = 1.94167e-09
let pwl_clock[19] = 1.8

let rc = 1.94833e-09
let rd = 1.66667e-11
let t = -6.1e-11
let lead = direction * t + pin * rd
if lead < pclk * rc
let lead = pclk * rc
end
let tc = tready + lead
let te = tc - direction * t
let pwl_data[6] = te - pin * rd
let pwl_data[8] = te
let pwl_data[10] = te + (1 - pin) * rd
let pwl_clock[14] = tc - pclk * rc
let pwl_clock[16] = tc
let pwl_clock[18] = tc + (1 - pclk) * rc
alter @Vd[pwl] = pwl_data
alter @Vclk[pwl] = pwl_clock
tran 1e-11 {stop}
let tlast = time[length(time) - 1]
let gap = {stop} - tlast
echo "stop={stop} gap=$&gap"
quit
.endc
.end
