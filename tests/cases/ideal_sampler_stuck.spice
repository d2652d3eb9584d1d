* ideal sampler with its output held low whatever it samples, for the search's error paths
.subckt ideal_sampler CLK D VGND VNB VPB VPWR Q
R1 Q VGND 1k
C1 D VGND 1f
C2 CLK VGND 1f
.ends

.subckt ideal_sampler_still CLK D VGND VNB VPB VPWR Q
X1 CLK D VGND VNB VPB VPWR Q ideal_sampler
.ends
