* sabl_and2_1, rails equal
.subckt sabl_and2_1 A A_N B B_N CLK X X_N VGND VNB VPB VPWR
X0 VPWR out_t X VPB sky130_fd_pr__pfet_01v8_hvt
+ w=1 l=0.15
X1 VPWR out_f X_N VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Cw0 X VNB 7.5e-17
Cw1 X VGND 4.4e-17
Cw2 X out_t 6.5e-17
Cw3 CLK X 1.4e-17
Cw4 X_N VNB 75a
Cw5 X_N VGND 0.044f
Cw6 out_f X_N 6.5E-17
Cw7 CLK X_N 1.4e-17
Cw8 CLK out_t 5.97e-16
Cw9 CLK out_f 1.4e-16
Cw10 VPB VPWR 4e-16
Cn0 nx VNB 3e-17
Cn1 ny VGND 3.3e-16
.ends sabl_and2_1
