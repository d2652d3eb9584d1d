* ideal sampler: a switch and capacitor master, a sharp comparator, a switch and capacitor slave
* The comparator is 10 uV wide because nothing regenerates: at 1 mV, lattice points within about
* 0.5 ps of the capture time leave the output between the decision levels at the end of any window.
* The switches turn 0.1 uV below half the supply, so the master is still connected at the time step
* ngspice places at the clock's half-supply crossing. With the threshold exactly at half the supply,
* the master froze about 0.4 ps early at a 0.5 ns data edge and a 1 ps step.
.subckt ideal_sampler CLK D VGND VNB VPB VPWR Q
.param vdd=1.8 threshold=0.54 width=1e-5
S1 D M VPWR CLK sw_half
C1 M VGND 10f
B1 N VGND V = {vdd} * (0.5 + 0.5 * tanh((v(M) - {threshold}) / {width}))
S2 N S CLK VGND sw_half
C2 S VGND 20f
E1 Q VGND S VGND 1
.model sw_half sw vt=0.8999999 vh=0 ron=1k roff=1e12
.ends

.subckt ideal_sampler_still CLK D VGND VNB VPB VPWR Q
X1 CLK D VGND VNB VPB VPWR Q ideal_sampler
.ends
