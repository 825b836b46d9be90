# Omnislice cell library

PYTHON ?= .venv/bin/python
Z3_WHEEL ?= $(CURDIR)/.venv/lib/python3.11/site-packages/z3
GENERATOR_BUILD ?= build/generator
SLICEGEN = $(GENERATOR_BUILD)/slicegen
JOBS ?= $(shell nproc)

CELLS = INV_X1 TAP FILL1 FILL2 FILL4
GDS = $(CELLS:%=build/gds/%.gds)

.PHONY: all generator cells readback views ctest pytest test signoff clean drawing

all: cells readback

# GENERATOR
$(GENERATOR_BUILD)/CMakeCache.txt: generator/CMakeLists.txt
	cmake -S generator -B $(GENERATOR_BUILD) -DZ3_WHEEL=$(Z3_WHEEL) -DCMAKE_BUILD_TYPE=Release

generator: $(GENERATOR_BUILD)/CMakeCache.txt
	cmake --build $(GENERATOR_BUILD) -j $(JOBS)

# CELLS AND LEF
cells: generator
	$(SLICEGEN) --site-lef build/lef/omnislice_site.lef $(CELLS)

# GDS READ BACK AGAINST THE KIT'S RULE TABLE
readback: cells
	$(PYTHON) flow/readback.py $(GDS)

# committed views are refreshed from build/ on purpose, never by the test target
views: cells
	cp build/lef/*.lef lef/

# TESTS
ctest: generator
	ctest --test-dir $(GENERATOR_BUILD) --output-on-failure

pytest:
	$(PYTHON) -m pytest -q flow/tests

signoff: all
	signoff run signoff/omnislice.toml

test: all ctest pytest
	signoff run signoff/omnislice.toml

clean:
	rm -rf build

# DRAWING FOR doc/template.md (built, not committed)
drawing: cells
	klayout -zz -r flow/draw_cell.py -rd gds=build/gds/INV_X1.gds -rd png=build/doc/INV_X1.png
