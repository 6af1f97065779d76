second opinion on the A to X arc and the A pin capacitance of sabl_and2_1

.include ${header}
.include ${netlist}

* SUPPLIES
Vpwr VPWR 0 ${vdd}
Vpb VPB 0 ${vdd}
Vgnd VGND 0 0
Vnb VNB 0 0

* ARC INSTANCE
* B is set while CLK is low, CLK rises at 1 ns and A arrives 1 ns into the held evaluation.
* A_N and B_N stay low, and only X carries the load.
Xarc a_arc 0 b_arc 0 clk_arc x_arc xn_arc VGND VNB VPB VPWR sabl_and2_1
Vclk_arc clk_arc 0 PWL(0 0 1n 0 1.05n ${vdd})
Vb_arc b_arc 0 PWL(0 0 0.2n 0 0.25n ${vdd})
Va_arc a_arc 0 PWL(0 0 ${a_start}n 0 ${a_end}n ${vdd})
Cload x_arc 0 ${load_farad}

* CAPACITANCE INSTANCE
* A is charged from a constant current while CLK and every other input are low.
* The 1 Tohm resistors only give the gate node a DC path for the operating point.
Xcap a_cap 0 0 0 0 x_cap xn_cap VGND VNB VPB VPWR sabl_and2_1
Icap 0 a_cap PWL(0 0 ${current_start}n 0 ${current_end}n ${current})
Rcap a_cap 0 1e12

* REFERENCE CAPACITOR
* The same drive on a plain capacitor checks the timing method in every run.
Iref 0 a_ref PWL(0 0 ${current_start}n 0 ${current_end}n ${current})
Cref a_ref 0 ${reference_farad}
Rref a_ref 0 1e12

* TRANSIENT
.options reltol=1e-4
.tran 1p ${stop}n 0 1p

* ARC
.meas tran arc_delay TRIG v(a_arc) VAL=${input_level} RISE=1 TARG v(x_arc) VAL=${output_level} RISE=1 TD=${a_start}n
.meas tran arc_slew TRIG v(x_arc) VAL=${slew_low} RISE=1 TD=${a_start}n TARG v(x_arc) VAL=${slew_high} RISE=1 TD=${a_start}n
.meas tran arc_x_early MAX v(x_arc) FROM=1.5n TO=${a_start}n
.meas tran arc_xn_peak MAX v(xn_arc) FROM=${a_start}n TO=${stop}n
.meas tran arc_x_end FIND v(x_arc) AT=${end_probe}n

* CAPACITANCE
.meas tran cap_full WHEN v(a_cap)=${vdd} RISE=1
.meas tran reference_full WHEN v(a_ref)=${vdd} RISE=1

.end
