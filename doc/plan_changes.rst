Changes to the plan
===================

These changes to the ONDRIP plan (the architecture note) were made while the first cell
was drawn and after the second review of the plan. The plan holds wherever this note is
silent.

Layout of sabl_and2_1
---------------------

- The foot is drawn as two nfet fingers (MF1 and MF2) in parallel between W and VGND, each of
  width ``w_eval``.
- The first drawing was 18 sites wide, with one CLK track beside OUT_T, the pull-down network in
  one strip between the shell halves and the output pins at the cell ends. It read 8.60% NED at tt
  on the extracted netlist against 3.13% for its CDL. The redraw replaced it (section Floor plan
  of the redraw).

Balance figures
---------------

- Every balance figure is taken with 1.3 fF on each output rail (the grid point 0.00130547 pF
  of the Liberty tables), which is one sabl_and2_1 input pin of about 1.06 fF plus about
  3 um of wire. The highest-minus-lowest spread of the cycle energies hardly moves with the
  load, so NED grows as the load gets lighter, and the light load is the one that binds. The
  1% limit applies at that load, and 23 fF is reported separately. Timing figures keep
  3.4 fF, where a heavier load is the harder case.
- The balance bench also computes NED with VDD times the charge delivered by the CLK source
  and by each rising input source added to the cycle energy. The charge is integrated from
  the start of each rise to the start of the next fall. Both NED figures are held to 1%.
  The plan integrated the CLK source's power over the whole cycle instead, but an ideal
  source takes back at the falling edge most of what it stored at the rising one, so that
  figure misses what a clock buffer's supply pays. On the extracted sabl_and2_1 at tt, with
  3.4 fF on each rail and the first stimulus of the bench, it read 1.2 to 2.7 fJ a cycle,
  against 16.2 to 17.8 fJ for VDD times the charge.
- VPB is fed from the cell's own VPWR source, because the n-well is tied to VPWR in a row and
  the charge of the drain junctions to the well comes back through it.
- Each input rail of the balance bench has its own edges, read from the CLK arcs of
  sabl_and2_1 at the same load: in one run the true rails take the arcs of X and the false
  rails those of X_N, and in a second run the other way round, since a pair may be wired
  either way. Every limited figure is the worse of the two runs. With both rails on the later
  arc, the bench hid the skew of the upstream precharge (245 against 254 ps at tt in a
  schematic probe), which moved NED by 0.36 points. The input ramps are the transitions of
  those arcs, and CLK rises and falls with the 53 ps slew of the Liberty grid.
- The residual is read when CLK starts to fall, on the probes NX, NY, N1 and W.
- One more cycle after the sequence repeats the first measured pair, and the two must agree
  within 0.05%. That test shares its history and time steps with the pair it repeats, so it
  cannot show an inaccurate transient. A second bench therefore runs the direct stimulus again
  with a 1 ps step and reltol 1e-5 in the same session, and every measured cycle must agree
  with it within 0.05%. With the plan's reltol 1e-4 the extracted sabl_and2_1 missed that by
  reading up to 0.063% off at tt, so the transients use reltol 3e-5 and a 5 ps step, which
  reads 0.025% at tt and 0.033% at ss and costs about 1 s more per transient.
- The stated load of the single-rail Q of drp_dff_1 is one drp_enc_1 D pin plus a stated
  wire length.

Sequential cells and the block
------------------------------

- The first stage of drp_dff_1 is set by D or D_N while CLK is high and holds while both
  rails are low, and the register transfers it on its own falling edge. A late falling
  edge at the register therefore cannot erase the captured value. The stage is cleared once
  in every cycle, inside the cell, after the second stage holds the value, so that it draws
  the same energy whatever the data.
- The routed block fails on negative hold slack with propagated clocks.

Open layout rules
-----------------

These rules came from the review of the changes above. The next section shows that they do not
fit one row, and the twisted sense pair of the plan replaced them.

- CLK takes both outer met1 tracks inside a cell, OUT_T and OUT_F run between them and NY
  in the centre, and both sense nfets have a diffusion break beside them, so the sense
  nodes see the same neighbours.
- The pins of every rail pair sit symmetric about the centre line, at one separation shared
  by all cells.

Layout rules against the row height
-----------------------------------

