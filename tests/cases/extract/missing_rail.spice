* sabl_and2_1, no capacitor on X_N
.subckt sabl_and2_1 A A_N B B_N CLK X X_N VGND VNB VPB VPWR
Cw0 X VNB 7.5e-17
Cw1 X VGND 4.4e-17
Cw2 X out_t 6.5e-17
Cw3 CLK X 1.4e-17
.ends sabl_and2_1
