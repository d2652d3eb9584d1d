* ideal latch: a switch and capacitor that follow D while GATE is high, a sharp comparator, and an
* RC of 500 ps to Q, so that D to Q stays positive for slow data edges
* The comparator width and the switch threshold follow ideal_sampler.spice, for the reasons given there.
.subckt ideal_latch D GATE VGND VNB VPB VPWR Q
.param vdd=1.8 threshold=0.54 width=1e-5
S1 D M GATE VGND sw_half
C1 M VGND 10f
B1 N VGND V = {vdd} * (0.5 + 0.5 * tanh((v(M) - {threshold}) / {width}))
R1 N L 10k
C2 L VGND 50f
E1 Q VGND L VGND 1
.model sw_half sw vt=0.8999999 vh=0 ron=1k roff=1e12
.ends
