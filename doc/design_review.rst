Design review
=============

The plan (ONDRIP architecture) was checked before any design work by readers who had no part in writing it. They were given only the requirements (the statement of work, the locked limits and the signoff manual) and the plan. Concrete cases were worked through the plan step by step at the worst corner, with real loads and parasitics, the budgets were recomputed, and a fault was reported only when a failing case could be shown. Some cases rest on short ngspice runs of a schematic SABL AND2 at tt (row 5). The plan was then fixed.

Each row gives the fix that went into the plan and the test or run that must catch the fault. Where a row is still open, the status names the part of the library that brings its test.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 3 30 7 28 17 15

   * - \#
     - finding and failing case
     - severity
     - fix
     - covered by
     - status
   * - 1
     - CI budget. Three balance rows per cell with 30 mismatch samples came to 320 bench runs of up to a minute each, which is 160 min on two cores against the 60 min limit. Loading the kit's models alone takes about 6 s per process.
     - high
     - 20 mismatch samples, one characterisation session per cell and corner, and no project balance pass in CI. The budget is a table in core-minutes at 8 s per balance run (the plan, section Budgets).
     - CI wall time measured at the first landing, and a test that times the 65-cycle bench of sabl_ao21_1 against 8 s.
     - Partly open. The wall time is given in the closing note of the first landing. The timing test comes with sabl_ao21_1.
   * - 2
     - Clock tree on a rail. Arcs from CLK to X and X_N let the timer carry the clock onto the rails, so clock tree synthesis treats each SABL cell as a clock gate and buffers X alone. A 2.1 fF buffer input on one rail adds about 6.8 fJ to that rail.
     - high
     - The Liberty arcs stop the clock at CLK, the block constraints stop clock propagation at every SABL output, and every rail net is checked after clock tree synthesis and after each resizer step (the plan, sections Characterisation and Block).
     - The rail-net check of the block script, run with a buffer planted on one rail, which must fail.
     - Partly fixed. The CLK arcs of the Liberty are edge arcs (row 21), so OpenSTA ends the clock at CLK. The rail-net check comes with the routed block.
   * - 3
     - Missing ordered pair. A de Bruijn sequence driven once gives only k² - 1 adjacent pairs. For drp_enc_1 the sequence 0 0 1 1 never has D falling.
     - high
     - An unmeasured start-up cycle holds the last vector, and k² measured cycles follow (the plan, section Balance).
     - NED tests that assert exactly k² pairs, and a sequence that lacks one pair, which must fail.
     - Fixed. The balance bench of sabl_and2_1 measures 16 cycles after a start-up cycle, and its tests fail a sequence driven once (15 pairs) and one that lacks a pair.
   * - 4
     - Empty rebuilt check. The build copied its LEF and Liberty over the committed views, so the rebuilt check compared each file with its own copy.
     - high
     - The build writes only under build/. ``make views`` copies the views and CI never runs it, and ``[[rebuilt]]`` covers lef/, lib/ and verilog/ (the plan, section Flow).
     - The ``[[fault]]`` entries stale_lef, whose patch makes pin A of the committed LEF of sabl_and2_1 taller than the drawn pin, and stale_lib, whose patch makes one CLK to X delay of the committed tt Liberty 5% faster. Both must fail the rebuilt check.
     - Fixed for lef/, lib/ and verilog/.
   * - 5
     - Function fault not caught. With the always-on nfet deleted every output is still right (schematic run at tt, NED 2.3% with the device and 3.5% without), so the logic check cannot see the fault.
     - high
     - The balance bench prints the residual inner-node voltage at the end of evaluation, and a binding row holds it under 10% of VDD. The inner nodes are labelled in the layout, and the logic entry stays as a listed miss (the plan, sections Circuit and Faults).
     - Fault entries on the discharge row, on LVS and on the logic check of sabl_and2_1.
     - Fixed, and the logic entry is the listed miss it was expected to be. The patch no_always_on deletes the device from the layout only. LVS fails, the residual reads 61.5% of VDD at tt and 58.1% at ss against 0.0005% or less for the clean cell. With 3.4 fF on each rail and the first stimulus of the bench, NED moved from 7.07% to 8.86% at tt.
   * - 6
     - Narrow nfet. nfet_01v8 has no model under 0.42 um, and Magic extracts a narrower nfet under the standard-cell marker as special_nfet_01v8. A 0.36 um always-on device therefore fails simulation and LVS.
     - high
     - nfet_01v8 is used from 0.42 um, and 0.36 and 0.39 um devices are written as special_nfet_01v8 as in the kit's CDL. No other width under 0.42 um is allowed (the plan, section Template).
     - Reader tests that pick the model at 0.36, 0.39 and 0.42 um and refuse 0.40 um, and the netlister round-trip test.
     - Fixed.
   * - 7
     - drp_dff_1 cannot meet its binding row as planned. A set-reset master and a static slave flip only when the data changes, about 19 fJ against a 1% budget of 0.3 to 0.6 fJ, which puts NED near 30%. The inverter option of drp_enc_1 misses by about 17%.
     - high
     - Every node of a sequential cell is budgeted, the capture stages are dual-rail and return to zero, Q has a dummy node matched to the stated load, and the inverter option is dropped. A central row that misses after three recorded attempts stays pending with its records (the plan, section Sequential cells).
     - Balance benches of drp_dff_1 and drp_enc_1 at tt and ss, and the curve of NED against the load on Q.
     - Open. Comes with drp_enc_1 and drp_dff_1.
   * - 8
     - Sizing budget. Eleven free widths under default differential evolution need 165 evaluations a generation at about 2 min each, and 0.26% of numerical noise decides the ranking near the limit.
     - medium
     - Four to six variables per cell with one trim, a local search or a small population, and a budget of generations x population x measured time. The transient runs with reltol 1e-4 and a 5 ps step (the plan, section Sizing loop).
     - A test that two cycles with the same vector pair agree within 0.05%, and the run record of the Pareto table.
     - Partly fixed. sabl_and2_1 has six free widths with one trim (w_san_f). The balance bench repeats its first pair in one more cycle, and the row sabl_and2_1_repeat holds the two to 0.05% (0.008% at tt and 0.015% at ss). The rest comes with the sizing loop.
   * - 9
     - Longer-rail fault too small. 1% is about 85 aF on one rail and the clean imbalance can have either sign, so a 1 um extension can leave NED under the limit.
     - medium
     - The patch adds at least 2% of the cycle energy (about 0.25 fF, or 3 um of li1), and this is checked again after every sizing run (the plan, section Faults).
     - The fault entry on the NED row of sabl_and2_1, run in every CI.
     - Built, and not caught yet. The patch adds a met1 wire of about 2.7 um to X, 0.594 fF, which made the X cycles draw 2.45 fJ more (4.6% of the cycle) and NED 10.59% at tt with 3.4 fF on each rail and the first stimulus of the bench. Since the clean cell already misses the row (8.60%), signoff cannot count it as caught, and it is pending as ``ondrip:faults:longer_rail``.
   * - 10
     - Topology reader too strict. Each input rail of the AND2 network drives one gate, and Q and Y have no complement, so the reader refused three central cells.
     - medium
     - Ports count as terminals, and single-rail outputs are flagged in the topology file. An undeclared one is refused (the plan, section Topology file).
     - Reader tests for an input on one gate, a dangling inner net, and declared and undeclared single-rail outputs.
     - Fixed.

Second review
-------------

The fixed plan was read again against the statement of work. The three cases below were found by reading the plan and the specification only, and nothing was simulated in that reading. Case 11 was then run on the extracted sabl_and2_1 with the bench pin_charge_sabl_and2_1 at tt. The parts they concern are not built yet, so each fix stands as a rule in the changes to the plan (doc/plan_changes.rst) and in the reason of its row on the pending list, until the part brings its test.

