# Omnislice

Omnislice is a datapath cell library for the IHP SG13G2 process. Its cells are pitch-matched bit slices (ripple and carry-select adders and their support cells) that are placed beside sg13g2_stdcell logic. Every cell is drawn by our own generator, `slicegen`, on one bit-slice template (`template/slice.toml`), and every cell must be clean in the kit's DRC and LVS, abut its neighbours and route in an OpenROAD block.

The library holds the template, the generator with its z3 placer and router, the central cells INV_X1, MUX2_TG_X1, the hybrid adder FA_HYB22_X1 and the mirror adder FA_MIR28_X1, the support cells INV_X4, BUF_X2, TIEHI and TIELO, TAP and the fills FILL1, FILL2 and FILL4. Both adders have schematic-level truth-table tests, and the notes FA_HYB22_X1, in `doc/`, give the hybrid's module map (Modules) and CI charge (Charge drawn by CI). Every cell with logic is characterised at tt and ss into `lib/` and `verilog/`, with each output's load index and max_capacitance set by its own drive and internal power as tables (see Characterisation, in `doc/`). The block add8, two 8-bit ripple chains of the two adders with a multiplexer per bit, is placed and routed by OpenROAD-flow-scripts on our own platform `platform/omnislice/` and passes signoff's routed check. `signoff run signoff/add8.toml` judges add8 as a block of its own, with our views as its platform (see The add8 block and the OpenROAD platform, in `doc/`). The paper and fanout benches in `benches/` measure both adders and the kit chain of sg13g2_xor2_1 and sg13g2_mux2_1 on extracted netlists at tt and ss, and `signoff` judges their figures against the specification (see Paper and fanout benches, in `doc/`). The benches hold the step near 10 ps through the first 1.28 ns of each vector and let it grow to 500 ps in the settled rest (see Paper and fanout benches, Step, in `doc/`). The hybrid's sizes were chosen on extracted netlists by `make sizing` (see FA_HYB22_X1, Sizing study, in `doc/`). In the `make test` run at commit bd3e9b8 the hybrid meets its worst-delay rows (208.1 ps against 220 ps at tt and 342.2 ps against 350 ps at ss) and its energy row (36.15 fJ against 38 fJ), both adders meet their area goal of 23 sites at 22 and 20 sites, and both miss their wiring goal of 15 fF (19.64 and 15.26 fF). What the plan still needs is listed in `signoff/pending`.

## Set-up and commands

A fresh clone needs two commands, run from its root with `PDK_ROOT` naming the folder that holds `ihp-sg13g2`:

```
make
make test
```

The first call checks the Debian packages that the build needs with `dpkg-query` and installs the missing ones with `apt-get` when it runs as root (otherwise it stops with one message that names them and the `apt-get install` line). It then creates `.venv` from `requirements.txt` with `/usr/bin/python3.11`, which takes the z3 headers and libz3 from the z3-solver wheel. The environment is made again only when `requirements.txt` is newer than it. `make` stops at once when `PDK_ROOT` is unset or holds no `ihp-sg13g2`, and `make test` stops at once when `signoff` is not on `PATH`.

In a fresh clone of commit efcfacf on 2026-12-23, with no `.venv`, `HOME` set to an empty folder, every Debian package already installed and `.ci/run` held to two cores with `taskset -c 0,1`, the Python environment took 17 s of wall time and `make test` took 979 s (29.3 CPU minutes). Within it, by the build files' times, the generator build, the twelve cells with their readback and their extraction took 65 s, characterisation 366 s (12.1 CPU minutes against the plan's 20), ctest, pytest, the platform and the add8 flow 135 s (the flow 52 s and 1.2 CPU minutes) and `signoff run` 413 s, of which the four planted faults took 211 s. The twelve paper and fanout runs took 280 s of ngspice CPU time, 4.7 core-minutes against the plan's 12 for spec benches, where the 20 ps step had taken 712 s in the two-core `.ci/run` of commit f58ae48. The whole `.ci/run` took 997 s, against the 50 minutes that the plan allows on two cores.