A floor plan of sabl_and2_1 under the layout balance budget of the plan was worked out
before the generator rebuild, and it does not close. The figures come from the kit's rules
and from searches over the orders of the pull-down devices, run outside the repository.
Nothing below was drawn or extracted, apart from the reviewer's probe of a jumper.

- A sense-node track needs an mcon landing, and met1 around an mcon is 0.23 um tall, so the
  shell's four tracks sit on the router rows at 0.34 um pitch: CLK at 0.51, OUT_T at 0.85,
  OUT_F at 1.19 and CLK at 1.53 um. They block the rows from 0.51 to 1.53 um and leave 1.87
  and 2.21 um to the pins. No fifth track fits between the VGND rail and the pin rows.
- With li1 on one side of the diffusion only, the pull-down network of sabl_and2_1 cannot be
  wired. NX meets the true sense nfet at the left, NY the false one at the right, and MAON joins
  the two, so the arcs of NX, NY and N1 always cross. None of the 2520 orders of the seven
  devices (128 orientations each) lets the li1 arcs nest.
- A second li1 level under the diffusion removes that crossing. The reviewer found 512 orders
  that wire this way and drew one jumper clean in both kit decks. The diffusion of the devices
  over the jumper then ends 0.885 um up, with its licons above the jumper.
- The foot still needs CLK. Its gate contact sits above the diffusion and must reach the upper
  CLK track, so no li1 arc above the diffusion may pass over a foot finger, and the jumper may
  not pass over the VGND contact between the fingers. With that added, no order of the seven
  devices remains, whether the fingers sit together or apart. With the feet under the
  precharge pfets, W must run from one half to the other and no order remains either.
- The output rails start at the inverters at the cell ends. Centring X and X_N needs one more
  horizontal path per rail across the pull-down network.

Three ways out were proposed and given to a reviewer with the statement of work and the plan
(design review, rows 49 to 54). NX and NY on the outer tracks over the pull-down network
leaves CLK without a path across it. Double-height cells break the template of the
statement of work. One met2 segment inside the cell for the crossing net breaks no
requirement but changes the plan's template (met2 left to the router), and puts an inner node
under the router's met2. Its landings are the hard part. A landing on the pin rows needs an
li1 stub from the diffusion up through every li1 arc above it, and with that no order of the
seven devices remains, with or without the foot rule. A landing near the diffusion works
(96 orders and orientations keep the foot rule, with the crossing net on met1 at 0.525 um),
but it sits on the row of the lower CLK track. In every one of the 96 the crossing net is NY
and runs across the whole pull-down network, so over the network OUT_T would lie beside NY
instead of CLK, while OUT_F keeps CLK. The plan then took the twisted sense pair, and the
redraw (section Floor plan of the redraw) puts N1 rather than NY on the met2 segment.

Proposed floor plan with a twisted sense pair
---------------------------------------------

This floor plan keeps every rule of the statement of work and changes one rule of the plan's
layout balance budget. It is worked out on paper and by the order searches above, and it is
not drawn.

- The router rows from 0.51 to 1.53 um carry, from the bottom, a lower track, the two sense
  rows and CLK. The pins keep the rows at 1.87 and 2.21 um.
- The sense nodes swap rows at the centre line. OUT_T runs on the row at 0.85 um over the
  true half and on the row at 1.19 um over the false half, and OUT_F the other way round. OUT_T
  steps up in met1 and OUT_F passes under it in li1. The two shell halves are then exact
  mirror images, mcons included.
- Over the shell halves the lower track is CLK. Over the pull-down network it is NY, which has
  to cross there and can land on its diffusion from that row. The NY piece is extended with
  met1 of its own so that it is symmetric about the centre line. Each sense node then lies
  beside CLK and beside NY for equal lengths, whatever the network.
- The upper track is CLK over the whole cell and joins the lower CLK pieces beyond the output
  inverters, so CLK needs no mcon on the lower row.
- The pull-down arcs of NX, N1 and W run in li1 midway between the two sense rows, so they
  couple to both alike, and none may pass the centre line, where OUT_F passes under OUT_T.
  For sabl_and2_1 the order NY MAON NX MA N1 MAN NY, then N1 MB W MF1 VGND MF2 W MBN NY keeps
  the three arcs apart, with the step at MB. It needs about 23 sites against 18 today.