.. list-table::
   :header-rows: 1
   :widths: 3 30 7 28 17 15

   * - \#
     - finding and failing case
     - severity
     - fix
     - covered by
     - status
   * - 11
     - Input pin charge not counted. The bench drives both input rails from ideal sources and integrates only the VPWR current of the cell itself. A cell whose A pin is 0.3 fF larger than A_N can read near 0% NED while the driving cell draws 0.3 fF x (1.8 V)² = 0.97 fJ more when its X rises, about 3.5% of a 28 fJ cycle.
     - high
     - The bench also computes NED with VDD times the charge that each dual-rail input source delivers on its rising edge added to the cycle energy, and both NED figures are held to 1%. The characterisation reports the pin capacitance of each rail pair.
     - The balance bench: ned_pct is the worse of the VPWR figure and the figure over VPWR, CLK and the input rails, and the rows sabl_and2_1_pair_a and _pair_b hold each pair within 0.1 fF at tt and ss.
     - Fixed. At tt, 1.3 fF and the stated timing, A draws up to 0.096 fF more than A_N and B 0.009 fF less than B_N, and the all-source NED is 7.84% against 8.60% for VPWR alone (doc/balance.rst). With 3.4 fF and the first stimulus of the bench, the earlier pin charge bench, whose inputs fell with CLK, read 0.081 and -0.080 fF, and the balance bench with the inputs falling with CLK read 0.076 and -0.082 fF. That bench is removed.
   * - 12
     - Clock skew can erase the data of drp_dff_1. An upstream X falls one cell delay d after its CLK falls, so a register whose CLK falls s later with s plus its hold time above d sees both rails low and captures nothing. Buffers on dual-rail nets are forbidden, so hold cannot be repaired in the usual way, and no row fails on negative hold slack.
     - high
     - The first stage of drp_dff_1 is set by D or D_N while CLK is high and holds while both rails are low, so the capture no longer needs valid rails at the register's falling edge. The block fails on negative hold slack with propagated clocks.
     - The hold check of the routed block with propagated clocks, and the hold arcs of drp_dff_1.
     - Open, pending as ``open:drp_dff_1`` and ``open:block_hold``.
   * - 13
     - No fixed output load for NED. NED divides by the cycle energy, which includes the load, so 10 fF more on each rail of a cell with a 0.6 fJ difference on 28 fJ turns 2.1% (fail) into 0.6 / 60.4 = 0.99% (pass) with the same leak.
     - high
     - Every balance figure is stated at one sabl_and2_1 input pin plus a short wire on each rail, and the 1% limit applies at that load. Heavier loads are reported separately.
     - The balance bench at the stated load (1.3 fF on each rail since row 36), and the stretch row sabl_and2_1_ned_heavy at 23 fF.
     - Fixed. At tt the cell reads 8.60% at the stated 1.3 fF and 3.92% at 23 fF, with the same leak.

Review of the changes to the plan
---------------------------------

The changes made while sabl_and2_1 was drawn (doc/plan_changes.rst) were given, with the statement of work and the plan, to a reader who had no part in them. The cases below rest on schematic ngspice probes of a SABL AND2 at tt with the reader's own widths (3.0% NED, 42 fJ a cycle), on Magic extraction of plain wires and on one OpenSTA run, so the figures are sensitivities, not measurements of the drawn cell. Row 16 also holds what the pin charge bench showed on the extracted sabl_and2_1. The split foot, the asymmetric pull-down network and the block hold check were found sound: 0.3 fF added to NX or NY moved every vector alike within 0.05 fJ, and OpenSTA still checked hold at D of a register through a CLK-to-X arc with clock propagation stopped at X (-0.12 ns in that run).

.. list-table::
   :header-rows: 1
   :widths: 3 30 7 28 17 15

   * - \#
     - finding and failing case
     - severity
     - fix
     - covered by
     - status
   * - 15
     - The holding first stage of drp_dff_1 is a static latch. A small stage of that kind drew 15.8 fJ in each cycle where D changed and none where it repeated, against 0.3 fJ for 1% NED.
     - high
     - The stage keeps its hold but is cleared once in every cycle, inside the cell, after the second stage holds the value.
     - A schematic balance probe of drp_dff_1 over the four ordered D pairs before layout, then its balance bench.
     - Open, in the reason of ``open:drp_dff_1``.
   * - 16
     - The sense nodes are not mirror images. OUT_T and OUT_F cross in met1 and need two tracks with different neighbours, and the sense gates have different poly neighbours (the A gate on one side, the VPWR gate of the always-on nfet on the other). In the drawn cell CLK couples about 0.60 fF to OUT_T and 0.14 fF to OUT_F, and OUT_T starts evaluation at 2.08 V against 1.94 V. A schematic probe with capacitors of that kind moved NED from 3.0% to 4.9%.
     - high
     - CLK on both outer met1 tracks with OUT_T and OUT_F between them and NY in the centre, diffusion breaks beside both sense nfets, and a table of OUT_T against OUT_F capacitance with a 0.1 fF limit. The trim w_san_f takes what remains.
     - The extraction table of the sense nodes and the balance bench printing the energy of each input vector.
     - Open, pending as ``open:sense_node_symmetry``.
   * - 17
     - The output pins are far apart. X and X_N of sabl_and2_1 sit at the two cell edges, 7.4 um apart, so for a receiver outside that span the two routes differ by about 6 um, or 0.5 fF and 1.7 fJ. The cell still passes at its stated load.
     - medium
     - The pins of every rail pair sit symmetric about the centre line at one separation shared by all cells, the load is stated as a fixed capacitance, and the block holds each routed pair to a stated difference or lists the miss.
     - The block script's routed pair check, and the cell bench run again at the worst routed pair.
     - Open, pending as ``open:output_pin_spacing``.
   * - 18
     - The stated load does not fit Q of drp_dff_1, which drives a D pin of drp_enc_1 over the feedback route. A 10 um route adds about 0.85 fF, or 2.8 fJ in the cycles where Q rises.
     - medium
     - The load of Q is one drp_enc_1 D pin plus a stated wire length, and the routed Q net of the block is reported against the dummy.
     - The drp_dff_1 bench at the stated load and at the Q load extracted from the block.
     - Open, pending as ``open:q_load``.
   * - 19
     - The input charge depends on its window. In the reader's probe the charge over the 50 ps ramp and the charge up to the falling edge gave opposite signs of A less A_N, and the second NED read 2.43% against 2.70%.
     - medium
     - The charge is integrated from the start of each rise to the start of the next fall, which is what the driving pull-up supplies. The pin charge bench of sabl_and2_1 now uses that window, and on the extracted cell it gave the same figures to four digits as a 1 ns window.
     - A check that drives one vector from a real sabl_and2_1 output stage with its own supply, whose energy must match VDD times the measured charge within 5%.
     - Fixed in the balance bench, which integrates each rising input from the start of its rise to the start of its fall. The drivers bench feeds the pins from kit inverters on their own supplies, and the part of their energy that changes with the data matched VDD times the counted charge within about 5% (a 2.17 fJ spread counted, 0.12 fJ missed, mostly in the B_N driver).
   * - 20
     - The balance budget cannot hold. Loading the kit's models alone took 8.0, 8.9 and 13.0 s in three runs, against 8 s for a whole run, and ten benches of 218 cycles in all need about 48 core-minutes, near 110 of the 120 core-minutes.
     - medium
     - Model loading and the transient are budgeted apart, and what is cut past 120 core-minutes is stated before the benches are added.
     - The timing test of the balance bench, split into model load and transient.
     - Open, pending as ``open:balance_budget``. One balance run of sabl_and2_1 (18 cycles) took 12.6 s on one core at ss, 7.4 s of it to load the models. With ``.include`` model loading the same run took 11.9 s on a machine shared with other runs.

