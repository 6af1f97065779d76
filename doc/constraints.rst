Constraint arcs of sabl_and2_1
==============================

Every input rail of sabl_and2_1 has two setup arcs to CLK in the Liberty of each corner. A
``setup_falling`` group with a ``rise_constraint`` holds the latest rise of the rail before CLK
falls, and a ``setup_rising`` group with a ``fall_constraint`` holds the latest fall before CLK
rises again. Both use the kit's ``vio_3_3_1`` template, with the CLK transition on index_1 and the
rail's transition on index_2 (0.01, 0.5 and 1.5 ns), and every one of the nine points is scanned.

The arcs are set by energy. A value is the latest arrival, counted between 50% points, up to which
the VPWR energy of every cycle that the rail moves in stays within 0.1 fJ of the same cycle with
the rail at the balance bench's time. A cycle runs from one CLK rise to the next, as in the balance
bench. The energy moves both ways as the arrival grows later, so the arrival is scanned on a
uniform grid from the bench's time toward later times, and the scan stops at the first grid point
that moves some cycle by more than 0.1 fJ. The last point before it is the value. Points after the
first failure are never simulated or read, so a later point that comes back within 0.1 fJ cannot
extend the window.

Stimulus
--------

One rail is late at a time, and the other three keep the bench's timing. The reference and the
late runs share every other edge, so the difference of a cycle's energy is the effect of that one
rail.

- The moved cycles are the two vectors in which the rail rises. Each follows the vector that flips
  both pairs, at the bench's timing, and the reference cycle has the same predecessor. A late fall
  spills into the next cycle, so for the fall both the cycle of the late fall and the cycle after
  it are judged, and the cycle after it is the flipped vector, in which the rail stays low.
- The bench's timing is that of the balance bench: an input rises one evaluation delay after CLK
  rises and falls one precharge delay after CLK falls, with the direct polarity (A and B take the
  edges of X, A_N and B_N those of X_N) at the bench's load of 1.3 fF. The upstream cells see the
  template's CLK slew as well, so the delays and ramps are read from the CLK tables of the same
  characterisation at that slew (0.5 ns is interpolated between the delay grid's 0.282 and
  0.651 ns).
- The template's rail slew sets only the ramp of the constrained edge, in the reference as in the
  late runs, so each template point is compared with its own reference. The other edge of the
  rail keeps the driver's ramp.
- CLK keeps the bench's flat top of 1.91 ns high and 1.91 ns low at every slew, so its 50% high
  phase is 2.0 ns at the bench's slew and grows by the ramp at slower slews.

The value of a ``rise_constraint`` is the 50% time of the CLK fall less that of the rail's latest
good rise. The value of a ``fall_constraint`` is the 50% time of the next CLK rise less that of
the rail's latest good fall. A late rise is scanned up to the CLK fall, and up to the start of the
rail's own fall when its ramp is slow. A late fall is scanned up to the time at which the rail
would rise again in the next evaluation.

Grid
----

A scan starts on a 160 ps grid. When its first point already fails, it starts again on a grid four
times finer (40, 10 and 2.5 ps), so the step never exceeds the window. In the scans of
``make views`` at 4ddc4ef the windows range from 7.5 ps (a late fall of A moves the energy by about
10 fJ/ns at tt and 5 fJ/ns at ss) to 1.6 ns (a late fall of B at rail slew 0.01 ns), so one fixed
grid would either miss the short windows or cost hundreds of points on the long ones. A window's
end is known to within its grid step, and a failure narrower than the step between two passing
points is not seen. The grid of each value is in the characterisation result.
On the finest grid a failing first point leaves no arrival past
the bench's and the characterisation stops with an error, and so does a scan that finds no failure
before the end of its range. Neither ever writes a value.

Each round of simulation adds grid points to every scan that has not failed yet, as many as it has
passed so far and at most four, so the cost follows the window and not the range.

Simulation
----------

The scan is a second ngspice session after the table session of the same corner, because its
reference timing comes from the CLK tables of the first. It runs in one ngspice process in pipe
mode, so that the models load once and each round can follow the results of the last.
``python -m ondrip.characterise CELL CORNER --reuse-tables`` runs the scan again on the tables of
the last run. A round is split into transients of at most 60 chained cycles, because ngspice refuses an ``alter`` line of about
15000 characters. The scan keeps the balance bench's reltol of 3e-5 and relaxes its step limit
from 5 to 20 ps.

At ss and the template point (0.01, 0.01), every one of the eight scans gave the same value with
the bench's 5 ps step as with 20 ps (``python -m ondrip.constraint ss --compare 0.01 0.01`` on the
tables and extraction of ``make views`` at 4ddc4ef, 217 cycles each, 34.5 s against 57.2 s). An
earlier trial at reltol 1e-4, on the cell with 0.42 um sense nfets, moved two of the eight by one
80 ps step, because a grid point whose worst cycle sits within about 0.01 fJ of the bound can fall
on either side, so reltol was kept.

