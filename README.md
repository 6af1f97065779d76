# ONDRIP

ONDRIP is a library of sense-amplifier based logic (SABL) cells for SKY130 that sit in
sky130_fd_sc_hd rows and are meant to draw the same supply energy in every clock cycle,
whatever the data. The first cell is sabl_and2_1.

## Design

Every combinational cell is one SABL stage. While CLK is low, two precharge pfets pull the
sense nodes OUT_T and OUT_F high and both output rails X and X_N are low. While CLK is high,
a clocked foot lets a differential pull-down network discharge one side of a cross-coupled
sense amplifier, and exactly one output rail rises. An always-on nfet with its gate on VPWR
joins the two sense-amplifier sources NX and NY, so every inner node of the fully connected
pull-down network is discharged in every evaluation. Inputs are the rails of earlier cells,
so they are low during precharge and rise at most once during evaluation.

While the cell waits for its last rail, each sense node is held at VPWR by a keeper: a pfet whose
gate is the node's own output rail, in series with three pfets whose gates are on VGND and which
only limit its current. The keeper turns off when its rail rises. Without it the floating nodes
drift with the leakage of the network, and an input arc moves with the arrival of its rail and
with the cycle before by more than one Liberty value covers.

A cell is described once, in a topology file (topology/CELL.yaml): devices, nets, the true
and false rails, single-rail ports, the precharge clock, the named width variables and the
pairs whose capacitance must match (mirror, and sense_sources for NX and NY). The
chosen widths, layout trims and pull-down variant are in sizing/CELL.yaml and the search bounds
in sizing/bounds.csv (section Sizing variables). From these
the build writes the CDL schematic, and the layout package (ondrip/layout) draws the cell from
its own laygo2 primitives on the template grid. The LEF abstract is read back from the drawn GDS, and its signal pins carry
the areas that a router's antenna check reads, in um2 as in the kit's hd LEF. An input gets
ANTENNAGATEAREA, the gates whose poly its li1 contacts, and an output gets ANTENNADIFFAREA, the
source and drain regions that its li1 contacts through licon. `signoff extract` then
writes the netlist with parasitics, which every simulation of the project uses, and our own
ngspice runs on it give the Liberty of each corner. The Verilog model is written from the
topology with its specify delays read from the tt Liberty.

| template item | value |
|---|---|
| cell height | 2.72 um |
| site | unithd, 0.46 um |
| power rails | met1, 0.48 um wide, VGND at y = 0 and VPWR at y = 2.72 um |
| pins | li1, on the routing grid (x = 0.23 + 0.46k um), each with two free met1 rows |
| routing inside a cell | li1 and met1, and one met2 segment in sabl_and2_1 |
| devices | sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8_hvt, L = 0.15 um; pfets over 1.0 um in fingers |
| narrow nfets | 0.36 and 0.39 um, written as sky130_fd_pr__special_nfet_01v8 |
| wells, implants, marker | edges read from the kit's LEF and GDS by `python -m ondrip.layout.kitedges` |
| taps | none inside a cell; the kit's tapvpwrvgnd_1 goes between cells |

## Layout

The true and false halves of a SABL cell (output inverters, precharge pfets, sense amplifier
and keepers) form a shell that is drawn by code from the topology's mirror pairs, as exact mirror
images about the vertical centre line. `python -m ondrip.layout.mirror` compares the X and X_N
shapes after reflection and reports the difference, layer by layer.

An output pfet wider than 1.0 um is drawn as fingers outward of the output contact, which the two
innermost fingers share, and the outer fingers take their gate from a poly bar between the rows.
Beyond the output inverter each half has the keeper and its three limiters on a diffusion of their
own, with the keeper's drain innermost. The drain reaches the sense strap in met1 on the lower sense
row, and the keeper's gate contact reaches the output contact in met1 on the upper sense row. The
limiters share one poly bar, whose contact drops to VGND in li1, since the n row is empty there.