- The rule that changes: CLK is the neighbour of each sense node over only part of its length,
  and NY over the rest, equal on both sides.

A second review (design review, rows 55 to 60) found that the twist balances CLK and NY in
capacitance but not yet in energy, that the step itself adds about 0.7 points of NED, that the
order above does not wire around the step, and that the output pins still sit at the cell
ends. The floor plan is therefore not taken as it stands, and the fixes of those rows go into
the next attempt.

Floor plan of the redraw
------------------------

sabl_and2_1 is drawn on the twisted sense pair of the plan (Layout balance), with the fixes of
the design review rows 55 to 58, and with the pins of every input pair as mirror images about the
centre line. The device order comes from ``python -m ondrip.layout.order``, which tries every
mirror-symmetric order of the pull-down network: each input pair and the two foot fingers at
mirror positions, the sense nfets outermost, a device without a partner (MAON) facing a shorted
dummy, every orientation, and a shared, wide or broken region between neighbours.

- Without met2 no order wires (20520 orders tried). A mirror-symmetric network of a fully
  connected AND needs three nets across the centre line: W, because the feet straddle it, N1,
  because MA and MAN sit on opposite sides, and NY or NX for MAON. The lower track takes NY.
  The middle of the row holds the under-pass of the step, the contacts of the foot gates hold the
  level under the upper CLK track, and li1 can carry only one more net across, as a bar over the
  diffusion above a ground contact.
- With the one met2 segment of the plan's fallback, 32 orders wire. The narrowest is drawn, and it
  puts N1 on met2.

The order, left to right, in three strips:

``OUT_T MSNT NX MAON NY`` / ``NX MA N1 MB W MF1 VGND MF2 W MBN NY MAN N1`` / ``NY DUMMY NY MSNF OUT_F``

.. list-table::
   :header-rows: 1

   * - net
     - wire
   * - VGND
     - contact at the centre line, li1 down to the rail only
   * - W
     - li1 bar over the diffusion (0.615 to 0.785 um), joining the contacts 0.46 um either side of
       the centre line above the short ground contact, with no riser
   * - NY
     - mcon on the lower met1 track at every NY contact, the track symmetric about the centre
   * - NX
     - li1 arc from the contact beside MSNT to the one beside MA, directly under the lower sense
       row, with a mirrored NY arc on the right
   * - N1
     - li1 risers beside MB and beyond MAN, li1 under the upper CLK track to the grid columns
       0.69 um either side of the centre, landings on the lower pin row, and a met2 segment
       between them at the height of the upper CLK track

The step sits at the centre line. OUT_T climbs from the lower sense row to the upper one in met1.
OUT_F leaves the upper row 0.40 um left of the centre and runs in li1 above the W bar to the free
half of the wide W region 0.92 um right of the centre, where it drops to the lower row. The W
region on each side is two pitches wide for that reason, so no input gate lies under the step, and
the nearest li1 riser (N1 beside MB) is 1.38 um from the centre line. Each sense row of OUT_F runs
on to the met1 spacing of the jog, so both nodes lie beside the lower track and the upper CLK track
for the same length. OUT_T gets a copy of the leg 0.92 um left of the centre, on its own mcon, with
an li1 detour toward the under-pass.

Every gate of the network sits on the routing grid at 0.46 um pitch, so each input pin stands over
its own gate: B and B_N at 1.15 um and A and A_N at 1.61 um either side of the centre. Poly contacts
of neighbouring input gates are staggered in height to keep poly spacing at that pitch. The foot
gates are joined by one poly bar under the upper CLK track, which has its mcon over the right foot,
and CLK has its pin over the left foot. Every pin has both pin rows free for the router's met1 and
for a via to met2, which ``python -m ondrip.layout.pins`` checks. The cell is 22 sites wide
(10.12 um by 2.72 um, 27.53 um2), against 18 sites before.

These rules of the plan's Layout balance section are changed:

- One met2 segment is used, for N1 and not for the crossing net of the lower track, because the
  mirrored input pins make N1 cross the centre. It runs at the height of the upper CLK track, so
  that a via on either pin row of CLK, which lies between its landings, keeps met2 spacing.