Characterisation of sabl_and2_1
-------------------------------

These cases were found while sabl_and2_1 was characterised at tt and ss, by the characteriser's
own checks, by signoff's arcs check, by a two-cell OpenSTA probe and by the second-opinion
bench. The changes they brought are in the changes to the plan (Liberty of the SABL cells).

.. list-table::
   :header-rows: 1
   :widths: 3 30 7 28 17 15

   * - \#
     - finding and failing case
     - severity
     - fix
     - covered by
     - status
   * - 21
     - The clock runs through combinational CLK arcs. In a two-cell chain at tt with such arcs, OpenSTA started the path to the second cell's X at the clock source and counted 0.30 ns of cell delay as clock network delay, so the rails are clock nets to every tool that follows the timer.
     - high
     - The CLK arcs are edge arcs, ``rising_edge`` for evaluation and ``falling_edge`` for precharge. signoff 1.6c re-simulates both, and OpenSTA then lists CLK as a register clock pin, launches X as data and times the evaluation wave to a falling-edge capture.
     - signoff's arcs and liberty checks at tt and ss, and the Liberty test of the arc kinds.
     - Fixed in the Liberty. The block step shows what clock tree synthesis does with it.
   * - 22
     - An evaluated sense amplifier has two DC solutions, because the always-on nfet gives both sides a path to W. An operating point at ss with A_N, B_N and CLK high found the metastable one and gave 11.2 uW of leakage against 15.78 pW after a real evaluation.
     - high
     - Every leakage state is reached by a transient from the precharged state and read 10 ns after the clock edge, at a gmin of 1e-15.
     - signoff's leakage items at tt and ss.
     - Fixed.
   * - 23
     - ngspice in batch mode exits with status 0 when a requested vector does not exist, and only prints a warning, so a missing waveform would reach the measurement unseen.
     - medium
     - The SPICE runner fails on such warnings and on a time step that is too small, as well as on errors.
     - The SPICE runner test with a missing vector.
     - Fixed.
   * - 24
     - An input that rises while CLK is high draws 1.39 to 1.42 fF at tt, because the inner nodes discharge behind it, while the Liberty states 0.91 to 1.06 fF taken with CLK low. In a domino cascade the driving cell's delay is computed with up to 0.4 fF too little load. In the review's probe at ss (a schematic cell driving three receivers and 2 fF of wire) the delay came out 1.9% and the slew 14% short.
     - low
     - The Liberty keeps the figure with CLK low, as the kit states pin capacitance and as signoff measures it, and the figure with CLK high stays in the characterisation output. The block's timing may add a late derate on the SABL cells, sized from a chain compared with ngspice.
     - The capacitance row of the second-opinion bench, which measures with CLK low.
     - Open. To be settled with the block, where routed loads show how much it matters.
   * - 25
     - The least CLK high pulse depends on the load. At tt it was 145 ps at 0.5 fF, 184 ps at 3.4 fF and 462 ps at 23 fF, and a pulse width in Liberty has no load axis.
     - medium
     - The pulse widths are taken at 3.4 fF, just above the stated load of one input pin and a short wire. A heavier load needs a wider pulse than the Liberty states.
     - The pulse rows of the second-opinion bench at 3.4 fF.
     - Partly fixed. The limit for heavier loads is stated, not checked.
   * - 26
     - At 0.5 and 1.5 ns slew every pulse trial works, so the Liberty gives the ramp itself (0.833 and 2.5 ns) and not a measured threshold. The low pulse is not compared with a second simulation at all.
     - low
     - None. A pulse shorter than its own ramp never reaches the supply, which is also how the kit's registers state it.
     - The trial series of the characteriser.
     - Open, stated here.
   * - 27
     - Characterisation takes about 100 s at tt and 90 s at ss per cell on one core each, against the plan's 60 s per cell and corner, so ten cells would need about 32 of the 20 core-minutes set aside.
     - medium
     - None yet. The budget is recorded, and fewer trials or a coarser time step are the first things to try.
     - The two-core CI run of each landing that adds a cell.
     - Open, pending as ``open:characterisation_budget``.

Review of the Liberty change
----------------------------

The changes to the plan for the Liberty (changes to the plan, Liberty of the SABL cells) were
given, with the statement of work, the locked limits, the signoff manual and the plan, to a
reader who had no part in them. The reader ran OpenSTA and OpenROAD probes on a small
Liberty of its own, ngspice on a schematic SABL AND2 with starting widths, and a one-cell
signoff project, so its figures give the size of each effect and not the library's own
values. It found sound: the clock ends at CLK (OpenSTA marks every CLK pin as a register clock
pin, and clock tree synthesis of a 28-instance block made 4 clock nets, none of them a rail),
the evaluation wave and the hold check at drp_dff_1 are timed, signoff reads the edge arcs,
the rise-only input arcs and the network functions with no complaint, and the specify delays
pass at both corners. Case 7 of that reading is row 24 above.

