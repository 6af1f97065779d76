Second opinion on sabl_and2_1
=============================

signoff's arcs check does not simulate the arcs from an input rail, because no allowed input
sequence shows them, and it does not simulate pulse widths either. The bench
``second_opinion_sabl_and2_1`` therefore simulates one point of the A to X arc and the
capacitance of pin A in a deck of its own (benches/second_opinion_sabl_and2_1.sp), and the
least CLK high pulse in a second deck (benches/second_opinion_pulse_sabl_and2_1.sp). Both run on
the extracted netlist that signoff hands the bench, and the figures are compared with the
Liberty of the same corner. signoff runs the bench once at tt and once at ss.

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

Least CLK high pulse
--------------------

The pulse deck finds the least CLK high pulse at a related_pin_transition of 0.01 ns and
compares it with the rise_constraint of the min_pulse_width group on CLK. The bench fails when
that group is missing or when 0.01 ns is not a point of its axis.

Each trial starts from the operating point with CLK low and one legal vector of A, A_N, B and
B_N applied, and CLK then makes a single high pulse. Both edges are straight ramps of
0.01 / 0.6 ns, and the width is taken between the input thresholds that the Liberty states
(50%). X and X_N carry 3.4 fF each, the load at which the characteriser takes its pulse
widths. A trial works when the rail that the vector raises reaches
90% of VDD and the other rail stays below 10% of VDD, from the rising edge of CLK until 0.5 ns
after its falling edge. For each of the four vectors, a loop in the ngspice control language
tries a 1 ns pulse and the narrowest one (a 1 ps flat top), and then bisects on a log scale
until the two ends of the bracket are within 0.5%. The bench reads every trial back, judges it
again and takes the least working width of each vector. The widest of the four is
pulse_high_ps, and the row binds the Liberty figure over it.

The characteriser shrinks the flat top of its trial pulses by 0.8 from one trial to the next
and reports the last width that worked, so its figure can be up to 1.25 times the least
pulse. The row allows 0.95 to 1.35, which is that range with 5% below and about 8% above for
the differences between the two methods. A second row tries every vector once at 0.7 times the
Liberty figure and requires at least one of them to fail, because a sign-off tool treats any
shorter pulse as a violation. The figure is at most 1.25 times the least pulse, so 0.7 times
the figure is at most 0.875 times the least pulse of the slowest vector.

These figures come from the bench's own log (command.log) in ``signoff run
signoff/ondrip.toml -v`` on the netlist extracted from the layout and on the Liberty files that
``make characterise`` wrote with the pulse load at 3.4 fF.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
   * - least pulse, A and B high (X rises)
     - 183.6 ps
     - 325.2 ps
   * - least pulse, A high and B low
     - 121.4 ps
     - 209.1 ps
   * - least pulse, A low and B high
     - 153.2 ps
     - 267.0 ps
   * - least pulse, A and B low
     - 119.5 ps
     - 204.2 ps
   * - Liberty rise_constraint
     - 184.4 ps
     - 344.3 ps
   * - pulse_high_ratio
     - 1.004
     - 1.059
   * - every vector works at 0.7 times the Liberty figure
     - no
     - no

The deck runs 52 transients and adds about 3 s to each corner.

These checks of the method were run at tt with 0.5 fF on each rail, before the pulse load
moved to 3.4 fF. The load rows use the bench's ``--pulse-load-pf``
option, and the row with an earlier evaluation used a separate deck with a PWL clock, stepping
the width by 1 ps.

.. list-table::
   :header-rows: 1

   * - change
     - slowest vector
   * - none
     - 145.0 ps
   * - largest time step 1 or 2 ps instead of 5 ps
     - 145.0 ps, every trial decided the same way
   * - gear integration instead of trapezoidal
     - 145.0 ps
   * - a full evaluation of any vector, ending 2.5 ns before the trial
     - 142.9 ps
   * - 3.4 fF on each rail instead of 0.5 fF
     - 183.6 ps
   * - 23.2 fF on each rail
     - 461.8 ps

Starting from the operating point thus reads about 1.5% wider than starting after a real
evaluation. The load moves the figure far more. The Liberty constraint has no load axis, so it
is taken at 3.4 fF, about one input pin and a short wire. A cell that drives more needs a
wider pulse than the Liberty states.

