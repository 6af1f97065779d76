CELLS := sabl_and2_1
PYTHON ?= python3.11
VENV := .venv
PY := $(VENV)/bin/python

.PHONY: all cells views test unit signoff clean

all: cells

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e .
	touch $@

cells: $(VENV)/installed
	$(PY) -m ondrip.kitedges --check
	$(PY) -m ondrip.build $(CELLS)
	for cell in $(CELLS); do \
		$(PY) -m ondrip.mirror build/gds/$$cell.gds --pair X X_N --report build/mirror/$$cell.txt || exit 1; \
	done

# Copies the built views over the committed ones. CI never runs this target.
views: cells
	mkdir -p lef verilog
	cp $(foreach cell,$(CELLS),build/lef/$(cell).lef) lef/
	cp $(foreach cell,$(CELLS),build/verilog/$(cell).v) verilog/

unit: $(VENV)/installed
	$(PY) -m pytest -q

signoff:
	signoff run signoff/ondrip.toml

test: unit cells signoff

clean:
	rm -rf build
