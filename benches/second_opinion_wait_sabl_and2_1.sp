second opinion on the input arc after a long wait and on the precharge edge of sabl_and2_1

.include ${header}
.include ${netlist}

* SUPPLIES
Vpwr VPWR 0 ${vdd}
Vpb VPB 0 ${vdd}
Vgnd VGND 0 0
Vnb VNB 0 0

* EARLY AND LATE ARRIVAL
* Two clock cycles of the block's 14 ns clock, with ${clock_ramp} ns CLK ramps. In both, B rises
* ${b_after} ns after the CLK rise and every rail falls ${rails_fall} ns after the CLK fall, as rails
* of upstream cells do. In the first cycle A rises with B, so X evaluates, and in the second the 50%
* point of A comes ${early} ns (Xearly) or ${late} ns (Xlate) after that of the CLK rise, which starts
* at ${second_rise} ns. A_N and B_N stay low, and only X carries the load.
Xearly a_early 0 b_wait 0 clk_wait x_early xn_early VGND VNB VPB VPWR sabl_and2_1
Xlate a_late 0 b_wait 0 clk_wait x_late xn_late VGND VNB VPB VPWR sabl_and2_1
Vclk_wait clk_wait 0 PWL(${clock_points})
Vb_wait b_wait 0 PWL(${b_points})
Va_early a_early 0 PWL(${early_points})
Va_late a_late 0 PWL(${late_points})
Cx_early x_early 0 ${load_farad}
Cx_late x_late 0 ${load_farad}

* PRECHARGE EDGE
* Each vector that raises X_N is applied from the start and held through the whole run, so no
* input moves during the measured edge. CLK is high from 1 ns to 3 ns with ${precharge_ramp} ns ramps.
Xp10 VPWR 0 0 VPWR clk_pre x_p10 xn_p10 VGND VNB VPB VPWR sabl_and2_1
Xp01 0 VPWR VPWR 0 clk_pre x_p01 xn_p01 VGND VNB VPB VPWR sabl_and2_1
Xp00 0 VPWR 0 VPWR clk_pre x_p00 xn_p00 VGND VNB VPB VPWR sabl_and2_1
Vclk_pre clk_pre 0 PWL(0 0 1n 0 ${precharge_top}n ${vdd} 3n ${vdd} ${precharge_end}n 0)
Cxn_p10 xn_p10 0 ${load_farad}
Cxn_p01 xn_p01 0 ${load_farad}
Cxn_p00 xn_p00 0 ${load_farad}
Cx_p10 x_p10 0 ${load_farad}
Cx_p01 x_p01 0 ${load_farad}
Cx_p00 x_p00 0 ${load_farad}

* TRANSIENT
.options reltol=1e-4
.tran 1p ${stop}n 0 1p

* ARRIVAL
.meas tran early_delay TRIG v(a_early) VAL=${input_level} RISE=1 TD=${early_start}n TARG v(x_early) VAL=${output_level} RISE=1 TD=${early_start}n
.meas tran early_slew TRIG v(x_early) VAL=${slew_low} RISE=1 TD=${early_start}n TARG v(x_early) VAL=${slew_high} RISE=1 TD=${early_start}n
.meas tran early_x_before MAX v(x_early) FROM=${second_rise}n TO=${early_start}n
.meas tran early_xn_peak MAX v(xn_early) FROM=1n TO=${clock_fall}n
.meas tran late_delay TRIG v(a_late) VAL=${input_level} RISE=1 TD=${late_start}n TARG v(x_late) VAL=${output_level} RISE=1 TD=${late_start}n
.meas tran late_slew TRIG v(x_late) VAL=${slew_low} RISE=1 TD=${late_start}n TARG v(x_late) VAL=${slew_high} RISE=1 TD=${late_start}n
.meas tran late_x_before MAX v(x_late) FROM=${second_rise}n TO=${late_start}n
.meas tran late_xn_peak MAX v(xn_late) FROM=1n TO=${clock_fall}n

* PRECHARGE
.meas tran p10_top FIND v(xn_p10) AT=3n
.meas tran p01_top FIND v(xn_p01) AT=3n
.meas tran p00_top FIND v(xn_p00) AT=3n
.meas tran p10_x_peak MAX v(x_p10) FROM=1n TO=${stop}n
.meas tran p01_x_peak MAX v(x_p01) FROM=1n TO=${stop}n
.meas tran p00_x_peak MAX v(x_p00) FROM=1n TO=${stop}n
.meas tran p10_delay TRIG v(clk_pre) VAL=${clock_level} FALL=1 TARG v(xn_p10) VAL=${output_fall_level} FALL=1
.meas tran p01_delay TRIG v(clk_pre) VAL=${clock_level} FALL=1 TARG v(xn_p01) VAL=${output_fall_level} FALL=1
.meas tran p00_delay TRIG v(clk_pre) VAL=${clock_level} FALL=1 TARG v(xn_p00) VAL=${output_fall_level} FALL=1
.meas tran p10_slew TRIG v(xn_p10) VAL=${fall_slew_high} FALL=1 TARG v(xn_p10) VAL=${fall_slew_low} FALL=1
.meas tran p01_slew TRIG v(xn_p01) VAL=${fall_slew_high} FALL=1 TARG v(xn_p01) VAL=${fall_slew_low} FALL=1
.meas tran p00_slew TRIG v(xn_p00) VAL=${fall_slew_high} FALL=1 TARG v(xn_p00) VAL=${fall_slew_low} FALL=1

.end
