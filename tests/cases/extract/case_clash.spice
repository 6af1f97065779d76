* sabl_and2_1, nets x and X
.subckt sabl_and2_1 A A_N B B_N CLK X X_N VGND VNB VPB VPWR
Cw0 X VNB 7.5e-17
Cw1 x VGND 4.4e-17
Cw2 X_N VNB 7.5e-17
.ends sabl_and2_1
