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

A cell is described once, in a topology file (topology/CELL.yaml): devices, nets, the true
and false rails, single-rail ports, the precharge clock and the named width variables. The
chosen widths are in sizing/CELL.yaml and the search bounds in sizing/bounds.csv. From these
the build writes the CDL schematic, and a layout generator draws the cell from its own
laygo2 primitives on the template grid, with the placement and wire heights of each cell in
layout/CELL.yaml. The LEF abstract is read back from the drawn GDS, and the Verilog model is
written from the topology.

| template item | value |
|---|---|
| cell height | 2.72 um |
| site | unithd, 0.46 um |
| power rails | met1, 0.48 um wide, VGND at y = 0 and VPWR at y = 2.72 um |
| pins | li1, each on an li1 track |
| routing inside a cell | li1 and met1 |
| devices | sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8_hvt, L = 0.15 um |
| narrow nfets | 0.36 and 0.39 um, written as sky130_fd_pr__special_nfet_01v8 |
| wells, implants, marker | edges read from the kit's LEF and GDS by `python -m ondrip.kitedges` |
| taps | none inside a cell; the kit's tapvpwrvgnd_1 goes between cells |

The true and false halves of a cell (output inverters, precharge pfets and sense amplifier)
and the output rails X and X_N are drawn as mirror images about the vertical centre line.
`python -m ondrip.mirror` compares the X and X_N shapes after reflection and reports the
difference, layer by layer. The pull-down network between the two halves is not symmetric.

laygo2 0.6.9 holds the grids, the primitive templates and the placed objects. Its own GDS
export needs gdspy and drops texts and instance transforms, so the project writes the GDS
from the laygo2 database with gdstk. laygo2 imports matplotlib, which is pinned for that
reason.

## Cells

| cell | inputs | outputs | function | size | kit cell compared |
|---|---|---|---|---|---|
| sabl_and2_1 | A A_N B B_N CLK | X X_N | X = A & B, X_N = A_N \| B_N | 8.28 um x 2.72 um (22.52 um2) | and2_1, 2.30 um x 2.72 um (6.26 um2) |

The other cells of the core are listed in signoff/pending until they are built.

## Use

Two commands are needed. Both create the Python 3.11 environment in .venv first.

```
make          # rebuild every cell into build/
make test     # unit tests, rebuild every cell, then signoff run signoff/ondrip.toml
```

`make views` copies the built LEF and Verilog into lef/ and verilog/. CI never runs it, and
the sign-off configuration holds the committed views equal to the rebuilt ones.

The project needs the `signoff` command, which is installed on the machine, together with
Magic, Netgen, KLayout, ngspice, Yosys, Icarus Verilog, OpenROAD and the sky130A kit under
$PDK_ROOT. `signoff run signoff/ondrip.toml` judges what the build wrote. Only a last line
of SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that every failing item is
on signoff/pending, which lists every figure not yet met and every part of the library not
built yet, each with its reason.

`bash .ci/run` is the CI entry: it installs what it uses and runs `make test`.

## Repository

| folder | contents |
|---|---|
| topology/ | one topology file per cell |
| sizing/ | bounds table and chosen widths |
| layout/ | placement and wire heights of each cell's layout |
| ondrip/ | the Python package (template, primitives, topology, netlist, layout, views, checks) |
| lef/ verilog/ | committed views, equal to the rebuilt ones |
| signoff/ | sign-off configuration, copy of the locked limits, pending list |
| doc/ | design review table and changes to the plan |
| tests/ | unit tests, tests/cases/ (own inputs), tests/faults/ (planted bugs) |

GDS, extraction output, waveforms and logs stay in build/ and are never committed.