.. list-table::
   :header-rows: 1
   :widths: 3 30 7 28 17 15

   * - \#
     - finding and failing case
     - severity
     - fix
     - covered by
     - status
   * - 28
     - Nothing checks that an input has fallen before the receiving cell's next rising CLK edge. At ss a cell whose inputs fall 50 ps after CLK worked with a 470 ps low phase and failed at 450 ps, and in a two-cell chain the second cell put out a stale 1 up to a 530 ps low phase. With a 50 ps low phase OpenSTA found no path to any SABL input.
     - high
     - Every dual-rail input gets a ``setup_rising`` check with a ``fall_constraint`` only, found by trials with the input falling one precharge delay after CLK falls. signoff 1.6c accepts such a group and notes it as not simulated, so a second simulation compares it at one point. Until then the block times the precharge wave itself.
     - A two-cell ngspice chain at ss that works at the stated low phase and fails 30% short of it, and an OpenSTA case with a short low phase that must report the violation.
     - Every input rail has a ``setup_rising`` group with a ``fall_constraint``, set by energy rather than by trials (row 62 and the note on the constraint arcs). The chain of two extracted cells compares the fall at one point at ss. The OpenSTA case with a short low phase is not built.
   * - 29
     - Leakage read 10 ns after the clock edge need not have settled. In the reviewer's schematic cell (A and B high, CLK high, gmin 1e-15) it read 62 pW at ss and 63 pW at tt at 10 ns, and 23.0 and 11.24 pW after 200 ns, which is what signoff gave.
     - medium
     - Leakage is read 200 ns after the edge, and the characterisation fails when that reading and the one at 100 ns differ by more than 5%.
     - The characteriser test of that limit on both sides, and signoff's leakage items at tt and ss.
     - Fixed. The drawn sabl_and2_1 had already settled at 10 ns (signoff's figures were met).
   * - 30
     - A power tool can miscount the energy. With evaluation energy also on the input groups, OpenSTA read 3.10 to 7.37 uW for one cell that draws 6.25 uW, as input activity and duty changed, and the activity it propagated through the functions gave X and X_N 2.31 transitions a cycle against a true 2.
     - medium
     - The Liberty puts output energy in the CLK groups only (as built), and the block's power run gives every rail one transition per cycle and a duty of 0.25. In the probe both together read exactly 6.25 uW.
     - An OpenSTA power run of one cell at two activity settings against the balance bench's mean energy per cycle times the frequency, within 1%.
     - Partly fixed. The Liberty side is built. The activity setting comes with the block.
   * - 31
     - ``set_disable_timing -from CLK`` on the SABL cells, as the plan had it for combinational arcs, also removes the ``falling_edge`` arcs, so drp_dff_1 loses its hold check. In the probe there was one hold path to D (0.06 ns) before the disable and none after, while ``check_setup -unconstrained_endpoints`` stayed silent.
     - medium
     - With edge arcs the block SDC disables no CLK arc of a SABL cell, and the block script fails when any D or D_N of drp_dff_1 has no hold path.
     - A fault whose patch adds the disable to the block SDC, which the block script must catch.
     - Open. Comes with the block.
   * - 32
     - The flow's sky130hd platform times with the tt Liberty alone, and the input arc of the schematic cell was 154 ps at tt against 189 ps at ss. A chain that fits the high phase at tt with less than about 40% slack is never checked at ss.
     - medium
     - The block keeps its own timing run at ss and tt on the routed database with propagated clocks, and fails on negative setup, hold or precharge slack.
     - The block report of both corners, and a chain that passes at tt and fails at ss, which must fail the block step.
     - Open. Comes with the block.
   * - 33
     - The characterisation line of the budget does not hold, and the stated fallback cannot be used. The reviewer's count for the whole library is about 70 core-minutes for two corners against 20, which brings CI to about 88 minutes on two cores. The mismatch rows (20 samples) are in the locked limits, which the configuration must include and cannot override, so they cannot move to a second configuration.
     - high
     - The budget is written as runs times a measured run time, the slowest side state is found at one table point and reused, the pulse trials run at one slew, and fewer grid points are used where signoff's checks between points allow. CI is timed on two cores at every landing that adds a cell.
     - The two-core CI time of each landing that adds a cell, per step.
     - Open, pending as ``open:characterisation_budget`` (measured 190 core-seconds for sabl_and2_1).

Review of the balance bench
---------------------------

The changes to the plan made with the balance bench (doc/plan_changes.rst, section Balance
figures) were given, with the statement of work, the plan and the locked limits, to a reader
who had no part in them. The reader ran short ngspice probes of the schematic sabl_and2_1 at tt
and ss, with drain and source areas of w x 0.29 um written into its deck (about 43 fJ a cycle), and 40 mismatch samples. Feeding
VPB from VPWR and counting the CLK and input sources as VDD times their charge from the start
of the rise to the start of the fall were found sound: kit inverters and clock inverters on
their own supplies, driving the same cell, showed the same data-dependent energy within
0.003 fJ. On the extracted cell the drivers bench later found 0.12 fJ a cycle that the count
misses, almost all in the B_N driver (doc/second_opinion.rst).

.. list-table::
   :header-rows: 1
   :widths: 3 30 7 28 17 15

   * - \#
     - finding and failing case
     - severity
     - fix
     - covered by
     - status
   * - 34
     - Both rails of an input pair arrived at the later of the upstream X and X_N delays, so the bench never saw the upstream's skew. Driven by two sabl_and2_1 buffers, the schematic cell read 2.67% NED at tt against 2.31% on the bench, and the fall delays alone (245 against 254 ps) gave the 0.36 points.
     - high
     - Each input rail takes its own arcs: the true rails those of X and the false rails those of X_N in one run, and the other way round in a second run in the same session. Every limited figure is the worse of the two.
     - The balance bench (ned_supply_direct_pct and ned_supply_swapped_pct), and a second simulation with two extracted sabl_and2_1 as upstream buffers.
     - Fixed in the bench. On the extracted cell at tt the direct run reads 8.60% and the swapped run 7.21%. Fed by two extracted sabl_and2_1 buffers, the cell reads 8.68%, and a goal holds that ratio (doc/second_opinion.rst). The upstream's fall skew over every vector has no row yet, pending as ``open:upstream_skew``.
   * - 35
     - A cell late in a legal chain leaks, and the residual row passes it. At ss with the inputs 400 ps before CLK falls, the schematic read 3.43% NED against 2.30% with a 2.9% residual, and 5.29% with 7.5% at 300 ps. The residual reads 0.00% at the stated timing, so the row sees only a missing always-on nfet.
     - high
     - The least time from the last input to the falling CLK edge at which the cell still discharges is to be stated as an energy setup time, and the block's wave check is to hold every chain to it.
     - The stretch rows sabl_and2_1_ned_late and sabl_and2_1_residual_late (every input 0.6 ns before CLK falls, at ss).
     - The energy setup time is in the Liberty as ``setup_falling`` with a ``rise_constraint`` on every input rail (row 62). The block's wave check that holds every chain to it is not built yet. The extracted cell reads 6.87% NED and a 3.7% residual at 0.6 ns, and 0.5 ns fails to raise X to 90% before the fall.
   * - 36
     - The stated 3.4 fF hid part of the leak. The spread of the cycle energies did not move with the load (1.013 fJ at 3.4 fF, 1.002 fJ at 1.4 fF), so the schematic's 2.31% became 2.70% at 1.4 fF, and a cell at 0.80% would read 1.04%. 2.34 fF of wire is about 28 um, which is not a short wire.
     - medium
     - Every balance figure is taken with 1.3 fF on each rail (one input pin and about 3 um of wire). Timing figures keep 3.4 fF.
     - The balance bench at 1.3 fF, and the stretch row at 23 fF.
     - Fixed. The extracted cell reads 8.60% at 1.3 fF and 3.92% at 23 fF at tt.
   * - 37
     - The repeated cycle cannot show an inaccurate transient, because it shares its history and time steps with the pair it repeats. At reltol 1e-2 and a 50 ps step it still read 0.0000%, while cycles were 0.14% off a run at reltol 1e-5 and 1 ps.
     - medium
     - A second bench runs the direct stimulus again with a 1 ps step and reltol 1e-5 in the same session, and a row holds every measured cycle to 0.05% of it. With reltol 1e-4 the extracted cell read up to 0.063% off, so the transients now use reltol 3e-5.
     - The row sabl_and2_1_accuracy at tt and ss, and the fault loose_tolerance (reltol 1e-2 and a 50 ps step), which must fail it.
     - Fixed. 0.025% at tt and 0.033% at ss.
   * - 38
     - Mean plus three sigma of NED over 20 samples reads low and depends on the seeds, because NED is a skewed figure. The schematic gave 3.64% with seeds 1 to 20 and 3.15% with seeds 21 to 40, and in a model fitted to 40 samples the figure fell under the true 99.865% point for 93% of seed sets.
     - low
     - None in the row, whose statistic is locked. The balance report also prints the largest absolute mean plus three sigma of the difference between two cycles over the samples, which is close to normal.
     - doc/balance.rst.
     - Reported. The locked row stays a stretch row with seeds 1 to 20.

Third round of the plan review
------------------------------

The plan's third round (rows 11 to 19 of the plan's own review) came from measuring the first
drawn cell. The rows below carry them with the test or run of this library that covers each.
The pair figures come from the pair table of the extraction driver and the NED figures from the
balance bench in CI.

