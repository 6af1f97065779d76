Second opinion on sabl_and2_1
=============================

signoff's arcs check does not simulate the arcs from an input rail, because no allowed input
sequence shows them. The bench ``second_opinion_sabl_and2_1`` therefore simulates one point
of the A to X arc and the capacitance of pin A in a deck of its own
(benches/second_opinion_sabl_and2_1.sp), on the extracted netlist that signoff hands it, and
compares them with the Liberty of the same corner. signoff runs it once at tt and once at ss.

Arc
---

B is raised while CLK is low, CLK rises at 1 ns, and A rises 1 ns later into the held
evaluation while A_N and B_N stay low. A is a straight ramp whose 0 to 100% time is the
table slew divided by the library's slew span (0.6 for 20 to 80%). Only X is loaded. Delay
and transition are taken at the thresholds that the Liberty states. The point is slew
0.0531329 ns and load 0.00340849 pF, which lies inside the kit's 7 x 7 grid, and the bench
fails when the Liberty has no such grid point.

The bench fails when X rises above 10% of VDD before A arrives, when X_N rises above 10% of
VDD, or when X ends below 90% of VDD. Moving the arrival of A from 0.2 to 3 ns after the CLK
edge moved the delay by 0.35 ps at tt, and loading X_N as well moved it by less than 0.01 ps.

Pin capacitance
---------------

Pin A is charged from a 20 uA current source while CLK and every other input are low, and the
time from the current step to the moment A reaches VDD gives C = I t / VDD. A 1 Tohm resistor
gives the gate node a DC path for the operating point and carries 2 pA at most. The same
current charges a plain 2 fF capacitor in the same run, and the ratio of its timed value to
2 fF is a binding row.

The method was checked in two ways at tt.

.. list-table::
   :header-rows: 1

   * - check
     - expected
     - timed
   * - plain capacitor, 2 fF
     - 2.000 fF
     - 1.99994 fF
   * - pin A, CLK high and B_N high, inner nodes at 0 V
     - 1.461 fF, hand calculation
     - 1.417 fF

The hand figure adds the gate oxide of MA (toxe 4.148 nm, so 8.32 fF/um2, over 0.65 um by
0.130 um after dlc), its two overlaps (cgso and cgdo 0.245 fF/um each) and the 0.436 fF of
extracted wire capacitance on A. The timed figure is 3% lower. The hand figure counts the
full oxide capacitance for the channel, which the BSIM4 charge model (capmod 2) does not
reach.

Capacitance band
----------------

Pin A couples through MA to NX and N1, which float while CLK is low and settle after the
edge. The charge that the pin draws therefore depends on the edge rate and on where a charge
window ends, even in one cell state. These figures were taken at tt with CLK low.

.. list-table::
   :header-rows: 1

   * - method
     - pin A
   * - voltage ramp, charge integrated to the end of the ramp, slew 0.01 to 1.5 ns
     - 1.02 to 0.93 fF
   * - voltage ramp, charge integrated until the nodes settle
     - 0.88 fF
   * - constant current, 2 to 50 uA
     - 0.95 to 1.00 fF
   * - constant current, 20 uA (the bench)
     - 0.98 fF

A ramp characteriser can thus read between 0.90 and 1.04 times the bench's figure in the
same state. The row allows 0.85 to 1.15, which is that spread with about 5% on either side,
and it fails on a factor of 2 or a unit error.

The cell state moves the figure much more. With CLK high, the same 20 uA method gives
1.18 fF with B high (A evaluates X) and 1.42 fF with B_N high (X_N has evaluated). A
Liberty figure taken while CLK is high fails the row, so the characteriser must measure the
input capacitance with CLK low as well, or the two must agree on another state.

Figures
-------

The bench prints these figures. A ratio is the Liberty value over the ngspice value.

.. list-table::
   :header-rows: 1

   * - figure
     - unit
     - tt, ngspice
     - ss, ngspice
   * - a_x_delay_ps
     - ps
     - 220.5
     - 376.3
   * - a_x_slew_ps
     - ps
     - 69.3
     - 105.6
   * - a_cap_ff
     - fF
     - 0.981
     - 0.990
   * - reference_cap_ratio
     -
     - 1.0000
     - 1.0000

It also prints a_x_delay_lib_ps, a_x_slew_lib_ps and a_cap_lib_ff as read from the Liberty,
and the ratios a_x_delay_ratio, a_x_slew_ratio and a_cap_ratio that the rows bind.