- W crosses the centre in li1 over the diffusion, not midway between the sense rows, since the
  under-pass takes that level there.
- The NX arc runs under the lower sense row, not midway, because its riser beside MSNT would
  meet the gate contact of the sense pair on the upper sense row. The twist puts OUT_T over it on
  the left and OUT_F over the mirrored NY arc on the right.
- MAON faces a dummy nfet whose gate, source and drain are all NY, so the diffusion and the poly
  of the two halves are mirror images, LVS drops the dummy as shorted, and its gate charge costs
  nothing.
- Risers are counted by row, and mirrored NY stubs even the counts under the lower sense row.
- The line-end trims of the plan are not drawn yet. The sizing loop sets them.

Bounds, trims and variants
--------------------------

These changes were made when the bounds table, the balance trims and the pull-down variants were
added for the sizing loop. The bound candidates of ``make bounds`` passed signoff's drc and lvs,
our poly licon check and the pin check in the run on the commit that added them.

- The B_N device MBN has its own width variable, w_bn, so sabl_and2_1 has seven width
  variables where the plan's Topology file section asks for four to six. In the network as
  drawn, MBN shares its NY region with MAN at the 0.46 um gate pitch, and diffusions of two widths
  need 0.475 um there (the wider one runs 0.25 um past its gate, and the narrower gate's poly
  keeps 0.075 um from it, poly.4). The committed variant b_direct therefore keeps MBN on w_eval,
  and the variant b_apart draws the same network with that region two pitches wide, 24 sites
  against 22, where MBN takes w_bn. The stage refuses neighbours of two widths closer than
  0.475 um, so a width point that does not fit a section fails at the drawing.
- Every nfet variable of sabl_and2_1 also allows 0.36 and 0.39 um, written as
  special_nfet_01v8. The bounds table lists them in a column of their own, so the step of a row
  no longer reaches widths that have no model (w_aon ran from 0.36 um at a 0.01 um step before).
- Above w_pre 0.63 um the precharge gate contact under the upper CLK track no longer keeps the
  0.235 um of a poly contact beside p diffusion, nor beside a sense pfet over 0.635 um that is
  wider than the precharge pfet, whose diffusion runs 0.25 um toward the contact. The stage then
  puts the contact on the lower CLK track, with its mcon over the licon, where its npc keeps the
  npc spacing from the inverter's gate contact. The committed cell (0.42 um pfets) is drawn as
  before. The move changes the CLK wiring of both halves alike, so the loop sees a step in the
  CLK coupling where it happens.
- w_sap stops at 0.97 um in place of 1.00 um. The cross-coupled gate contact sits on the upper
  sense row beside the sense pfet's VPWR end, and it must keep 0.235 um from that p diffusion,
  which a 0.98 um pfet leaves 0.23 um (signoff's drc failed at 0.98 um and passed at 0.97 um).
  Lowering the contact by the 0.03 um that 1.00 um needs brings its li1 within 0.14 um of the NX
  contact below it, and moving the NX arc would change the network's wiring, so we kept the
  floor plan and lowered the bound.
- The balance trims of the plan are drawn as six layout variables: clk_t and clk_f run each
  sense node's lower row on past its strap beside the lower CLK track (0 to 1.00 um, the
  greatest length that keeps met1 spacing from the CLK riser at the cell end), ny_t and ny_f move
  the split between the NY and CLK pieces of the lower track (0 to 0.50 um), and nx_diff and
  ny_diff hang a diffusion tab under a strip end of NX or NY (0 to 0.10 um deep). A tab reaches at
  most 0.135 um from the cell's lower edge, half the diffusion spacing to the flipped row below,
  so it adds about 0.02 um2 of junction at most. The n diffusion cannot grow upward, because the
  template's nsdm band ends 0.13 um above the diffusion of a 0.65 um nfet, and nsdm must enclose
  diffusion by 0.125 um.
- No trim of the input pins is drawn yet. Beside an input pin there is 0.29 um of li1 room to the
  next pin and no ground shape, and a poly stub over field beside the B gates would pass under the
  li1 of a sense node.