Function check
--------------

The residual, the highest of NX, NY, N1 and W as a share of VDD, is kept for every scan at the
window's end. It is read at the 50% point of the CLK fall, because with a slow clock the foot stays
on well into the fall ramp and a late rail may still be rising when the ramp starts. At that point
the falling CLK has pulled every inner node a little below ground through the foot, so at CLK slew
0.01 ns the scans of ``make views`` at 4ddc4ef read -2.2% to -2.4% at tt and -1.3% to -2.1% at ss.
NED over the moved cycles of each template point and kind is kept at both ends of the window, at
the bench's timing and at the constraint's arrival. Both are in the characterisation result
(``constraints`` in build/characterise/CORNER/CELL.json).

Second simulation
-----------------

signoff does not simulate the constraint arcs, so the bench
``second_opinion_constraint_sabl_and2_1`` (ondrip.second_opinion_constraint) puts two extracted
sabl_and2_1 in a chain, with the first cell's X on the second cell's A. Each cell has its own
CLK source, at 0.01 ns slew. The first cell's CLK rise (for the rise) or fall (for the fall), with
its data, is moved in the two cycles that raise A, so that its X reaches A at the bench's time,
10 ps (rise) or 2 ps (fall) inside the Liberty's window, and 40 ps or 8 ps outside it. A
calibration run measures the first cell's delay and X's 20-80% time, the Liberty table of A is
interpolated at CLK slew 0.01 ns and that time, and up to four runs correct the first cell's
CLK until X lands within 1 ps of its target. The second cell's VPWR energy per cycle is compared
with the run at the bench's time. The goals want every cycle inside within 0.1 fJ and some cycle
outside beyond it, at ss.

.. list-table::
   :header-rows: 1

   * - at ss, ``signoff run`` on the tree of 4ddc4ef
     - rise (setup_falling)
     - fall (setup_rising)
   * - X's 20-80% time
     - 71.1 ps
     - 64.4 ps
   * - Liberty value at that slew
     - 1.3963 ns
     - 1.2547 ns
   * - largest change inside
     - 0.140 fJ (goal at most 0.1, missed)
     - 0.058 fJ
   * - largest change outside
     - 0.169 fJ
     - 0.129 fJ

At CLK slew 0.01 ns the rise value of A is 1.4562 ns at rail slews 0.01 and 1.5 ns but 0.9762 ns
at 0.5 ns, so the linear reading at 71 ps gives 1.3963 ns, a window of 220 ps. The scan at
(0.01, 0.01) passed its 160 ps point with 0.096 fJ and failed at 320 ps with 0.197 fJ, so the
chain's rise inside, 210 ps after the bench's time, lies past the last arrival that the scan passed
near that slew. The fall inside, 8 ps after the bench's time in a 10 ps window, stays under the
bound.

A run of the same bench at tt, where no row judges it, on the cell with 0.42 um sense nfets
(recorded at a0f1bbd) read 0.118 fJ inside and 0.309 fJ outside for the rise, and 0.101 fJ inside
and 0.293 fJ outside for the fall. The signoff run of 4ddc4ef ran the bench at ss only.

Runs of the same bench on edited copies of the ss Liberty of the 0.42 um cell (``--library``,
recorded at 4c4df46) read as follows. With both tables halved, inside moved by 0.174 fJ (rise) and
1.16 fJ (fall). With the two kinds swapped (the rise values under ``setup_rising`` and the fall
values under ``setup_falling``), inside moved by 0.181 fJ and 1.09 fJ. With the fall table doubled,
inside moved by 7.24 fJ. All of these break an inside goal. With the rise table doubled, A would
have to rise 1 ns before the second cell's CLK rises, and the first cell, left with less than 0.5
ns of precharge, does not raise X at all, so the bench stops with an error and its rows fail.

Results
-------

The tables, the grid of each scan, the residual and NED at both ends of every window are in the
constraint scan report (Constraint scan of sabl_and2_1), which ``python -m ondrip.constraint tt
ss`` writes from the results of ``make views``, here those of 4ddc4ef. On the cell with 0.42 um
sense nfets, two rebuilds of the views gave the same Liberty to every digit (recorded at 4c4df46).
The main points at 4ddc4ef are these.

- A late fall costs energy fastest. The fall windows of A and A_N are 7.5 to 10 ps at tt and 10
  to 30 ps at ss, and those of B_N 10 to 40 ps. A late fall of B, whose device sits under N1,
  moves the energy by 0.06 to 0.09 fJ/ns, so at rail slew 0.01 ns its window is 1.12 to 1.6 ns,
  while at slower rail slews it is 20 to 40 ps.
- The rise windows of A, B and B_N are 40 to 480 ps at tt and 120 to 640 ps at ss. The window of
  A_N reaches 1.12 ns at tt and 1.44 ns at ss.