Between the rails, the router rows from 0.51 to 1.53 um carry a lower track, the two sense
rows and the CLK track, and the rows at 1.87 and 2.21 um are left to the pins. The sense nodes
swap rows at the centre line: OUT_T climbs in met1 and OUT_F passes under it in li1. Each node
therefore lies beside CLK and beside the lower track for the same length. The lower track is CLK
over the shell halves and NY over the pull-down network.

The pull-down section of a cell is read from layout/CELL.yaml: its diffusion strips in order,
left to right, and the track of each net that needs one (0 for an li1 bar over the diffusion,
1 for an li1 arc under the lower sense row, 2 for the met2 segment). Every input pair and the
two foot fingers sit at mirror positions, and a device without a partner faces a shorted dummy.
`python -m ondrip.layout.order CELL` tries every such order and prints those that wire, best
first, and the build refuses a layout/CELL.yaml whose order or tracks do not wire. No order of
sabl_and2_1 wires in li1 and met1 alone, so its N1 crosses the centre on the one met2 segment
that the plan allows (changes to the plan, Floor plan of the redraw). The precharge gate contact
sits under the upper CLK track up to w_pre 0.63 um, and for a wider pfet it sits on the lower CLK
track with its mcon over the licon (changes to the plan, Bounds, trims and variants).

`python -m ondrip.layout.pins GDS` counts, for every labelled li1 pin, the free met1 rows of the
router (y = 0.51 to 2.21 um at a 0.34 um pitch) at the routing-grid column that the pin covers. A
row is free where an mcon fits inside the pin, the router's met1 around it keeps 0.14 um from
every met1 shape of the cell, the pin's own net included, and a via to met2 in one of its two
orientations keeps 0.14 um from every met2 shape. A pin needs two free rows, and `make test`
runs the count on every cell.

laygo2 0.6.9 holds the grids, the primitive templates and the placed objects. Its own GDS
export needs gdspy and drops texts and instance transforms, so the project writes the GDS
from the laygo2 database with gdstk. laygo2 imports matplotlib, which is pinned for that
reason.

## Sizing variables

The sizing loop moves the width variables of the topology file, the balance trims of the layout
and the pull-down variant. sizing/bounds.csv gives each width and trim a row with its least and
greatest value and its step, in um. The column narrow lists the widths under the least value that
the row also allows, which are 0.36 and 0.39 um on a variable that only nfets use. The netlister
writes such a device as sky130_fd_pr__special_nfet_01v8, and the topology reader refuses a narrow
width on a variable that sets a pfet, any other width under 0.42 um, and a row that does not end
on its step or holds more fields than the header.

| variable | devices | bounds (um) |
|---|---|---|
| w_pre | precharge pfets MPT, MPF | 0.42 to 1.00 |
| w_sap | sense pfets MSPT, MSPF | 0.42 to 0.97 |
| w_san, w_san_f | sense nfets MSNT, MSNF | 0.36, 0.39, 0.42 to 0.65 |
| w_eval | pull-down network and foot fingers, and MBN in the direct variants | 0.36, 0.39, 0.42 to 0.65 |
| w_bn | B_N device MBN in the apart variants | 0.36, 0.39, 0.42 to 0.65 |
| w_aon | always-on nfet MAON | 0.36, 0.39, 0.42 to 0.65 |

The topology file fixes the other widths: the output inverter (w_invp 2.00 um in two fingers,
w_invn 0.65 um) and the keepers with their limiters (w_keep 0.42 um). sabl_and2_1 has w_pre at
0.60 um, so that the output falls in time at the largest load of the tables at ss.

The trims are drawn by the SABL stage and are zero in the committed cell, which draws no trim.

| trim | drawing | bounds (um) |
|---|---|---|
| clk_t, clk_f | the lower sense row of OUT_T (OUT_F) runs on past the keeper's drain, outward beside the lower CLK track, by the trim | 0 to 1.00 |
| ny_t, ny_f | the NY piece of the lower track reaches further under OUT_T (OUT_F), and the CLK piece is shorter by as much | 0 to 0.50 |
| nx_diff, ny_diff | a diffusion tab 0.21 um wide and as deep as the trim hangs under the leftmost strip end on NX (NY) | 0 to 0.10 |