.. list-table::
   :header-rows: 1
   :widths: 3 30 7 28 17 15

   * - \#
     - finding and failing case
     - severity
     - fix
     - covered by
     - status
   * - 39
     - Layout imbalance (plan row 11). CLK couples 0.60 fF to OUT_T and 0.14 fF to OUT_F, and the extracted cell reads 8.60% NED at tt against 3.13% for its schematic at the same widths.
     - high
     - CLK on both outer met1 tracks, mirrored sense-node neighbours, a pair table with the sense-node and output-rail pairs under 0.1 fF, and at most 0.3 points of NED added by the layout.
     - The pair rows sabl_and2_1_sense_pair and sabl_and2_1_rail_pair (bench pairs_sabl_and2_1), and the balance bench on the extracted netlist and on the schematic (``signoff sim --schematic``) at tt and ss.
     - Fixed for the sense pair by the redraw (changes to the plan, Floor plan of the redraw). CLK couples 0.632 fF to OUT_T and 0.662 fF to OUT_F, the totals differ by 0.098 fF, and the extracted cell reads 2.96% NED at tt against 2.92% for its CDL, and 2.56% against 2.86% at ss. The binding 1% row still misses (``ondrip:spec:sabl_and2_1_ned``).
   * - 40
     - Input timing unstated (plan row 12).
     - high
     - The inputs rise and fall one upstream delay after the CLK edges, read from the Liberty at the stated load, with stretch rows at zero and doubled fall delay.
     - Bench tests that the delays come from the Liberty of the corner, and the rows sabl_and2_1_ned_fall0 and sabl_and2_1_ned_fall2.
     - Fixed with the balance bench.
   * - 41
     - licon.15 not checked (plan row 13). The cell had 42 short sides on 13 poly licons, which the kit's KLayout deck here and Magic pass.
     - high
     - npc encloses every poly licon by 0.1 um, and an own check of that rule runs on every cell.
     - ``make polylicon`` (python -m ondrip.polylicon) in ``make test``, with tests at 0.09 um (fails), 0.10 um (passes) and a missing GDS (fails).
     - Fixed for the cells, 0 of 13 poly licons short. The block's GDS comes with the routed block. The row ``open:poly_licon_rules`` says what signoff's drc does not see.
   * - 42
     - Block flow (plan row 14). Off-grid pins with one met1 row of access, rail nets traced as clocks, buffers on rails.
     - high
     - Pins on the grid with two rows of access, dont_use and dont_touch, the clock stopped at CLK.
     - The routed block with its rail-net check.
     - Open. The pin count below (row 43) is built; the block is not.
   * - 43
     - Pin rule impossible (plan row 15). With every pair at the centre at one separation, four input pairs need eight met1 rows.
     - high
     - One separation with the true pin on the left, each input pair in its own columns, shell met1 out of pin columns, width parity.
     - python -m ondrip.pins counts the free met1 rows of every pin of a drawn GDS, with tests for one and two free rows, met1 at and inside the spacing, an off-grid pin, and a missing or garbled GDS.
     - Fixed. Every pin of the redrawn cell sits over a grid column with both pin rows free for met1 and for a via to met2, and ``make test`` runs the count on every cell.
   * - 44
     - Trim moves the leak to the driver (plan row 16).
     - high
     - ned_pct is the worse of the VPWR and the all-source NED, and the input pairs are held within 0.1 fF.
     - The rows sabl_and2_1_pair_a and sabl_and2_1_pair_b, and the input pairs of the pair table beside their charge in doc/balance.rst. tests/test_size_benches.py runs the CDL of sabl_and2_1 with w_bn at 0.36 um at tt and requires the all-source NED above 1%.
     - Fixed. With the direct B_N device at 0.36 um the CDL reads 1.49% NED on VPWR but 3.04% over every source, with B less B_N at 0.159 fF, so ned_pct takes the all-source figure.
   * - 45
     - drp_enc_1 input charge (plan row 17).
     - high
     - A single-rail pin's charge is counted at the driver only, and the dummy of Q is matched to the D charge of drp_enc_1.
     - A drp_enc_1 bench printing D charge per cycle.
     - Open, with drp_enc_1 (``open:drp_enc_1``).
   * - 46
     - CI budget on two cores (plan row 18).
     - medium
     - Model loading on its own budget line and CI timed on two cores at every landing that adds a cell or a balance row.
     - The two-core CI time in the closing note of each such landing.
     - Measured at this landing (closing note). ``open:balance_budget`` and ``open:characterisation_budget`` hold the misses.
   * - 47
     - DPDN variants without layout (plan row 19).
     - medium
     - Variants named in the topology file, each with its own pull-down section.
     - Every variant drawn and matched at the lowest and highest widths of its bounds.
     - Open, with the sizing loop.
   * - 48
     - The layout balance rules do not fit one row. With 0.42 um sense nfets the lowest sense track a gate contact reaches is at 0.85 um, the four shell tracks at the least met1 pitch then block the router rows from 0.51 to 1.53 um, and the pull-down network of sabl_and2_1 needs one net in met1 for which no track is left. No order of its seven devices in one row lets its li1 arcs nest.
     - high
     - The plan took the twisted sense pair, and the redraw puts N1 on the one met2 segment that the plan allows (changes to the plan, Floor plan of the redraw).
     - The order search (``python -m ondrip.layout.order``, tests/test_order.py), which finds no mirror-symmetric order in li1 and met1 alone out of 20520 and 32 with N1 on met2. The pin count, the pair rows and the extracted NED against the CDL.
     - Fixed by the redraw.

Review of the row budget
------------------------

The floor-plan study (changes to the plan, Layout rules against the row height) was given,
with the statement of work, the plan, the earlier review and the locked limits, to a reader
who had no part in it. The reader searched device orders, read coordinates from the kit's
cells, ran both kit decks on a drawn probe and ran a schematic ngspice probe of a SABL AND2 at
tt with 1 fF loads and 17 cycles (26.75 fJ mean, no diffusion areas). The router-row count,
the judgement of the ways out and the route-length figures were reasoned, not drawn.

.. list-table::
   :header-rows: 1
   :widths: 3 30 7 28 17 15

   * - \#
     - finding and failing case
     - severity
     - fix
     - covered by
     - status
   * - 49
     - The study placed the shell tracks at 0.28 um pitch, but met1 around an mcon landing is 0.23 um tall, so a landing on OUT_T at 0.85 um sat 0.095 um from CLK at 0.57 um. Both kit decks flag m1.2 there and pass it at 0.34 um. The kit's deck here also has no licon.14 (poly licon 0.19 um from diffusion): a probe at 0.095 um passed it.
     - medium
     - The tracks sit on the router rows at 0.34 um. licon.14 joins licon.15 in the project's own check of poly licons.
     - ``make polylicon`` with tests at 0.19 um (passes), 0.18 um (fails) and across a corner (0.183 um).
     - Fixed. The drawn tracks sit on the router rows, and the redrawn cell passes both rules (0 of 14 poly licons).
   * - 50
     - The claim that the pull-down network needs a net in met1 holds only for li1 on one side. With one net in li1 under the diffusion, 512 orders wire, and one such jumper was drawn clean in both decks.
     - high
     - The study now states the jumper, and what stops it: the foot's gate contact must reach the upper CLK track, and with that no order remains.
     - The order searches named in the study.
     - Fixed in the redraw. The bar over the diffusion above a short ground contact is this row's second li1 level, and the foot gates reach the CLK track through a poly bar, so no li1 arc has to pass a foot contact. The order search and its tests (tests/test_order.py) cover it.
   * - 51
     - NX and NY on the outer tracks over the network leave CLK no path across it, and NX and NY do not swing fully (1.08 V at the end of precharge in the probe).
     - high
     - Dropped.
     - LVS of the cell, where a missing CLK join fails.
     - Dropped.
   * - 52
     - Double-height cells break the template of the statement of work (2.72 um height).
     - high
     - Dropped, or raised with the client as a change to the requirements.
     - None.
     - Dropped.
   * - 53
     - A met2 segment inside the cell breaks no requirement, but its landings need met1 in columns without a pin, it blocks vertical met2 tracks, and the router may run met2 and met3 over an inner node that the cell's extraction does not see (reasoned).
     - medium
     - Kept as the remaining way out, but landings on the pin rows leave no device order, and landings near the diffusion put the crossing net (NY in all 96 orders found) beside OUT_T in place of CLK over the whole network (changes to the plan).
     - The routed block's pin access, and the block parasitics of the crossing net against the cell's extraction.
     - Taken for N1 (row 48). Its landings sit on grid columns between pin columns and the segment runs at the height of the CLK track, so every pin keeps two rows for a via (``make pins``). The block is routed, with every pin reached and no route violation left (``make block``). The comparison of N1's routed neighbours with the cell's extraction is not built.
   * - 54
     - The interim layout misses the binding NED row twice: its single CLK track read 8.60% at tt, and output pins at the cell ends sit about 4 um apart, so the routes of X and X_N to an input pair differ by about 3 um. In the probe 0.25 fF on X_N moved NED from 3.23% to 6.18%.
     - high
     - The miss stands in signoff/pending with its figure, and the first routed block waits for the redraw.
     - The block's routed rail-pair capacitance against 0.1 fF.
     - Partly fixed. The CLK imbalance is gone (row 39). The output pins still sit at the cell ends, as the plan allows in this release, and the routed rail pairs of the block differ by up to 3.393 fF (``open:routed_rail_pairs``).

