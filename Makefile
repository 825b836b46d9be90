# Omnislice cell library

VENV = .venv
PYTHON = $(VENV)/bin/python
BASE_PYTHON ?= /usr/bin/python3.11
Z3_WHEEL = $(CURDIR)/$(VENV)/lib/python3.11/site-packages/z3
GENERATOR_BUILD ?= build/generator
SLICEGEN = $(GENERATOR_BUILD)/slicegen
JOBS ?= $(shell nproc)

# Debian packages the build needs; make installs the missing ones when it runs as root
DEB_PACKAGES ?= cmake g++ make pkg-config libtomlplusplus-dev libgtest-dev googletest \
                nlohmann-json3-dev python3.11 python3.11-venv iverilog

DEVICE_CELLS = INV_X1 INV_X4 BUF_X2 TIEHI TIELO MUX2_TG_X1 FA_HYB22_X1 FA_MIR28_X1
CELLS ?= $(DEVICE_CELLS) TAP FILL1 FILL2 FILL4
GDS = $(CELLS:%=build/gds/%.gds)
LOGIC_CELLS = $(DEVICE_CELLS)

.PHONY: all packages venv generator cells readback extract char lib views platform block widths wiring sizing ctest pytest test signoff bench-time clean drawing

all: cells readback

# KIT AND TOOLS
# Checked when the Makefile is read, so a wrong set-up stops before anything is built.
GOALS = $(or $(MAKECMDGOALS),all)
ifneq ($(filter-out clean,$(GOALS)),)
ifeq ($(strip $(PDK_ROOT)),)
$(error PDK_ROOT is not set; set PDK_ROOT to the folder that holds ihp-sg13g2)
endif
ifeq ($(wildcard $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout),)
$(error PDK_ROOT=$(PDK_ROOT) holds no ihp-sg13g2 kit; set PDK_ROOT to the folder that holds ihp-sg13g2)
endif
endif
ifneq ($(filter test signoff,$(GOALS)),)
ifeq ($(shell command -v signoff),)
$(error signoff is not on PATH; make test ends in signoff run, so put the signoff command on PATH)
endif
endif

# DEBIAN PACKAGES
packages:
	@missing=$$(for package in $(DEB_PACKAGES); do \
	    dpkg-query -W -f='$${db:Status-Status}\n' $$package 2>/dev/null | grep -qx installed || echo $$package; \
	done); \
	missing=$$(echo $$missing); \
	[ -z "$$missing" ] && exit 0; \
	if [ "$$(id -u)" = 0 ]; then \
	    echo "make: installing Debian packages: $$missing"; \
	    apt-get update -qq && \
	    DEBIAN_FRONTEND=noninteractive apt-get install -y -qq --no-install-recommends $$missing >/dev/null && exit 0; \
	fi; \
	echo "make: missing Debian packages: $$missing; install them with: apt-get install $$missing" >&2; \
	exit 1