| command | what it does |
|---|---|
| `make` | installs what is missing, builds `slicegen`, draws every cell into `build/gds/` and `build/lef/`, and reads every GDS back against the kit's rule tables (`flow/readback.py`) |
| `make test` | builds the cells, the Liberty and the add8 block, runs ctest and pytest, then `signoff run signoff/omnislice.toml` and `signoff run signoff/add8.toml`, each whole |
| `make lib` | extracts each redrawn cell, and the kit's sg13g2_xor2_1 and sg13g2_mux2_1 for the benches, with `signoff extract`, runs each corner's drive search and every arc as make jobs, and writes `build/lib/` and `build/verilog/`; what is up to date is not simulated again |
| `make platform` | assembles the OpenROAD platform in `build/platform/omnislice/` from `platform/omnislice/`, the template's site, tracks, rails and tap distance, and the views just built |
| `make block` | runs add8 through OpenROAD-flow-scripts into `build/add8/` and copies `6_final.odb` and `6_final.gds` there for signoff's routed check |
| `make bench-time` | adds up the ngspice CPU time of the spec bench runs that the last `signoff run` left (`flow/bench_time.py`); `.ci/run` calls it after `make test` |
| `make views` | copies the LEF, Liberty and Verilog just built into the committed `lef/`, `lib/` and `verilog/` |
| `make widths` | searches each cell's least width and placement width from its least packing, `JOBS` pairs at once, and rewrites `cells/widths.toml` (outside CI, about 30 minutes for the adders on eight cores); `make wiring` must follow |
| `make wiring` | descends on each cell's wiring cost from its committed routing, `JOBS` cells at once, and rewrites `cells/wiring.toml` at each gain, which the build then routes under (outside CI, an hour or more for the adders; it can be stopped and run again, and it starts where it stopped) |
| `make sizing` | draws, extracts and benches each FA_HYB22_X1 sizing candidate of `cells/sizing.toml` in its own folder of `build/sizing/`, `JOBS` at once, then prints the choice and writes the table that the FA_HYB22_X1 notes give (outside CI, 9 min 25 s on eight cores at commit 6b9edb7) |
| `make packages`, `make venv` | the two set-up steps alone; `.ci/run` calls them to time each |

## Sign-off

`signoff` is a tool that the project needs. It judges what the project builds, the library through `signoff/omnislice.toml` (drc, abutment, lvs, pex, lef, original, the Liberty and spec checks and the planted faults) and add8 through `signoff/add8.toml` (its function, logic, timing, layout, DRC and LVS), and we write no check of our own that repeats one of its checks. Only `SIGNOFF PASS` on its last line is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending` with its reason. The specification's parts of the two configurations, `signoff/omnislice.limits.toml` and `signoff/add8.limits.toml`, are locked and must equal the owners' copies (`signoff lock`). add8's recorded figures are in `runs/signoff.csv`, which `signoff run signoff/add8.toml --record` rewrites after a change that moves them.

## Tools on the machine

- the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`
- `signoff`, Magic, Netgen, KLayout and ngspice (the drawn checks)
- OpenROAD and OpenROAD-flow-scripts (`$FLOW_HOME`), Yosys
- cmake, g++, pkg-config, libtomlplusplus-dev, libgtest-dev, googletest, nlohmann-json3-dev, python3.11, python3.11-venv and iverilog (the gate-level test of add8), which `make packages` installs (the list is `DEB_PACKAGES` in the Makefile)
- from PyPI, into `.venv`: z3-solver (headers and libz3 for `slicegen`), klayout, pytest and liberty-parser (`requirements.txt`)

## Layout

| folder | holds |
|---|---|
| `template/` | the bit-slice template |
| `cells/` | one CDL per cell, `widths.toml`, `wiring.toml` and `functions.toml` |
| `generator/` | `slicegen` sources, CMake and GoogleTest tests |
| `flow/` | Python: GDS readback, the ngspice runner and the whole-file writer, the schematic truth-table bench, the CI charge bench, characterisation with its job list, the Liberty and Verilog writers, the platform writer, the block report check, the bench sequence writer, the bench figures and the bench CPU time, their pytest tests with add8's gate-level test, and the cell drawing script |
| `lef/`, `lib/`, `verilog/` | committed LEF written by `slicegen`, and the Liberty and Verilog models from characterisation |
| `platform/omnislice/` | the OpenROAD platform's scripts; `flow/platform.py` adds the template's numbers when `make platform` assembles it |
| `blocks/add8/` | the add8 netlist, its testbench, SDC and flow settings |
| `benches/` | the paper and fanout decks that `signoff` runs, and the input sequence that they share |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | template notes, placer and router notes, characterisation, block and bench notes, and the design review table |
| `tests/cases/`, `tests/faults/` | our own test inputs and the planted faults |