Review of the twisted sense pair
--------------------------------

The proposed floor plan with a twisted sense pair (changes to the plan) was given, with the
statement of work, the plan, the earlier review and the study, to a second reader who had no
part in it. The reader ran a schematic ngspice bench of sabl_and2_1 at tt (1 fF loads, inputs
100 ps after each CLK edge, 16 measured cycles, 33.1 fJ and 2.82% NED as drawn) with
capacitors added for each case, extracted probe slices of the step with Magic and ran the kit's
deck on a probe. The riser counts, the contacted pitch at the step, the pin separation and the
area were reasoned, not drawn.

.. list-table::
   :header-rows: 1
   :widths: 3 30 7 28 17 15

   * - \#
     - finding and failing case
     - severity
     - fix
     - covered by
     - status
   * - 55
     - The step at the centre is not a mirror image. In an extracted 4 um slice OUT_F took about 0.11 fF more to ground and the li1 under-pass, and OUT_T 0.029 fF more to CLK and 0.025 fF more to NY. The totals differ by 0.06 fF and pass the pair rows, yet in the bench the step added 0.73% of spread, and 1.06% with B's gate under it.
     - high
     - OUT_T gets an li1 detour of the same shape beside the step, the line ends are trimmed to equal CLK and NY lengths, and no input poly runs under the step. The pair table gets a limit per kind of coupling (about 3.2 fJ per fF to ground, 5.5 to CLK and 2 to NY in that bench) in place of one limit on the totals.
     - Extraction of the drawn step alone and in the cell, with per-kind pair rows, and the extracted against schematic NED.
     - Fixed as drawn. OUT_T gets a copy of OUT_F's leg with an li1 detour, each sense row runs on to the jog's met1 spacing, and no input gate lies under the step. By kind OUT_F still takes 0.081 fF more to W and 0.030 fF more to CLK (pair table of the redrawn cell at tt), and the hand sidewall of OUT_F to W reads 85.9 aF against Magic's 112.2 aF. The extracted cell adds 0.05 points of NED at tt and takes 0.30 off at ss. The per-kind limit of the fix was not made a row, because NED is the binding figure.
   * - 56
     - Equal capacitance is not equal energy. 0.1 fF from OUT_T to NY added 0.20 fJ to X_N cycles and 0.1 fF from OUT_F to NY 0.17 fJ to X cycles, so an even split still left 0.10% of spread, 0.34% at the drawn lengths (about 0.2 fF each), and 0.5 fF of CLK on each side 0.59%. NY itself swings alike in every cycle (1.16 V to 0 V within 1 mV).
     - medium
     - The NY and CLK lengths of each side are set from the extracted balance bench, not from equal capacitance.
     - The extracted balance bench at tt and ss with the stretch timings, and a case with the NY piece moved 0.3 um to one side, which must move NED.
     - Open with the sizing loop, whose balance trims set the NY and CLK lengths from the extracted bench. The case with the NY piece moved 0.3 um is not built.
   * - 57
     - Risers and foot contacts are not balanced. An li1 riser to the midway arcs couples 0.016 fF to the lower sense row and 0.004 fF to the upper one, and the proposed order puts three risers under OUT_T and two under OUT_F. Each foot contact lies beside the upper row (0.0126 against 0.0037 fF). In the bench the foot contacts added 0.34% and the risers 0.18%.
     - medium
     - One foot finger on each side of the centre line, risers counted by row in the order search, and mirrored dummies where the counts differ.
     - A per-net pair table after extraction.
     - Fixed. One foot finger sits on each side of the centre contact, with one poly bar for both foot contacts. The risers under the lower sense row are three on each side at mirror positions, two of them mirrored NY stubs on the right.
   * - 58
     - The proposed order does not wire. The under-pass keeps li1 out to 0.695 um from the centre (clean at 0.695 um, li.3 at 0.690 um), while MB's contacts sit about 0.215 um from it. Landings on adjacent rows at the same x fail m1.2 and ct.2 unless staggered by 0.38 um, and NY's landing next to the VGND rail is clean only with the long enclosure along x.
     - medium
     - The network is centred on a contact whose li1 stays low (NY or VGND), risers keep 0.7 um from the centre, and the step and the stagger join the order search before the width is counted again.
     - The generator drawing the step at the lowest and highest widths through the kit's deck.
     - Fixed for the chosen widths. The order search keeps risers 0.785 um (0.7 um to the li1 edge) from the centre line and finds the leg's place. ``make bounds``, which ``make test`` runs, draws each pull-down variant at both ends of every width and trim of the bounds table, and 32 points inside them from a fixed seed, and passes them through signoff's drc and lvs. w_sap stops at 0.97 um for the cross-coupled gate contact (changes to the plan, Bounds, trims and variants).
   * - 59
     - The output pins stay at the cell ends, further apart than today, so rail routes cannot be mirror images and the single-separation pin rule is not met (row 54).
     - high
     - Show X and X_N at the library separation before the floor plan is taken, for example with the output inverters beside the centre line, or state that the pin rule is not met.
     - A template test of pin separation, and the routed block's rail pairs under 0.1 fF.
     - Open as the plan allows in this release (``open:routed_rail_pairs``, 3.393 fF in the routed block). The pins of each input pair are mirror images about the centre line.
   * - 60
     - Width. 23 sites is 28.8 um2, 4.6 times the kit's and2_1 and 28% above today, before the keep-out of row 58.
     - low
     - State the final width after rows 58 and 59.
     - The area comparison with sky130_fd_sc_hd.
     - Stated. The redrawn cell is 22 sites, 10.12 um by 2.72 um (27.53 um2), 4.4 times the kit's and2_1. The area comparison is pending (``open:area_comparison``).

Fourth round of the plan review
-------------------------------

The plan's fourth round (rows 20 to 23 of the plan's own review) came with the floor plan, the
clock arcs and the budget. The rows below carry them with the test or run of this library that
covers each, named as this step or a later one runs it.