# PYTHON ENVIRONMENT
# A failed pip install removes the whole environment, so the next call starts clean.
$(VENV)/installed: requirements.txt | packages
	rm -rf $(VENV)
	$(BASE_PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt || { rm -rf $(VENV); exit 1; }
	touch $@

venv: $(VENV)/installed

# GENERATOR
$(GENERATOR_BUILD)/CMakeCache.txt: generator/CMakeLists.txt $(VENV)/installed | packages
	cmake -S generator -B $(GENERATOR_BUILD) -DZ3_WHEEL=$(Z3_WHEEL) -DCMAKE_BUILD_TYPE=Release

generator: $(GENERATOR_BUILD)/CMakeCache.txt
	cmake --build $(GENERATOR_BUILD) -j $(JOBS)

# CELLS AND LEF
cells: generator
	$(SLICEGEN) --site-lef build/lef/omnislice_site.lef $(CELLS)

# GDS READ BACK AGAINST THE KIT'S RULE TABLE
readback: cells
	$(PYTHON) flow/readback.py $(GDS)

# CHARACTERISATION
# The netlists that signoff simulates, then one make job for each arc of each cell and corner.
# slicegen leaves an unchanged GDS with its old time, so only a redrawn cell is extracted and
# characterised again.
EXTRACTED = $(LOGIC_CELLS:%=build/extracted/%.spice)

$(GDS): cells

build/extracted/%.spice: build/gds/%.gds cells/%.cdl
	signoff extract signoff/omnislice.toml $*

# the kit cells of the reference chain in the paper and fanout benches, from the kit's own GDS
KIT_BENCH_CELLS = sg13g2_xor2_1 sg13g2_mux2_1
KIT_GDS = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
KIT_EXTRACTED = $(KIT_BENCH_CELLS:%=build/extracted/%.spice)

$(KIT_EXTRACTED): build/extracted/%.spice: $(KIT_GDS)
	signoff extract signoff/omnislice.toml $*

extract: $(EXTRACTED) $(KIT_EXTRACTED)

build/char/jobs.mk: cells/functions.toml flow/char_jobs.py flow/characterize.py signoff/omnislice.limits.toml | venv
	mkdir -p build/char
	$(PYTHON) flow/char_jobs.py --python $(PYTHON) $(LOGIC_CELLS) > $@.partial
	mv $@.partial $@

# prints its wall time, then the shell's and its children's CPU time (user and system)
char: extract build/char/jobs.mk
	@start=$$(date +%s); $(MAKE) -f build/char/jobs.mk -j $(JOBS) tables || exit 1; \
	echo "characterisation: wall $$(( $$(date +%s) - start )) s; CPU, shell then children:"; times

# LIBERTY AND VERILOG
lib: char
	$(PYTHON) flow/liberty.py --out build/lib
	$(PYTHON) flow/verilog.py --out build/verilog

# committed views are refreshed from build/ on purpose, never by the test target
views: cells lib
	cp build/lef/*.lef lef/
	mkdir -p lib verilog
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/

# PLATFORM
# the OpenROAD platform: our scripts, the template's numbers, and the cell views just built
PLATFORM_BUILD = build/platform/omnislice
PLATFORM_LIBS = build/lib/omnislice_typ_1p20V_25C.lib build/lib/omnislice_slow_1p08V_125C.lib

platform: cells lib
	rm -rf $(PLATFORM_BUILD)
	mkdir -p $(PLATFORM_BUILD)/lef $(PLATFORM_BUILD)/lib $(PLATFORM_BUILD)/gds
	$(PYTHON) flow/platform.py --out $(PLATFORM_BUILD)
	cp platform/omnislice/config.mk platform/omnislice/*.tcl $(PLATFORM_BUILD)/
	cp -p build/lef/omnislice_site.lef $(CELLS:%=build/lef/%.lef) $(PLATFORM_BUILD)/lef/
	cp -p $(PLATFORM_LIBS) $(PLATFORM_BUILD)/lib/
	cp -p $(GDS) $(PLATFORM_BUILD)/gds/

# BLOCK
# add8 through OpenROAD-flow-scripts, then its wall time and the shell's and its children's CPU time
BLOCK_WORK = build/add8
BLOCK_RESULTS = $(BLOCK_WORK)/results/omnislice/add8/base

block: platform
	@start=$$(date +%s); \
	$(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/blocks/add8/config.mk WORK_HOME=$(CURDIR)/$(BLOCK_WORK) \
	    NUM_CORES=$(JOBS) || exit 1; \
	echo "add8 flow: wall $$(( $$(date +%s) - start )) s; CPU, shell then children:"; times
	cp $(BLOCK_RESULTS)/6_final.odb $(BLOCK_RESULTS)/6_final.gds $(BLOCK_WORK)/

# WIDTH SEARCH AND WIRING DESCENT, OUTSIDE CI
# from each cell's least packing up to the first cell and placement width that place and route, JOBS pairs at once;
# rewrites cells/widths.toml, after which make wiring must run again
widths: generator
	$(SLICEGEN) --prove-widths --jobs $(JOBS) $(DEVICE_CELLS)

# each cell's least wiring cost reached by re-routing a few nets at a time, JOBS cells at once; rewrites cells/wiring.toml
wiring: generator
	$(SLICEGEN) --descend --jobs $(JOBS) $(DEVICE_CELLS)

# SIZING STUDY OF FA_HYB22_X1, OUTSIDE CI
# every candidate of cells/sizing.toml drawn, extracted and benched in its own folder of build/sizing,
# JOBS at once, then the choice and its table in build/sizing/table.md
sizing: generator extract
	$(PYTHON) flow/sizing.py run --jobs $(JOBS)

# TESTS
ctest: generator
	ctest --test-dir $(GENERATOR_BUILD) --output-on-failure

pytest: venv extract
	$(PYTHON) -m pytest -q flow/tests

signoff: all lib block
	signoff run signoff/omnislice.toml
	signoff run signoff/add8.toml

# the CPU time of the spec benches in the last signoff run
bench-time: venv
	$(PYTHON) flow/bench_time.py build/signoff/omnislice/spec --config signoff/omnislice.toml

# the library first, then add8 as a block of its own
test: all lib ctest pytest block
	signoff run signoff/omnislice.toml
	signoff run signoff/add8.toml

clean:
	rm -rf build

# DRAWING FOR THE BIT-SLICE TEMPLATE NOTES (built, not committed)
drawing: cells
	klayout -zz -r flow/draw_cell.py -rd gds=build/gds/INV_X1.gds -rd png=build/doc/INV_X1.png
