* a 2 fF capacitor on CLK and 3 fF on D, nothing else
.subckt known_capacitor CLK D VGND VNB VPB VPWR Q
C1 CLK VGND 2f
C2 D VGND 3f
R1 Q VGND 1meg
.ends