.. list-table::
   :header-rows: 1
   :widths: 3 30 7 28 17 15

   * - \#
     - finding and failing case
     - severity
     - fix
     - covered by
     - status
   * - 61
     - Budget built on the wrong cost (plan row 20). signoff's header loads the models in about 0.5 s, while the project's ``.lib`` line takes 5.7 to 9.6 s, and the transients are the real cost: 228 cycles a polarity at 0.3 s a cycle put the library at 64 to 86 minutes on two cores.
     - high
     - A budget by simulated cycles with every bench listed, ``.include`` model loading in the project's own decks, a lower cost per cycle and per characterisation corner with no row, sample, polarity or corner dropped, and a committed projection kept in pending while it is over 60 minutes.
     - Two-core CI timing at every landing that adds a cell or a balance row, and the committed projection for the ten cells, which come with the central cells sabl_xor2_1 and sabl_ao21_1. tests/test_models.py runs a five-cycle balance transient of the extracted sabl_and2_1 with a ``.lib`` line and with the section's ``.include`` lines, at tt and at ss, and fails on any difference in the printed cycle energies.
     - Model loading fixed: the project's own decks name the corner's files by ``.include`` lines (ondrip.spice.header), and the test passes with the same energies to six digits both ways (2.3 s against 11.5 s at tt, 1.8 s against 12.6 s at ss, on a machine shared with other runs). The budget stays open (``open:balance_budget``, ``open:characterisation_budget``).
   * - 62
     - Constraint arcs by function pass leaking chains (plan row 21). At ss, inputs rising 1.4 to 1.0 ns before CLK fell moved the A=B=1 cycles by 0.10 to 0.22 fJ with a residual of 0.11%, and at 0.6 ns by about 0.8 fJ with a residual of 3.7%, which the 10% row passes.
     - high
     - Both constraint arcs set by energy, by a scan on a grid, with the residual as the function check and NED at both ends of the window reported.
     - The constraint characterisation with its second simulation at one point, a chain of two extracted cells just inside and just outside the window, which the first routed block brings.
     - Built, and blocked on a decision (row 69). The arcs are set by energy on a grid at tt and ss (the note on the constraint arcs of sabl_and2_1). The chain's rise just inside the window misses its goal at ss, pending as ``ondrip:goals:sabl_and2_1_rise_inside_fj``, and the scan's cost is pending under ``open:characterisation_budget``. At 2 ns phases one sabl_and2_1 fits the high phase at ss.
   * - 63
     - Sizing cost and plateau (plan row 22). A candidate needs four transients, and single 0.01 um steps of six widths moved the objective less than the 0.05-point tie band while B_N at 0.50 um took it from 3.19% to 1.55%.
     - medium
     - Each variable swept over its whole bound first, the tie band only at ranking, and at least 30 evaluations per variable.
     - The sizing loop's tests (tests/test_size.py: the order at each level in both orders, a tie inside the band that counts only at ranking, failed and garbage candidates, a budget stop by count, the records read back) and the run records of its Pareto tables in doc/pareto.
     - Built. The loop sweeps every variable over its whole bound with half the budget and then refines, with at least 30 evaluations a variable. Three runs came to 1.47%, 1.39% and 1.04% at tt, so ``spec:sabl_and2_1_ned`` stays pending, and the chosen point is not committed (``open:sizing_loop``). The runs drew with an earlier generator that set MBN to w_bn beside MAN at the gate pitch, which the current generator refuses, so the 1.04% point is no legal layout and the runs are to be made again.
   * - 64
     - Loop before the redraw moves the wrong way (plan row 23). On the first drawing, narrowing B_N from 0.65 to 0.50 um raised the extracted NED from 8.58% to 8.79% at tt while the CDL fell from 2.97% to 1.44%.
     - medium
     - The sizing loop lands after the redraw.
     - The order of work. This step lands the redraw, whose extracted NED lies within 0.05 points of its CDL at tt and 0.30 points under it at ss at equal widths.
     - Fixed by the order of work.

Review of the redraw
--------------------

The floor plan of the redraw (changes to the plan, Floor plan of the redraw) was given, with the
statement of work, the plan and the locked limits, to a reader who had no part in it and who did
not read the code. The reader extracted a slice of the cell around the step with Magic, ran the
kit's KLayout deck on six variants of it, and ran 15 schematic ngspice transients of a SABL AND2
at tt and ss with capacitors added for each case (16 measured cycles, 1.3 fF on each rail, 2.57%
NED at tt as drawn). The dummy's gate charge, the count of blocked met2 tracks and the site count
were reasoned. The redraw then took the fixes below.

.. list-table::
   :header-rows: 1
   :widths: 3 30 7 28 17 15

   * - \#
     - finding and failing case
     - severity
     - fix
     - covered by
     - status
   * - 65
     - The step leaves the sense nodes unequal by kind while the totals pass. In the slice OUT_F less OUT_T was -0.103 fF to NY, +0.084 fF to W, +0.052 fF to ground, +0.044 fF to N1 and +0.010 fF to CLK, a total of +0.086 fF, and in the bench these raised NED from 2.57% to 3.77% at tt. OUT_F lay 0.85 um less beside NY.
     - high
     - A copy of OUT_F's leg on OUT_T 0.92 um left of the centre, and equal lengths beside NY.
     - The pair table by kind of the extracted cell and the extracted NED against the CDL at tt and ss.
     - Fixed. Each sense row of OUT_F runs on to the jog's met1 spacing and OUT_T has the leg's copy with an li1 detour. By kind OUT_F less OUT_T is -0.075 fF to NX and NY, +0.081 fF to W and +0.030 fF to CLK, and the extracted NED lies within 0.05 points of the CDL at tt. The reader's unit case, a step table that passes the 0.1 fF total and must still be flagged by an energy check, is not built, since no such check exists and NED is the binding figure.
   * - 66
     - CLK at the column left of the centre has one usable pin row. With N1's met2 on the upper pin row, a via there lands in it, and a via on the lower row keeps only 0.11 um of met2 spacing.
     - medium
     - Move the CLK pin out of the met2 span, or state a one-row pin.
     - A pin count that asks for a via to met2 on each row, and the routed block.
     - Fixed otherwise. The met2 segment runs at the height of the CLK track with its landings on the lower pin row, so CLK keeps both rows. ``python -m ondrip.layout.pins`` now also asks that a via fit on each row, with tests at the met2 spacing and 5 nm inside it.
   * - 67
     - The mcon of the foot bar cannot sit under the CLK pin. At 0.23 um left of the centre its met1 is 0.11 um from OUT_F's landing on the upper sense row (m1.2, ct.2).
     - low
     - Put the mcon over the right foot.
     - DRC of the drawn cell.
     - Fixed. The mcon sits over the right foot, 0.46 um from the CLK pin column, and the drawn cell passes DRC.
   * - 68
     - The dummy facing MAON, with its gate on VPWR, puts about 0.8 fF of inverted channel on NY alone. In the bench it raised the cycle energy by 2.27 fJ at tt and 1.66 fJ at ss, and with the gate on VGND by 1.0 and 0.77 fJ.
     - low
     - Tie the dummy's gate to VGND.
     - LVS of the cell and the energy row.
     - Fixed otherwise. The dummy's gate, source and drain are all NY, so LVS drops it as shorted and its gate charge stays on NY. With its gate on VPWR LVS had counted it as an eleventh nfet.

The first routed block
----------------------

These findings came from the constraint scan, its phase study and the first routed block of 20
sabl_and2_1 cells, each named by the run that showed it.

.. list-table::
   :header-rows: 1
   :widths: 3 30 7 28 17 15

   * - \#
     - finding and failing case
     - severity
     - fix
     - covered by
     - status
   * - 69
     - The energy windows of the constraint arcs follow the edge that opens the phase. With 5 ns phases instead of the bench's 2 ns, 13 of the 16 values of one template point grew by exactly the 3 ns added, at tt and ss. The Liberty values hold only at 2 ns phases, and no chain of two cells stays inside the window at any high phase, so the block's 0.49 ns of setup slack at ss at 14 ns does not show that its cells keep their bench energy.
     - high
     - None yet. The plan's rule cannot be met as written, and the choices (arcs per clock waveform, a bound on arrival after the CLK rise in the block's timing, or a window judged by the spread across vectors) are in the changes to the plan.
     - The phase study, ``python -m ondrip.constraint CORNER --compare 0.01 0.01 --stretch 0 3``.
     - Open (``open:constraint_phases``), waiting for a decision.
   * - 70
     - Routed rail pairs differ. The largest difference of the 42 pairs is 3.393 fF (b1 less b1_n, input ports), and 2.225 fF among pairs that no port touches (s6). chain_0 drives 4.07 fF on X and 2.03 fF on X_N.
     - medium
     - Paired routing, a later step of the order of work.
     - ``python -m ondrip.railpairs`` in ``make block``, with its hand estimate of the longest rail.
     - Open (``open:routed_rail_pairs``).
   * - 71
     - OpenSTA 3.1.0 reads no required pulse width from the ``min_pulse_width`` groups of sabl_and2_1, nor from ``min_pulse_width_high`` and ``min_pulse_width_low``, and reports 0, while it reads the kit's dfxtp_1.
     - medium
     - The block's timing script interpolates our table at each CLK pin's slew and sets it with ``set_min_pulse_width``.
     - The block's timing summary, which states the required widths (0.719 ns low at tt, 1.178 ns at ss).
     - Worked round in our script. The cause in OpenSTA is not found.
   * - 72
     - The rail guards can be lost. Without DONT_BUFFER_PORTS and the dont_touch script the flow put a kit buffer on each of the 48 port rails from global placement on.
     - high
     - DONT_BUFFER_PORTS, dont_touch on every rail net before the floorplan, and the rail-net check after every stage.
     - The fault ``unguarded_rails``, which runs ``make block`` on a patched copy in signoff's faults check.
     - Fixed, and caught in CI.