The topology file may name pull-down variants, each of which replaces some devices and output
functions, and sizing/CELL.yaml names the chosen one. layout/CELL.yaml then holds a section for
every variant: the top-level section draws the variant that its key variant names, and variants
holds the others. The reader refuses a variant without a section, a section for an unknown
variant and a sizing file that names an unknown variant. sabl_and2_1 has four.

| variant | network | X_N | MBN | size |
|---|---|---|---|---|
| b_direct | MBN joins NY to W, MA and MB in series on the true side | (A_N & B) \| B_N | w_eval | 34 sites |
| b_apart | as b_direct | (A_N & B) \| B_N | w_bn | 36 sites |
| a_direct | MAN joins NY to W, MB and MA in series on the true side | (B_N & A) \| A_N | w_eval | 34 sites |
| a_apart | as a_direct | (B_N & A) \| A_N | w_bn | 36 sites |

In the direct variants MBN shares its NY region with MAN at the 0.46 um gate pitch. Diffusions of
two widths need 0.475 um there, because the wider one runs 0.25 um past its gate and the narrower
gate's poly must keep 0.075 um from it, so the stage refuses neighbours of two widths that sit
closer, and MBN stays on w_eval. The apart variants widen that region to two pitches (the wide
entry MBN:NY or MAN:NY of the section) and give MBN its own width.

`python -m ondrip.candidate CELL NAME --set JSON` draws a candidate under its own cell name into
build/candidates/{cdl,gds,lef}, with the widths, trims and variant of the JSON in place of those of
sizing/CELL.yaml. A point outside the bounds is refused. From Python,
`ondrip.candidate.draw(cell, name, widths, trims, variant, out=...)` does the same, and
`ondrip.candidate.config_text` writes a signoff configuration that lists the drawn candidates, for
`signoff extract` and `signoff run`.

`make bounds` draws every cell at both ends of its bounds, for each variant, with six candidates a
variant: every width and trim at its least value, every one at its greatest, the least widths with
the greatest trims, the greatest widths with the least trims, and two cases in which neighbouring
variables in the order of the files sit at opposite ends, one way round and the other. A width's
least value is its narrow width where it has one. It also draws 32 points inside the bounds from
a fixed seed (`--sample 32 --seed 18`), the variants in turn, each variable at its least value,
its greatest or a value of its grid. Each candidate goes through our own poly licon and pin
checks and through `signoff run --only drc,lvs`, and the target fails unless both checks pass and
the run ends in SIGNOFF PARTIAL. `make test` runs it. For sabl_and2_1 it draws 56 candidates and
took 64 s on two cores (taskset -c 0,1).

## Cells

| cell | inputs | outputs | function | size | kit cell compared |
|---|---|---|---|---|---|
| sabl_and2_1 | A A_N B B_N CLK | X X_N | X = A & B, X_N = (A_N & B) \| B_N | 15.64 um x 2.72 um (42.54 um2) | and2_1, 2.30 um x 2.72 um (6.26 um2) |

X_N is written as the pull-down network conducts. For legal inputs it equals A_N | B_N, and
it stays low while the B pair is still low, as the cell does.

The other cells of the core are listed in signoff/pending until they are built.

## Timing and power views

The Liberty files lib/ondrip__tt_025C_1v80.lib and lib/ondrip__ss_100C_1v60.lib are written
by `python -m ondrip.characterise` and `python -m ondrip.liberty` from one ngspice session per
cell and corner, each in its own run folder under build/characterise/. Thresholds, the
straight-ramp driver waveform and the 7 x 7 grid of slew and load follow the kit's hd
libraries, so a table compares point for point with a kit cell.