- sabl_and2_1 has a second network, a_direct, in which the A pair sits at the bottom and A_N
  joins NY to W, and its apart form a_apart. ``python -m ondrip.layout.order sabl_and2_1 --variant
  a_direct --met2`` finds the same 32 orders as for b_direct with the two pairs exchanged, and its
  section is the narrowest. The apart sections are the narrowest orders that ``--apart MBN``
  keeps, those in which MBN shares no region at the gate pitch. A wide region can now be named
  as DEVICE:NET, the region of NET beyond DEVICE and its mirror image, because NY also lies
  between the dummy and MSNF, where it stays one pitch wide. The dummy gate on B_N that the
  sizing issue names is not a variant yet, because the order search expects each input rail to
  drive one device.
- The ends of the bounds alone missed two faults that points between them showed in signoff's
  drc: the precharge gate contact beside a wide sense pfet (a probe at w_pre 0.63 um with w_sap
  0.97 um), and MBN beside MAN at two widths (35 of 48 points of a sweep from a fixed seed, all
  with w_bn unlike w_eval). Both are fixed above, and ``make bounds`` draws two crossed cases and
  32 points from a fixed seed besides the ends.

Liberty of the SABL cells
-------------------------

These changes were made while sabl_and2_1 was characterised. They replace the parts of the
plan's Characterisation and Block sections that they name.

- The arcs from CLK to each output rail are edge arcs. A ``rising_edge`` arc carries the
  evaluation (``cell_rise`` and ``rise_transition``) and a ``falling_edge`` arc carries the
  precharge (``cell_fall`` and ``fall_transition``). The plan kept combinational arcs
  because an earlier probe of signoff simulated no delay for edge arcs. signoff 1.6c
  re-simulates both edge arcs and finds no arc missing (the arcs check passed 44 of 44 items
  at tt and ss in the first CI run of this Liberty).
- With edge arcs OpenSTA lists every CLK pin as a register clock pin and no output rail
  carries the clock. It also times the evaluation wave itself, from CLK rising through X of
  the first cell and the input arcs of the next ones to a capture on the falling edge. In a
  two-cell chain at tt it reported 0.192 ns to X of the first cell and 0.375 ns to X of the
  second. The block SDC therefore disables no CLK arc of a SABL cell. A
  ``set_disable_timing -from CLK`` would also remove the ``falling_edge`` arcs, which are
  the only source of a falling rail, and with them the hold check at drp_dff_1. The
  rail-net check stays. The flow's platform times at tt alone, so the block keeps its own
  timing run at ss and tt with propagated clocks.
- Each input arc is a combinational, positive-unate arc with rise tables only, because an
  input only rises while CLK is high. An arc exists wherever that rail, arriving last, lets
  the pull-down network reach ground. Every table point takes the slowest side state, for
  the CLK arcs as well.
- The output functions follow the pull-down network, so X_N of sabl_and2_1 reads
  ``CLK&((A_N&B)|B_N)``. This equals ``CLK&(A_N|B_N)`` for every legal vector, but it also
  gives the timer the arc from a late B to X_N while A_N is already high, and the Verilog
  model keeps X_N low while the B pair is still at its spacer.
- Pin capacitance is the charge over swing with CLK low, as the kit states it. A rail that
  rises during evaluation draws more, 1.39 to 1.42 fF for the inputs of sabl_and2_1 at tt
  against 0.91 to 1.06 fF with CLK low, because the inner nodes discharge behind it. That
  figure is kept in the characterisation output and is not in the Liberty.
- Leakage is given for every legal vector with CLK low and high. An evaluated sense
  amplifier has two DC solutions, because the always-on nfet gives both sides a path to W,
  and an operating point at ss found the metastable one (11 uW). Each state is therefore
  reached by a transient at a gmin of 1e-15 and read 200 ns after the edge, and the
  reading must agree within 5% with the one at 100 ns.