Mismatch and waiting
--------------------

.. list-table::
   :header-rows: 1
   :widths: 3 30 7 28 17 15

   * - \#
     - finding and failing case
     - severity
     - fix
     - covered by
     - status
   * - 73
     - At 0.42 um the sense nfets' Vt sigma is 55 mV, and seed 22 raised X for A = 0, B = 1 at tt, as did seeds 7 and 22 at ss.
     - high
     - Sense nfets at 0.65 um (32 mV).
     - Row sabl_and2_1_wrong_cycles_mc.
     - Fixed.
   * - 74
     - The floating sense nodes drift while the cell waits, so B to X at ss spanned 275 to 332 ps over passable arrivals and histories, beyond one table value.
     - high
     - A keeper on each sense node, and tables over early and late histories.
     - Rows sabl_and2_1_a_x_early to b_x_late_slew, at tt and ss.
     - Fixed.

Review of the keepers
---------------------

A fresh reviewer read the statement of work, the plan and the changes to the plan, section Keepers on the sense nodes, and nothing else. The rows below are its findings, with the runs that measured them, apart from row 90, which came from the unit tests.

.. list-table::
   :header-rows: 1
   :widths: 3 30 7 28 17 15

   * - \#
     - finding and failing case
     - severity
     - fix
     - covered by
     - status
   * - 75
     - The losing node's keeper conducts while the sense pair resolves, so the cycle energy follows the resolution time. NED under mismatch at tt is 6.13% (mean plus three sigma), against 2.99% with the keepers held off on the same draws.
     - high
     - None yet. A weaker keeper alone does not help (6.40% with 4 um limiters). A keeper that is off while the pair resolves is still to be found.
     - Row sabl_and2_1_ned_mc.
     - Open.
   * - 76
     - The keeper's fight with the network depends on the path, the slew and the history, so it can move NED at nominal devices.
     - high
     - Three limiters keep the keeper current down. NED at tt stays 2.38% and falls to 1.94% at ss.
     - Rows sabl_and2_1_ned and ned_ss.
     - Measured, within the row's open limit.
   * - 77
     - The late runs lengthen characterisation, which CI must still end within 60 minutes on two cores.
     - high
     - None in the characteriser. CI is timed on two cores at the landing.
     - CI wall time in the closing note; row open:characterisation_budget.
     - Measured at the landing.
   * - 78
     - The keeper is ratioed against the weakest path, and tt and ss move both device types together, so neither shows the ratio at sf or fs, or the hold against leakage at ff.
     - medium
     - None yet. Only tt and ss are characterised in this release.
     - A ratio bench at sf, fs and ff with the release corners.
     - Open (open:release_mc_corners).
   * - 79
     - The keeper holds OUT_T and OUT_F only, so N1, NX and NY still carry the cycle before, and two histories may not bound the arcs.
     - medium
     - The bench rows run both arcs after a history the characteriser does not use, (0, 1) early, and after late setup falls. A sweep of every history is not built.
     - Rows sabl_and2_1_a_x_early to b_x_late.
     - Partly open.
   * - 80
     - A late arrival at 6.5 ns is not a settled state for a slow clock, whose high phase may be 100 ns.
     - medium
     - None needed at the block's 14 ns clock. With a 210 ns period, B to X at ss read 417.6 ps at 100 ns and 417.7 ps at 6.38 ns (study outside the benches).
     - The study named.
     - Open for clocks slower than 14 ns.
   * - 81
     - The early run uses a fall 0.5 ns after CLK, not the fastest legal one, and not every earlier vector.
     - medium
     - None yet.
     - A sweep of histories and early arrivals, not built.
     - Open.
   * - 82
     - One value within 5% of both runs uses the whole band, leaving no margin for a history that was not run.
     - medium
     - None. The rule is the statement of work's.
     - The bench rows, worst 2.76% (B to X early at ss).
     - Measured.
   * - 83
     - The bench's late times come from setup arcs that hold only at 2 ns phases.
     - medium
     - None in this change.
     - Row open:constraint_phases.
     - Open.
   * - 84
     - The keeper's fight delays the winning node, so the losing node and its rail may droop or glitch. Sample 1 raises X for X_N with 0.5 to 1.5 ns rails.
     - high
     - None yet; needs a routing decision (changes to the plan, Keepers against slow input rails).
     - Row wrong_cycles_slow_mc: 34 at tt, 12 at ss in sample 1.
     - Open.
   * - 85
     - A keeper gate on the other rail passes LVS and logic, and only raises the energy.
     - medium
     - None. No row limits the energy per cycle.
     - A fault patch with an energy limit, not built.
     - Open.
   * - 86
     - The CLK trims extended the sense row from its strap, where the keeper's drain route now runs.
     - medium
     - The trims start at the keeper's drain.
     - make bounds and tests/test_trims.py.
     - Fixed.
   * - 87
     - At 34 sites two cells do not fit between the flow's taps 28 um apart, so SABL rows fill to about 57%.
     - medium
     - None needed for the 19-cell block.
     - make block.
     - Measured, placement legal.
   * - 88
     - Other SABL cells and the first stage of drp_dff_1 need their own keeper ratio.
     - medium
     - Each comes with its cell.
     - The cells' own rows.
     - Open.
   * - 89
     - The keeper's gate loads the routed rail, and its fight lengthens with the load.
     - low
     - None needed, since the load is equal on both rails.
     - Rows sabl_and2_1_rail_pair and ned_heavy.
     - Measured.
   * - 90
     - The hand calculation of X models li1 and met1, and X now reaches the keeper's gate in poly.
     - low
     - None yet.
     - tests/test_extract.py, a listed miss.
     - Open.
   * - 91
     - The limiters' gates are tied straight to VGND.
     - low
     - None needed. MAON already ties its gate to VPWR, and the gate area is small.
     - signoff drc and lvs.
     - Accepted.
   * - 92
     - A slow CLK at a routed sink keeps the foot on while the precharge has started, and the losing keeper adds to that crowbar.
     - low
     - None needed at 53 ps.
     - The balance bench at the block's CLK slew, not run.
     - Open.
   * - 93
     - A falling neighbour in met2 may couple a held node down by 0.1 to 0.2 V.
     - low
     - None needed. The keeper restores a held node, which a floating one was not.
     - An aggressor bench, not built.
     - Open.
   * - 94
     - The Liberty has no leakage state with CLK high and every rail low, the state the keeper exists for.
     - low
     - None yet.
     - A leakage state in the characteriser, not built.
     - Open.
   * - 95
     - The keeper diffusion, the limiters' poly contact and its li1 drop are new shapes at the cell end, beside abutted cells.
     - low
     - None needed.
     - signoff drc and abutment, and make polylicon.
     - Covered.