| group | content |
|---|---|
| CLK to each rail | `rising_edge` arc for evaluation, `falling_edge` arc for precharge, delay and transition tables of the slowest input vector, with every input held through the measured edge |
| input rail to its output rail | combinational, positive unate, rise tables only, for a rail that arrives while CLK is high and is the last one the pull-down network waits for, anywhere from 0.3 ns after the CLK rise to 6.5 ns after it |
| CLK | `min_pulse_width` high and low at 0.01, 0.5 and 1.5 ns slew, each high-pulse trial in its own transient from the operating point with CLK low, the state after the longest precharge |
| input rail to CLK | `setup_falling` with a `rise_constraint` and `setup_rising` with a `fall_constraint`, on the kit's `vio_3_3_1` template, each the latest arrival that keeps every cycle's energy within 0.1 fJ of the balance bench's timing (doc/constraints.rst) |
| input pins | charge over swing with CLK low, and the supply energy of each pair toggling with CLK low |
| output pins | supply energy of evaluation and precharge from CLK, less the load's C V^2 |
| leakage | every legal vector with CLK low and high, reached by a transient |

The keepers hold the sense nodes while the cell waits for its last rail, but the inner nodes of the
network still charge from the sense nodes, so a rail that arrives late in the high phase, or after
a cycle whose rails stayed high into the precharge, evaluates more slowly. The characteriser
therefore runs every input arc twice after a 7 ns low phase, the block's clock: early, with the
rail's 50% point 0.3 ns after that of CLK, after a cycle of the arc's own vector whose rails fell
0.5 ns after the CLK fall, and late, with the rail 6.5 ns after CLK, after a cycle with every false
rail high whose rails fell 6.5 ns after the CLK fall. 6.5 ns is about the 7 ns phase less the least
setup value of the Liberty. A slow rail whose ramp would start before CLK has risen starts at the
end of the CLK ramp instead. As in use, every input is low while CLK is low, and the other rails
rise 0.15 ns after CLK. CLK and those rails ramp at 53 ps, whatever the slew of the arc. The table
holds the one value that lies within 5% or 2 ps of both runs, and the characterisation stops where
no value does. The second-opinion bench runs A to X and B to X at 0.01 ns and 0.5 fF at both ends
that a timer passes, with the late times read from the setup tables of the Liberty, and each table
value lies within 5% of its run at tt and ss (spec rows sabl_and2_1_a_x_early to b_x_late_slew).

For the CLK arcs, the inputs of the next cycle move 2.5 ns after the CLK fall ramp, and an arc
fails when its output has not fallen under 10% of VDD by then.

Because the CLK arcs are edge arcs, a static timer ends the clock at CLK and launches X and
X_N as data. OpenSTA lists every CLK pin as a register clock pin and times the evaluation
wave from a rising CLK through the input arcs of the following cells.

| figure at tt, 53 ps slew, 3.4 fF load | sabl_and2_1 | kit and2_1 |
|---|---|---|
| CLK to X, evaluation | 0.251 ns | |
| CLK to X_N, evaluation | 0.257 ns | |
| CLK to X, precharge | 0.374 ns | |
| A to X, rising | 0.236 ns | 0.117 ns |
| B to X, rising | 0.252 ns | 0.122 ns |
| supply energy per cycle with X rising, load included | 84.5 fJ | 29.5 fJ per rise and fall of X |
| CLK pin | 9.42 fF | |
| pin A | 0.939 fF | 1.46 fF |

The sabl_and2_1 figures are read from the committed Liberty files, which `make views` wrote for
commit 1c4e584 and which the sign-off run on that tree found equal to the rebuilt ones.
The energy is the rise_power and fall_power of X related to CLK at that point, plus the load's
3.41 fF x (1.8 V)^2. The and2_1 figures come from the kit's tt library (its A-related tables).
Note that sabl_and2_1 draws its energy in every cycle, while and2_1 draws it only when X
toggles, and that the clock driver adds 9.42 fF x (1.8 V)^2 = 30.5 fJ per cycle to the SABL
figure.

## Balance