The 90% test does not ask the rail to stay up. At the 145.0 ps pulse with 0.5 fF, X crosses 50% 37 ps
after CLK has fallen through 50%, reaches 90% 105 ps after it, and stays above 90% for 11 ps.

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
   * - pulse_high_ps
     - ps
     - 183.6
     - 325.2

It also prints a_x_delay_lib_ps, a_x_slew_lib_ps, a_cap_lib_ff and pulse_high_lib_ps as read
from the Liberty, the ratios a_x_delay_ratio, a_x_slew_ratio, a_cap_ratio and pulse_high_ratio
that the rows bind, and pulse_high_short_works (1 when every vector works at
pulse_high_short_ps), which a row holds at 0.

Energy balance
--------------

signoff does not simulate NED either, so the bench ``second_opinion_balance_sabl_and2_1``
repeats the direct run of the balance bench at tt in a plain deck
(benches/second_opinion_balance_sabl_and2_1.sp). It uses the same conditions as
``balance_sabl_and2_1``: 1.30547 fF on X and X_N, a CLK slew of 0.0531329 ns, VPWR and VPB on
one source, and inputs that rise one CLK-to-output delay after CLK and fall one precharge delay
after CLK falls, with A and B on the arcs of X and A_N and B_N on those of X_N. Every time is
typed into the deck from the tt Liberty. The four vectors run in the reverse of the balance bench's de Bruijn order, after a
start-up cycle that holds the last vector, so the 16 measured cycles again hold every ordered
pair once. Each cycle's energy is a ``.meas`` integral of the VPWR current from one CLK rise to
the next, and ned_all_pct adds VDD times the charge of CLK and of each rising input, as the
balance bench does. The deck integrates with the trapezoidal rule, while the balance bench uses
gear.

Two goals in signoff/ondrip.toml divide the balance bench's figure by the deck's, for
ned_supply_direct_pct and ned_all_direct_pct against the deck's ned_supply_pct and
ned_all_pct, and hold each ratio between 0.95 and 1.05. A goal reads the
figures of spec rows, so each figure has a stretch row at tt, and the goals only run together
with the spec group. These figures come from ``signoff run signoff/ondrip.toml --only
spec,goals`` on the netlist extracted from the layout, after the balance load moved to 1.3 fF
and the bench to reltol 3e-5. The deck took 3.2 s in ngspice.

.. list-table::
   :header-rows: 1

   * - figure
     - balance bench
     - deck
     - ratio
   * - ned_supply_pct
     - 8.600
     - 8.562
     - 1.004
   * - ned_all_pct
     - 7.842
     - 7.814
     - 1.004

The checks below were run at the earlier conditions, 3.4 fF on each rail and both rails of a
pair on the later arc, when the two figures read 6.970% and 6.989%. Running the deck with gear,
a 1 ps step limit, reltol 1e-5 or the balance bench's own options gave ratios between 0.994 and
1.011. The extreme cycles differ by about 4 fJ, so the 5% band is about 0.2 fJ on one cycle.
Mistakes were planted in copies of the deck that signoff wrote, which were then run in ngspice
at tt.

.. list-table::
   :header-rows: 1

   * - mistake
     - ned_supply_pct ratio
     - ned_all_pct ratio
   * - NED doubled
     - 0.499
     - 0.502
   * - inputs fall one precharge delay before CLK falls
     - 0.892
     - 0.984
   * - half the load on X and X_N
     - 0.890
     - 0.929
   * - twice the load
     - 1.209
     - 1.150
   * - input charge taken to the end of the fall
     - 0.997
     - 0.932
   * - NED taken over the lowest energy
     - 0.928
     - 0.932
   * - supply current with the wrong sign
     - -0.928
     - -0.932
   * - CLK ramp equal to the 20 to 80% slew
     - 0.958
     - 0.978
   * - windows from one CLK fall to the next
     - 1.021
     - 0.993
   * - windows cut between the CLK fall and the input fall
     - 1.020
     - 1.021

Every mistake above the last three leaves the band. A window cut in the wrong place moves
NED by only 2%. A vector that follows itself (11 after 11, 01 after 01) draws the same energy
wherever its cycle is cut, and those two cycles lie within 0.1 fJ of the highest and lowest. The
numerical spread of about 0.04 fJ would be 7% of NED for a cell near the 1% limit, so the band
must be widened, or the comparison made on the difference, before the cell gets there.