- The residual at every window's end is below zero at both corners (at most -0.09% of VDD at tt
  and -0.39% at ss), so no scanned arrival that passes on energy fails to discharge.
- NED over the moved cycles is 1.6% to 6.8% at the bench's timing, and it moves by at most 0.25
  points (tt) and 0.37 points (ss) between the two ends of a window.

The Verilog model carries a ``$setup`` for each group, read from the table at 53 ps on both pins.
signoff's liberty check passes with and without them, and checks their range when they are there.

Chain depth
-----------

With a clock of 50% duty and high phase H, a chain of n cells fits when the CLK to output delay of
the first cell, n - 1 input arc delays and the setup_falling value of the last input add up to no
more than H. At ss, 53 ps slew and the stated 3.4 fF the Liberty of 4ddc4ef gives 0.3754 ns (CLK
to X_N, rising_edge), 0.3767 ns (B to X, the slowest input arc) and 1.5509 ns (the largest
setup_falling, B, interpolated at 53 ps on both pins).

.. list-table::
   :header-rows: 1

   * - high phase at ss
     - cells in a chain
   * - 2 ns, the balance bench
     - 1
   * - 5 ns, a 10 ns period
     - 9

A second cell already misses at 2 ns, because the rise window of B at ss, 120 to 160 ps at the
template points next to 53 ps, is shorter than one input arc. The figure for 5 ns assumes that the
window counts back from the CLK fall whatever the high phase. The phase study below shows that it
does not, so at 5 ns the chain depth is also 1.

Clock phases
------------

One template point (CLK and rail slew 0.01 ns) was scanned again with both CLK phases lengthened
from 2 to 5 ns, with ``python -m ondrip.constraint CORNER --compare 0.01 0.01 --stretch 0 3`` on
the tables and extraction of ``make views`` at 4ddc4ef (217 cycles at 2 ns and 321 at 5 ns at ss,
258 and 338 at tt). The 2 ns runs reproduce the Liberty's values to every digit.

.. list-table::
   :header-rows: 1

   * - rail and kind
     - tt, 2 ns phases
     - tt, 5 ns phases
     - ss, 2 ns phases
     - ss, 5 ns phases
   * - A rise
     - 1.6633
     - 4.6633
     - 1.4562
     - 4.4562
   * - A_N rise
     - 0.6186
     - 3.9386
     - 0.8066
     - 3.3266
   * - B rise
     - 1.6633
     - 4.6633
     - 1.4962
     - 4.4562
   * - B_N rise
     - 1.6186
     - 4.6186
     - 1.2866
     - 4.2866
   * - A fall
     - 1.5238
     - 4.5238
     - 1.2547
     - 4.2547
   * - A_N fall
     - 1.5123
     - 4.5123
     - 1.2223
     - 4.2223
   * - B fall
     - 0.4113
     - 1.0113
     - 0.1447
     - 0.2647
   * - B_N fall
     - 1.5098
     - 4.5098
     - 1.2023
     - 4.2023

Values in ns, as the Liberty counts them (a rise to the CLK fall, a fall to the next CLK rise).
Eleven of the sixteen values grow by exactly the 3 ns added to the phase. Their windows end a
fixed time after the edge that opens the phase (the CLK rise for a rising rail, the CLK fall for
a falling one) and not a fixed time before the edge that closes it. The energy of these cycles
moves with how long the evaluation or the precharge has run before the rail arrives. The long
windows of the B fall and of the A_N rise do not follow the opening edge at either corner, and the
B rise at ss grows by 2.96 ns, because its 160 ps point failed at 2 ns and passed at 5 ns.

The Liberty values therefore hold only at the bench's 2 ns phases. At any longer phase a timer
passes arrivals that move a cycle by more than 0.1 fJ, and no chain of two sabl_and2_1 stays inside
the window at any high phase, because the second cell's rails arrive one input arc (0.30 to 0.38
ns at ss) after the bench's time. The block runs at 14 ns with these arcs, so its setup slack does
not show that its cells keep their bench energy. This is recorded in the changes to the plan and
waits for a decision (``open:constraint_phases``).

Weaknesses
----------

- The scan costs about 5 to 6 minutes of one core per corner (6 min 16 s at tt and 4 min 54 s at
  ss in ``make views`` at 4ddc4ef, from the times of the files its session wrote, 0.18 s at tt and
  0.16 s at ss per simulated cycle), which the characterisation budget does not hold (pending as
  ``open:characterisation_budget``).
- The grid is coarse where the window is long (160 ps) and a window's end is known only to within
  a step. A failing region narrower than a step between two passing points would not be seen.
- Each moved vector follows one predecessor, the vector that flips both pairs. Other
  predecessors are not scanned.
- The values hold for the bench's 2 ns phases only (section Clock phases).
- The three-point slew axis is read linearly by a timer. In the chain, a 71 ps rail took the rise
  value 60 ps later than the 0.01 ns point at ss, and the cycle inside the window moved by
  0.140 fJ.