The balance bench (`python -m ondrip.balance CELL`) drives a cell with a de Bruijn sequence of
its legal input vectors after a start-up cycle, so the measured cycles hold every ordered pair
of vectors once, and integrates the supply current of each cycle from one rising CLK edge to
the next. Each input rail rises and falls one upstream CLK-to-output delay after the CLK edges,
read from the Liberty of the corner, with the true rails on the upstream X in one run and on
its X_N in a second run, and each output rail carries 1.3 fF. signoff runs it as the command
bench balance_sabl_and2_1 at tt, at ss and over 25 mismatch samples at each corner, on the netlist
that `signoff extract` writes. The NED row under mismatch takes the first 20 samples at tt. The
bench also counts the cycles in which an output rail does not evaluate or precharge as the
function says, and two rows hold that count at zero, at nominal devices and in every sample.
A second command bench, slow_rails_sabl_and2_1 (`python -m ondrip.balance CELL --slow-rails`),
counts the same wrong cycles with every input rail on a straight ramp of 0.5, 1.0 and 1.5 ns
(20-80%), arriving 1.5 ns after CLK rises and falling 1.5 ns after it falls, with 5 ns phases,
over 25 mismatch samples at tt and at ss.

| figure | tt | ss | limit |
|---|---|---|---|
| NED, the worst of VPWR alone and every source, both runs | 2.38% | 1.94% | 1% at tt |
| NED under mismatch, mean plus three sigma of 20 samples | 6.13% | | reported |
| cycles that evaluate wrong, nominal and in 25 samples | 0 | 0 | 0 |
| the same with rails of 0.5 to 1.5 ns, in 25 samples | fails, 34 in sample 1 | fails, 12 in sample 1 | 0 |
| NSD | 0.83% | 0.65% | reported |
| energy per cycle from VPWR | 74.5 fJ | 59.5 fJ | |
| highest inner node at the end of evaluation, of VDD | under 0.0001% | 0.011% | 10% |

These figures are from `signoff run signoff/ondrip.toml` on the tree of commit 1c4e584, apart
from the slow-rail row, which `signoff sim signoff/ondrip.toml slow_rails_sabl_and2_1 --samples 25`
gave at each corner on the same cell. The balance report (Balance of sabl_and2_1, Energy per
cycle at tt) holds the whole table with the energy of every cycle. sabl_and2_1 still misses the
1% NED limit, and it evaluates the wrong rail with slow rails in sample 1.

The sense nfets are 0.65 um wide because of mismatch. The kit's models give an nfet_01v8 of
0.42 x 0.15 um a Vt sigma of 55 mV and one of 0.65 um 32 mV. A high Vt on MSNF is the marginal
case, because NX carries 1.9 fF less wiring than NY and follows NY closely through the always-on
nfet in the cycles that raise X_N, so the sense pair gets little of the network's differential.

The keepers set NED under mismatch. While the sense pair resolves, the keeper of the losing node
still conducts, and its current flows through the losing sense nfet and the always-on nfet into
the network until the winning node has fallen, so the energy of a cycle follows how fast the pair
resolves, which mismatch moves (changes to the plan, Keepers on the sense nodes).

