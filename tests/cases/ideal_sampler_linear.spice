* ideal sampler without a comparator: the slave passes the level the master held at the clock edge
.subckt ideal_sampler CLK D VGND VNB VPB VPWR Q
S1 D M VPWR CLK sw_half
C1 M VGND 10f
E1 N VGND M VGND 1
S2 N S CLK VGND sw_half
C2 S VGND 20f
E2 Q VGND S VGND 1
.model sw_half sw vt=0.9 vh=0 ron=1k roff=1e12
.ends

.subckt ideal_sampler_still CLK D VGND VNB VPB VPWR Q
X1 CLK D VGND VNB VPB VPWR Q ideal_sampler
.ends
