* sabl_and2_1, no capacitor at all
.subckt sabl_and2_1 A A_N B B_N CLK X X_N VGND VNB VPB VPWR
X0 VPWR out_t X VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends sabl_and2_1