With slow rails the keepers make the cell fail under mismatch. The CLK edge lifts both sense
nodes about 0.2 V over VPWR, and without keepers they stay there until the network conducts.
The keepers pull them back to VPWR and keep feeding them while a slow rail turns the network on,
so the sense pair starts to regenerate from a difference of about 17 mV instead of about 113 mV
(the (0, 0) cycle at tt, at the rail's 50% point). In sample 1 the sense nfets' thresholds differ
by 165 mV (MSNF high), and every cycle that must raise X_N raises X. The mend found so far needs
the network's top nodes routed to the keepers at the far ends of the cell, which waits for a
decision (changes to the plan, Keepers against slow input rails).

At nominal devices the vector that raises X is the lightest. In the direct run at tt the cycles
of A = B = 1 draw 73.53 to 73.63 fJ from VPWR, those of A = 1, B = 0 74.36 to 74.37 fJ, those of
A = 0, B = 1 74.69 to 74.81 fJ and those of A = B = 0 75.23 to 75.33 fJ. The vector before a cycle
moves it by 0.12 fJ at most. After `make test`, `python -m ondrip.balance_report` rewrites the
balance report from the run's logs.

## Sizing loop

`make size CELL=sabl_and2_1` runs `python -m ondrip.size`, which searches the variables of the
cell for the least NED. Every row of sizing/bounds.csv is a variable, with the values on its step
and its narrow widths that the topology reader accepts, and the pull-down variants of the
topology file are one more variable. Each candidate is drawn under its own cell name
(sabl_and2_1_s0012) in its own run folder under build/size/CELL/runs/, extracted there by
`signoff extract` with a configuration that lists that candidate alone, and run through the
balance bench at tt and ss in both polarities, at the bench's load and input timing. A candidate
costs about 20 s of one core. Candidates go to a standard executor (a process pool with
SIZE_JOBS workers, one ngspice thread each), so a Dask client's executor can take them as they
are. A candidate whose drawing, extraction or simulation fails, or whose figures are missing, not
finite or out of range, is recorded as failed and never ranks.

The loop minimises the worst ned_pct over tt and ss, then the CLK-to-output delay, then the area.
The delay runs from CLK at 50% to the rising output rail at 50%, the latest of the measured
cycles, with the inputs arriving at the bench's times, so it holds the upstream cell's delay too.
The search first sweeps each variable over its whole bound with the others at their committed
values, spending half the budget, then tries the point that takes each variable's best value of
its own sweep, and then steps every variable up and down around the three best points, by an
eighth of its range at first and halving down to one step. The budget is a count of evaluations
(BUDGET, at least 30 for each variable, which is also the default) and the seed is fixed
(SEED, 18). NED values within the 0.05-point noise floor of the bench count as equal only when
the finished candidates are ranked, so a faster or smaller point within the band of the best
wins. The command prints the count of evaluations done of the budget and the best point after
every round, and writes every record to build/size/CELL/evaluations.jsonl and the run record to
build/size/CELL/run.json.

`make pareto` runs the chosen point again in benches/second_opinion_balance_CELL.sp at tt, and
then writes doc/pareto/CELL.md with every evaluated point, the run record and the comparison,
doc/pareto/CELL.csv with the same points, and build/pareto/CELL.png, the worst NED against the
energy per evaluation and against the delay. `python -m ondrip.recheck CELL --samples 20 --jobs N`
also runs the chosen point over 20 mismatch samples at tt.

Three runs of the loop on sabl_and2_1, each on this machine with other work beside it, came to
the points below (doc/pareto/sabl_and2_1_widths.md, sabl_and2_1.md and sabl_and2_1_trimmed.md).
The first ran before the trims and the separate B_N width existed. The third held w_pre, w_sap,
w_eval and w_aon at the first run's choice and started clk_t at 0.5 um from the second run's
sweep. None reaches 1% at tt, and no chosen point is in sizing/sabl_and2_1.yaml yet.

| run | variables | evaluations | parallel, wall time | chosen NED tt, ss | mismatch at tt, mean plus 3 sigma |
|---|---|---|---|---|---|
| widths | the six widths | 180 | 2, 1913 s | 1.471%, 1.543% | |
| all | 7 widths, 6 trims, variant | 420 | 3, 3012 s | 1.394%, 1.420% | 3.555% |
| trimmed | w_san, w_san_f, w_bn, clk_t, ny_f, variant | 180 | 2, 1919 s | 1.043%, 1.030% | 2.127% |

The chosen point of the third run is w_san 0.44, w_san_f 0.50, w_bn 0.39 (a special nfet), clk_t
0.56 and the b_direct variant, with 54.5 fJ per evaluation at tt, 477 ps and 848 ps of delay at tt
and ss, 0.37% NSD and B less B_N at 0.045 fF. Swept alone from the point committed then (sense
nfets at 0.42 um), w_san, w_pre and clk_t each stop the VPWR figure near 1.87% at tt, and a
narrower B_N device lowers VPWR NED while the all-source figure rises with the pin difference.
The loop simulates nominal devices only, so none of its points has been run under mismatch.

The three runs drew with an earlier generator, on which w_bn set MBN in the direct variants, where
it shares its NY region with MAN at the gate pitch. Diffusions of two widths do not fit there, and
the current generator refuses that drawing, so the third run's point is not a legal layout. Its
counterpart on the current generator is the b_apart variant, which no run has tried yet.
The loop checks a candidate through the LVS match of `signoff extract` and the generator's own
refusals, not through DRC.

The project's own decks name the model files of a corner by `.include` lines, which
`ondrip.spice.header` reads from that corner's section of the kit's combined library, as
signoff's header does. ngspice parses a `.lib` line on the combined library in 6 to 13 s and
the same files named by `.include` lines in under 1 s. Runs under `signoff run` keep signoff's
own header.

## Block

The first routed block, ondrip_block in block/, holds 19 sabl_and2_1 cells on one clock CLK:
a dual-rail AND tree of eight input pairs (seven cells, three levels, output pair y) and a chain
of 12 cells (output pair z). Every signal is a pair named x and x_n, and the X and X_N of a cell
feed the true and false rails of the next one. Each chain cell takes its A pair from the cell
before it and its B pair from a port. The chain is as long as the 7 ns high phase allows at ss
under the setup arcs. It held 13 cells before the keepers, which made each input arc about 12%
slower at ss, and with 13 cells the chain missed by 0.13 ns (make block with the cell of commit
1c4e584 and the 13-cell netlist of its parent).

OpenROAD flow scripts place and route it on sky130hd, with the committed LEF and tt Liberty and
the built GDS of the cell added to the kit's. The netlist goes to the floorplan as written
(SYNTH_NETLIST_FILES), so the rail nets keep their names.

| item | value |
|---|---|
| die, core | 60 x 60 um, 5.52 5.44 54.28 54.4 um |
| clock | 14 ns, set in ondrip_block.sdc |
| port delays | inputs 0.3 ns after the rising edge, outputs 0.2 ns before the falling edge |
| rails | dont_touch on every net of a signal pin of an ONDRIP cell other than CLK, set before the floorplan |
| port buffers | none (DONT_BUFFER_PORTS) |
| resizer | ONDRIP cells in DONT_USE_CELLS |
| antenna repair | off, since a diode would load one rail alone |
| taps | the kit's tapvpwrvgnd_1 |

The ONDRIP cells themselves are not set dont_touch, because global_connect then skips them and
leaves their supply pins open. On an 80 um die the port rails of the tree ran in met3 past the
kit's side-area antenna ratio (eight nets, 420 against 400), which the 60 um die avoids.

`make block` empties build/block/ and runs the flow there, with NUM_CORES threads (default: the
output of nproc). It then writes build/block/summary.txt, the wall and CPU time of every flow step
and the violations left after each detailed-route iteration, read from the flow's logs. It fails
when a step has no finished log or a violation is left. Last, `python -m ondrip.railnets` dumps the
signal nets of the floorplan, placement, resizer, CTS, global-route repair, detailed route, fill
and final databases, and compares every rail net with the instance pins and ports that the
netlist gives it. An added cell, a moved or exchanged pin, a lost port, a missing or renamed net,
a rail without dont_touch or a swapped cell fails, and so does a stage without a database or a
dump. Its report, build/block/railnets.txt, also lists the cells that the flow added at each stage
and the clock nets. `make block-summary` prints both reports. The planted bug
tests/faults/unguarded_rails.patch switches port buffering back on and drops the dont_touch
script. signoff's faults check runs `make block` on a patched copy, which must fail in the rail
check. On a patched copy of the block with its 13-cell chain, outside signoff, it failed with a kit buffer on each of the 48 port rails
from global placement on.

The flow's results are in build/block/results/sky130hd/ondrip_block/base/ (6_final.odb, .gds,
.def, .v, .sdc and .spef), its logs and reports beside them under logs/ and reports/. signoff's
routed check reads the final database and GDS.

