* sabl_and2_1, a capacitor line without its value
.subckt sabl_and2_1 A A_N B B_N CLK X X_N VGND VNB VPB VPWR
Cw0 X VNB 7.5e-17
Cw1 X_N VNB
.ends sabl_and2_1
