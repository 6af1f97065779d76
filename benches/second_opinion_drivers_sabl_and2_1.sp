second opinion on the energy balance of sabl_and2_1 with real drivers

.include ${header}
.include ${netlist}
.include ${kit_cells}

* Three circuits share the ideal sources below and nothing else. Every supply has its own
* source, and each cell's VPB shares its VPWR source.

* CHAIN
* Upstream 1 holds its A pair true and buffers the A data on its B pair, upstream 2 does the
* same for the B data. CLK is ideal and shared.
Vclk clk 0 ${clock}
Vhold hold 0 ${vdd}
Vup1_b up1_b 0 ${up1_b}
Vup1_b_n up1_b_n 0 ${up1_b_n}
Vup2_b up2_b 0 ${up2_b}
Vup2_b_n up2_b_n 0 ${up2_b_n}
Vpwr_up1 pwr_up1 0 ${vdd}
Vpwr_up2 pwr_up2 0 ${vdd}
Xup1 hold 0 up1_b up1_b_n clk a_c a_n_c 0 0 pwr_up1 pwr_up1 sabl_and2_1
Xup2 hold 0 up2_b up2_b_n clk b_c b_n_c 0 0 pwr_up2 pwr_up2 sabl_and2_1

* each input net carries the pin and a wire up to the balance load
Cwire_a a_c 0 ${wire_a}
Cwire_a_n a_n_c 0 ${wire_a_n}
Cwire_b b_c 0 ${wire_b}
Cwire_b_n b_n_c 0 ${wire_b_n}

Vpwr_c pwr_c 0 ${vdd}
Xdut_c a_c a_n_c b_c b_n_c clk x_c x_n_c 0 0 pwr_c pwr_c sabl_and2_1
Cx_c x_c 0 ${load}
Cx_n_c x_n_c 0 ${load}

* DRIVER INPUTS
* Each inverter input moves early by the driver's own delay, so that the rails and CLK cross
* 50% at the balance bench's times.
Vin_clk in_clk 0 ${clock_in}
Vin_a in_a 0 ${a_in}
Vin_a_n in_a_n 0 ${a_n_in}
Vin_b in_b 0 ${b_in}
Vin_b_n in_b_n 0 ${b_n_in}

* DRIVERS ON THE CELL
* A 0 V source between each driver and its pin reads the charge that the bench counts.
Vdrv_clk_d drv_clk_d 0 ${vdd}
Xclk1_d in_clk 0 0 drv_clk_d drv_clk_d clk_mid_d sky130_fd_sc_hd__clkinv_1
Xclk2_d clk_mid_d 0 0 drv_clk_d drv_clk_d clk_d sky130_fd_sc_hd__clkinvlp_2
Vdrv_a_d drv_a_d 0 ${vdd}
Xa_d in_a 0 0 drv_a_d drv_a_d a_d sky130_fd_sc_hd__inv_1
Vdrv_a_n_d drv_a_n_d 0 ${vdd}
Xa_n_d in_a_n 0 0 drv_a_n_d drv_a_n_d a_n_d sky130_fd_sc_hd__inv_1
Vdrv_b_d drv_b_d 0 ${vdd}
Xb_d in_b 0 0 drv_b_d drv_b_d b_d sky130_fd_sc_hd__inv_1
Vdrv_b_n_d drv_b_n_d 0 ${vdd}
Xb_n_d in_b_n 0 0 drv_b_n_d drv_b_n_d b_n_d sky130_fd_sc_hd__inv_1

Vpin_clk clk_d pin_clk 0
Vpin_a a_d pin_a 0
Vpin_a_n a_n_d pin_a_n 0
Vpin_b b_d pin_b 0
Vpin_b_n b_n_d pin_b_n 0

Vpwr_d pwr_d 0 ${vdd}
Xdut_d pin_a pin_a_n pin_b pin_b_n pin_clk x_d x_n_d 0 0 pwr_d pwr_d sabl_and2_1
Cx_d x_d 0 ${load}
Cx_n_d x_n_d 0 ${load}

* DRIVERS ON CAPACITORS
* The same drivers with one capacitor in place of each pin show their own balance.
Vdrv_clk_e drv_clk_e 0 ${vdd}
Xclk1_e in_clk 0 0 drv_clk_e drv_clk_e clk_mid_e sky130_fd_sc_hd__clkinv_1
Xclk2_e clk_mid_e 0 0 drv_clk_e drv_clk_e clk_e sky130_fd_sc_hd__clkinvlp_2
Vdrv_a_e drv_a_e 0 ${vdd}
Xa_e in_a 0 0 drv_a_e drv_a_e a_e sky130_fd_sc_hd__inv_1
Vdrv_a_n_e drv_a_n_e 0 ${vdd}
Xa_n_e in_a_n 0 0 drv_a_n_e drv_a_n_e a_n_e sky130_fd_sc_hd__inv_1
Vdrv_b_e drv_b_e 0 ${vdd}
Xb_e in_b 0 0 drv_b_e drv_b_e b_e sky130_fd_sc_hd__inv_1
Vdrv_b_n_e drv_b_n_e 0 ${vdd}
Xb_n_e in_b_n 0 0 drv_b_n_e drv_b_n_e b_n_e sky130_fd_sc_hd__inv_1

Cclk_e clk_e 0 ${clock_pin}
Ca_e a_e 0 ${rail_pin}
Ca_n_e a_n_e 0 ${rail_pin}
Cb_e b_e 0 ${rail_pin}
Cb_n_e b_n_e 0 ${rail_pin}

* TRANSIENT
.option ${options}
.control
tran ${step_min}n ${stop}n 0 ${step}n
write ${raw} ${saved}
.endc

.end
