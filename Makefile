CELLS := sabl_and2_1
CORNERS := tt ss
TYPICAL := tt
PYTHON ?= python3.11
VENV := .venv
PY := $(VENV)/bin/python
JOBS ?= $(shell nproc)
NUM_CORES ?= $(shell nproc)

BLOCK_RUN := build/block
BLOCK_DESIGN := ondrip_block
BLOCK_RESULTS := $(BLOCK_RUN)/results/sky130hd/$(BLOCK_DESIGN)/base
BLOCK_LOGS := $(BLOCK_RUN)/logs/sky130hd/$(BLOCK_DESIGN)/base
BLOCK_GDS := $(BLOCK_RESULTS)/6_final.gds
BLOCK_STAGES := 2_1_floorplan 3_3_place_gp 3_4_place_resized 3_5_place_dp 4_1_cts 5_1_grt 5_2_route 5_3_fillcell 6_final
BLOCK_STEPS := $(filter-out 6_final,$(BLOCK_STAGES)) 6_report

RESULTS := $(foreach corner,$(CORNERS),$(foreach cell,$(CELLS),build/characterise/$(corner)/$(cell).json))

.PHONY: all cells characterise views block block-checks block-summary test polylicon pins bounds unit signoff size pareto clean

all: cells

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e .
	touch $@

# Layout, abstract, extraction, then the Liberty and Verilog views of every corner.
# A pair past its capacitance limit does not stop the build, since signoff's pair rows judge it.
cells: $(VENV)/installed
	$(PY) -m ondrip.layout.kitedges --check
	$(PY) -m ondrip.build $(CELLS)
	for cell in $(CELLS); do \
		$(PY) -m ondrip.layout.mirror build/gds/$$cell.gds --pair X X_N --report build/mirror/$$cell.txt || exit 1; \
	done
	$(PY) -m ondrip.extract $(CELLS) --keep-going
	$(MAKE) --no-print-directory -j$(JOBS) characterise

# One ngspice session for each cell and corner, each in its own run folder.
define CHARACTERISE
build/characterise/$(1)/$(2).json: build/extracted/$(2).spice
	$(PY) -m ondrip.characterise $(2) $(1)
endef
$(foreach corner,$(CORNERS),$(foreach cell,$(CELLS),$(eval $(call CHARACTERISE,$(corner),$(cell)))))

characterise: $(RESULTS)
	for corner in $(CORNERS); do $(PY) -m ondrip.liberty $$corner $(CELLS) || exit 1; done
	$(PY) -m ondrip.verilog $(CELLS) --corner $(TYPICAL)

# Copies the built views over the committed ones. CI never runs this target.
views: cells
	mkdir -p lef lib verilog
	cp $(foreach cell,$(CELLS),build/lef/$(cell).lef) lef/
	cp build/lib/*.lib lib/
	cp $(foreach cell,$(CELLS),build/verilog/$(cell).v) verilog/
	$(PY) -m ondrip.extract $(CELLS) --report doc/pair_capacitance.rst

# A fresh run of the flow on the block, then the rail nets of every stage against the netlist.
# The flow's own make must not see this make's flags and variables, and yosys-abc needs TMPDIR.
block: $(VENV)/installed
	test -n "$(FLOW_HOME)" || { echo "FLOW_HOME is not set"; exit 1; }
	rm -rf $(BLOCK_RUN)
	env -u MAKEFLAGS -u MFLAGS TMPDIR=/tmp make -C $(FLOW_HOME) DESIGN_CONFIG=$(abspath block/config.mk) \
		WORK_HOME=$(abspath $(BLOCK_RUN)) NUM_CORES=$(NUM_CORES) finish
	$(PY) -m ondrip.flowlog $(BLOCK_LOGS) --stages $(BLOCK_STEPS) --summary $(BLOCK_RUN)/summary.txt
	$(PY) -m ondrip.railnets block/ondrip_block.v --results $(BLOCK_RESULTS) --stages $(BLOCK_STAGES) \
		--dumps $(BLOCK_RUN)/railnets --report $(BLOCK_RUN)/railnets.txt
	$(MAKE) --no-print-directory block-checks

block-summary:
	cat $(BLOCK_RUN)/summary.txt $(BLOCK_RUN)/railnets.txt

# Timing at tt and ss, power at tt and the routed rail pairs of the block in $(BLOCK_RESULTS).
# All three run, so that a timing failure still leaves the power and pair reports.
block-checks: $(VENV)/installed
	status=0; \
	$(PY) -m ondrip.blocktiming --results $(BLOCK_RESULTS) --design $(BLOCK_DESIGN) --out $(BLOCK_RUN)/timing || status=1; \
	$(PY) -m ondrip.blockpower --results $(BLOCK_RESULTS) --design $(BLOCK_DESIGN) --out $(BLOCK_RUN)/power || status=1; \
	$(PY) -m ondrip.railpairs --results $(BLOCK_RESULTS) --report $(BLOCK_RUN)/routed_rail_pairs.rst || status=1; \
	exit $$status

# The kit's deck in this PDK checks npc over poly licons only inside areaid.core, so licon.15 is ours.
polylicon: $(VENV)/installed
	$(PY) -m ondrip.layout.polylicon $(CELLS:%=build/gds/%.gds) $(BLOCK_GDS)

# Every pin needs two free met1 rows on the routing grid, with room for a via to met2.
pins: $(VENV)/installed
	$(PY) -m ondrip.layout.pins $(CELLS:%=build/gds/%.gds)

# Every cell drawn at both ends of its bounds for each variant, and at BOUNDS_SAMPLE points inside
# them from a fixed seed, under names of its own, through our own layout checks and signoff's drc
# and lvs. With --only, signoff ends in SIGNOFF PARTIAL when every check it ran passed, so anything
# else fails the target.
BOUNDS_LOG := build/bounds/signoff.log
BOUNDS_SAMPLE ?= 32
bounds: $(VENV)/installed
	rm -rf build/bounds
	$(PY) -m ondrip.bounds $(CELLS) --sample $(BOUNDS_SAMPLE) --seed 18
	$(PY) -m ondrip.layout.polylicon build/bounds/gds/*.gds
	$(PY) -m ondrip.layout.pins build/bounds/gds/*.gds
	signoff run build/bounds/ondrip_bounds.toml --only drc,lvs > $(BOUNDS_LOG) 2>&1; \
	status=$$?; cat $(BOUNDS_LOG); \
	test $$status -eq 0 && grep -q '^PASS  drc' $(BOUNDS_LOG) && grep -q '^PASS  lvs' $(BOUNDS_LOG) \
		&& tail -n 1 $(BOUNDS_LOG) | grep -q '^SIGNOFF PARTIAL'

# The sizing loop runs outside CI. BUDGET is a count of evaluations, at least 30 for each variable.
CELL ?= sabl_and2_1
SIZE_JOBS ?= 2
BUDGET ?=
SEED ?= 18

size: $(VENV)/installed
	$(PY) -m ondrip.size $(CELL) --jobs $(SIZE_JOBS) --seed $(SEED) $(if $(BUDGET),--budget $(BUDGET))

# The chosen point runs again in the second-opinion deck before the table is written.
pareto: $(VENV)/installed
	$(PY) -m ondrip.recheck $(CELL)
	$(PY) -m ondrip.pareto $(CELL)

unit: $(VENV)/installed
	$(PY) -m pytest -q

signoff:
	signoff run signoff/ondrip.toml

test: cells block polylicon pins bounds unit signoff

clean:
	rm -rf build
