* ideal sampler with a regenerating master, so a master left just below vdd/2 flips Q late
.subckt ideal_sampler CLK D VGND VNB VPB VPWR Q
.param vdd=1.8 threshold=0.54 width=1m tau=100p cmaster=10f
S1 D M VPWR CLK sw_half
C1 M VGND {cmaster}

* regeneration while CLK is high, unstable at vdd/2 and stable at both rails
B1 VGND M I = {cmaster / tau} * (0.5 + 0.5 * tanh((v(CLK) - {vdd / 2}) / 10m))
+ * (v(M) - {vdd / 2}) * (1 - ((v(M) - {vdd / 2}) / {vdd / 2}) ^ 2)

* the comparator sits at 30 % of the supply, so it shows high until a master below vdd/2 has resolved
B2 N VGND V = {vdd} * (0.5 + 0.5 * tanh((v(M) - {threshold}) / {width}))
S2 N S CLK VGND sw_half
C2 S VGND 20f
E1 Q VGND S VGND 1
.model sw_half sw vt=0.9 vh=0 ron=1k roff=1e12
.ends

.subckt ideal_sampler_still CLK D VGND VNB VPB VPWR Q
X1 CLK D VGND VNB VPB VPWR Q ideal_sampler
.ends
