* ideal sampler whose output swings over the middle half of the supply only, so it never leaves the undecided band
.subckt ideal_sampler CLK D VGND VNB VPB VPWR Q
.param vdd=1.8 threshold=0.54 width=1m
S1 D M VPWR CLK sw_half
C1 M VGND 10f
B1 N VGND V = {vdd} * (0.5 + 0.5 * tanh((v(M) - {threshold}) / {width}))
S2 N S CLK VGND sw_half
C2 S VGND 20f
B2 Q VGND V = {vdd / 4} + 0.5 * v(S)
.model sw_half sw vt=0.9 vh=0 ron=1k roff=1e12
.ends

.subckt ideal_sampler_still CLK D VGND VNB VPB VPWR Q
X1 CLK D VGND VNB VPB VPWR Q ideal_sampler
.ends