## Use

Two commands are needed. Both create the Python 3.11 environment in .venv first.

```
make          # rebuild every cell into build/
make test     # rebuild every cell, route the block, own checks, unit tests, then signoff
```

`make` draws, extracts and characterises every cell. The characterisation takes about 2.5
minutes per corner on one core for the tables and 5 to 6 more for the scan of the constraint
arcs, and the corners run in parallel. `make views` copies the
built LEF, Liberty and Verilog into lef/, lib/ and verilog/ and writes the pair capacitance
report doc/pair_capacitance.rst. CI never runs it, and the sign-off configuration holds the
committed views equal to the rebuilt ones.

`python -m ondrip.extract CELL` runs `signoff extract`, which writes
build/extracted/CELL.spice, and writes the pair table to build/extract/CELL.csv. Each mirror
pair of the topology file (the sense nodes and the output rails, and the sources of the sense
amplifier and the input rails without a limit) gets the total capacitance of each net and its
parts, with the difference of the true net less the false net for the total and for each part.
The parts are the capacitors to CLK, to the sense sources NX and NY, to the other net of the
pair, to the supplies and the substrate, and to every other net, so they add up to the total.
The totals of the sense nodes and of the output rails must differ by less than 0.1 fF. `make`
passes `--keep-going`, so a missed limit is left to the pair rows of the sign-off, which the
bench `python -m ondrip.pairs CELL` feeds from the netlist that signoff simulates.