- The least CLK high and low pulses are found by trials of shrinking widths at three slews
  (the kit's constraint template), and the Liberty gives the narrowest width above which
  every trial worked. signoff does not simulate pulse widths, so the second-opinion bench
  does that at one point.
- The least pulses are taken at 3.4 fF on each rail, the grid point just above the stated
  load. A heavier load needs a wider pulse than the Liberty states.
- The Verilog specify delays are the tt table values at 53 ps slew and 3.4 fF load.
- Output energy sits in the CLK groups of each rail only, rise power for evaluation and
  fall power for precharge. In the OpenSTA probe of the review of this change, energy in
  CLK groups alone and one transition per cycle on every rail gave exactly the energy per
  cycle times the clock frequency, so the block's power run sets that activity.

Constraint arcs against the clock phases
----------------------------------------

The plan's Characterisation section sets both constraint arcs by energy, at the balance bench's
timing, and says that the ``setup_falling`` arcs hold every chain to the falling edge of its last
cell, so that the block can state the chain depth that fits the high phase at ss. That rule
cannot be met as written. The scan ran with the bench's 2 ns phases, and a study of one template
point with 5 ns phases (the note on the constraint arcs, section Clock phases) moved 11 of the 16
values by exactly the 3 ns added. The energy windows end a fixed time after the edge that opens
the phase, not a fixed time before the edge that closes it.

- The Liberty values hold only at 2 ns phases. At a longer phase the timer passes arrivals that
  move a cycle by more than 0.1 fJ.
- The rise windows are 40 to 640 ps past the bench's time, apart from A_N, and one input arc takes
  0.30 to 0.38 ns at ss. A second cell in a chain is outside its window at any high phase, so the
  chain depth under the plan's criterion is 1.
- The block is routed at 14 ns, where its 13-cell chain passes the timer with 0.74 ns of setup
  slack at ss (make block on the tree of 4ddc4ef). That slack does not show that the chain's
  cells keep their bench energy.

A decision is needed before the arcs can do what the plan asks. The choices we see are these.

- Keep the per-vector 0.1 fJ criterion, and state the arcs at the block's own clock waveform,
  with one Liberty for each high and low phase.
- Keep the criterion and check each SABL input against the opening edge in the block's own
  timing (a bound on arrival after the CLK rise), outside the Liberty.
- Judge the window by the spread of the energies across vectors (NED at the arrival against NED
  at the bench's time) instead of the shift of each vector, so that a common shift along a chain
  is allowed.

Keepers on the sense nodes
--------------------------

While CLK is high and the cell waits for its last rail, the sense nodes float. The off devices of
the network leak through the sense nfets, the sense pair amplifies any difference between the
two sides, and the inner nodes of the network charge from the sense nodes. An input arc therefore
depended on when its rail arrived in the high phase and on when the rails of the cycle before
fell, by more than one table value covers (the statement of work holds every arc within 5% or
2 ps). A bound on the arrival outside the Liberty was not taken, because a timer reads the
Liberty and not the block's own constraints. These changes to the plan's SABL stage and
Characterisation sections hold the nodes instead.

- Each sense node has a keeper: a pfet whose gate is the node's own output rail (MKT on OUT_T
  with its gate on X, MKF on OUT_F with its gate on X_N), in series with three pfets whose gates
  are on VGND (MLT1 to MLT3, MLF1 to MLF3). All eight are 0.42 um wide with the least length.
  The keeper holds the node at VDD while its rail is low and turns off when the rail rises. The
  three limiters keep its current down, and their gates load no rail. Each half has the same
  keeper.
- The output pfets are 2.0 um wide, drawn as two 1.0 um fingers that share the output contact,
  and the precharge pfets 0.60 um, to win back part of the delay that the keeper adds and to let
  the output fall in time at the largest load of the tables at ss.
- The keeper and its limiters stand on a diffusion of their own beyond the output contact of
  each shell half, drain innermost. Its drain reaches the sense strap in met1 on the lower
  sense row, its gate reaches the output contact in met1 on the upper sense row, and the
  limiters share one poly bar whose contact drops to VGND in li1 where the n row is empty. The
  output pins keep their place and their two free rows. sabl_and2_1 is 34 sites wide.
- The characteriser runs each input arc twice, early (the rail 0.3 ns after CLK) after a cycle
  of the arc's own vector whose rails fell 0.5 ns after the CLK fall, and late (6.5 ns after
  CLK) after a cycle with every false rail high whose rails fell 6.5 ns after the CLK fall, and
  the table holds one value within 5% or 2 ps of both runs. The second-opinion bench runs A to X
  and B to X at the ends that a timer passes, with the late times read from the setup tables of
  the Liberty.
- The block's chain is 12 cells, the depth that fits the 7 ns high phase at ss.

The always-on evaluation transistor, the fully connected pull-down network and the mirrored
routes are unchanged.

The keepers cost area (34 sites), energy, delay at every arc and balance under mismatch. While the
sense pair resolves, the keeper of the losing node still conducts, and the charge it gives flows
through the losing sense nfet and the always-on nfet into the network until the winning node has
fallen, so it follows the resolution time, which mismatch moves. NED under mismatch at tt reads
6.13% (mean plus three sigma of 20 samples), against 2.99% on the same mismatch draws with the
keepers' gates held off, and a weaker keeper does not help by itself: limiters of 4 um length,
whose channels hold charge behind the keeper, read 6.40% (studies outside the project's benches on
the extracted netlist of commit 1c4e584). This is open (design review, row 75).

Keepers against slow input rails
--------------------------------

With input rails of 0.5 to 1.5 ns, sabl_and2_1 evaluates the wrong rail in mismatch sample 1 at
tt and at ss (row sabl_and2_1_wrong_cycles_slow_mc). The keepers cause it, since the same draw
with their gates on VPWR evaluates every cycle right. The CLK edge lifts both sense nodes about
0.2 V over VPWR. The keepers pull them back and keep feeding them while a slow rail turns the
network on, so at the rail's 50% point in a (0, 0) cycle at tt the nodes differ by 17.6 mV,
against 113 mV with the keepers' gates on VPWR. The sense nfets of sample 1 differ by 165 mV of
threshold, MSNF being the high one.

We measured keeper variants as edits of the extracted netlist of commit 8c910d1. Each edit keeps
every device in its place, so each keeps its mismatch draw. The wrong cycles are those of the
slow-rail bench in sample 1. The spread is the widest difference between the characteriser's
early and late runs of an input arc; one table value covers both runs only while it stays under
10.5%. NED is the balance bench's, nominal at tt and ss and over 20 samples at tt.

.. list-table::
   :header-rows: 1

   * - keeper
     - wrong cycles, tt / ss
     - spread, tt / ss
     - NED, tt / ss / mismatch
   * - as built: gate on X, three limiters on VGND
     - 34 / 12
     - 4.2% / 6.5%
     - 2.38% / 1.94% / 6.13%
   * - gates on VPWR, so no keeper
     - 0 / 0
     - 11.1% / 17.5%
     -
   * - limiters 0.25 um long
     - 34 / 12
     -
     -
   * - limiters 2 um long (1.5 ns rails only)
     - 8 / not run
     -
     -
   * - first limiter on the other side's network node (NY for OUT_T, NX for OUT_F)
     - 0 / 0
     - 6.1% / 9.1%
     - 2.43% / 2.46% / 5.53%
   * - the same at 0.84 um
     - 4 / 11
     -
     -
   * - all three limiters on the other side's node
     - 0 / 0
     - 9.0% / 13.1%
     -
   * - first limiter on the own side's node (NX for OUT_T)
     - 0 / 0
     - 10.3% / 15.8%
     -
   * - both first limiters on NY
     - 0 / 0
     - 8.0% / 12.7%
     - 2.57% / 2.52% /

Only the first limiter on the other side's network node passes both, and it also evaluated right
in all 25 samples at each corner. With Liberty files written from its own tables, the eight
second-opinion rows of A to X and B to X after the wait read at most 4.76% (B to X early at ss)
against 5%. While the cell waits, that gate sits about one nfet threshold
under the sense node, so the keeper holds the node against leakage but no longer pulls it down
from the CLK edge. Once one side's network conducts, the keeper of the other node gets stronger.
The figures leave out the wiring that the new gates would add.

Its routes do not fit the floor plan. NY could reach the true keeper on the lower met1 track,
which would carry NY instead of CLK over the true half. NX has no region on the false side of the
network, since it stands only between MSNT and MA. Across the network the li1 levels and the met1
rows are taken, the one met2 segment that the plan allows carries N1, and the pin rows must stay
free.

A decision is needed before the keepers can be mended. The choices we see are these.

- A second met2 segment in the cell, which carries NX to the false keeper.
- A network order with an NX region on the false side, for instance a second always-on nfet in
  place of MAON_DUMMY, which changes the circuit.
- Keepers beside the network, which brings X and X_N across the shell halves.

Until then the keepers stay as built, and the row stays open.