`make polylicon` runs `python -m ondrip.layout.polylicon` on every cell GDS and on the block's. It checks that npc
encloses every poly licon by 0.10 um (licon.15) and that every poly licon keeps 0.19 um from
diffusion and tap (licon.14). The kit's KLayout deck in this PDK checks the first only inside
areaid.core and the second not at all. A GDS that cannot be read, or that holds no poly licon,
fails. `--cell NAME` checks a named cell of a library GDS in place of the top cell.


The project needs the `signoff` command, which is installed on the machine, together with
Magic, Netgen, KLayout, ngspice, Yosys, Icarus Verilog, OpenROAD, the sky130A kit under
$PDK_ROOT and OpenROAD flow scripts under $FLOW_HOME. The Liberty files are read back with the PyPI package liberty-parser.
`signoff run signoff/ondrip.toml` judges what the build wrote. Only a last line
of SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that every failing item is
on signoff/pending, which lists every figure not yet met and every part of the library not
built yet, each with its reason.

`bash .ci/run` is the CI entry: it installs what it uses and runs `make test`.

`make size CELL=sabl_and2_1 SIZE_JOBS=5` runs the sizing loop and `make pareto CELL=sabl_and2_1`
writes its table (section Sizing loop). Neither runs in CI.

## Repository

| folder | contents |
|---|---|
| topology/ | one topology file per cell |
| sizing/ | bounds table and chosen widths |
| layout/ | pull-down section of each cell: strips in order and the track of each wired net |
| ondrip/ | the Python package: topology, netlist, extraction, characterisation, balance and views at the top, and ondrip/layout for the template, primitives, shell, pull-down section, order search, GDS and LEF writers and own layout checks |
| block/ | the routed block: netlist, constraints, flow configuration, rail dont_touch script |
| benches/ | SPICE testbenches that signoff runs |
| lef/ lib/ verilog/ | committed views, equal to the rebuilt ones |
| signoff/ | sign-off configuration, copy of the locked limits, pending list |
| doc/ | design review table, changes to the plan, pair capacitance report, second opinion on the Liberty, balance report, constraint arcs and their scan report, and the Pareto tables of the sizing runs in doc/pareto/ |
| tests/ | unit tests, tests/cases/ (own inputs), tests/faults/ (planted bugs) |

GDS, extraction output, waveforms and logs stay in build/ and are never committed.
