# Omnislice

Omnislice is a datapath cell library for the IHP SG13G2 process. Its cells are pitch-matched bit slices (ripple and carry-select adders and their support cells) that are placed beside sg13g2_stdcell logic. Every cell is drawn by our own generator, `slicegen`, on one bit-slice template (`template/slice.toml`), and every cell must be clean in the kit's DRC and LVS, abut its neighbours and route in an OpenROAD block.

The first landing holds the template, the generator core, INV_X1, TAP and the fills FILL1, FILL2 and FILL4. What the plan still needs is listed in `signoff/pending`.

## Commands

| command | what it does |
|---|---|
| `make` | builds `slicegen`, draws every cell into `build/gds/` and `build/lef/`, and reads every GDS back against the kit's rule tables (`flow/readback.py`) |
| `make test` | builds what is missing, runs ctest and pytest, then `signoff run signoff/omnislice.toml` whole |
| `make views` | copies the LEF just built into the committed `lef/` |

The test command is `make test`. `.ci/run` installs the Debian packages and the Python environment first and then calls it.

## Sign-off

`signoff` is a tool that the project needs. It judges what the project builds (drc, abutment, lvs, pex, lef, original, the Liberty and spec checks and the planted faults), and we write no check of our own that repeats one of its checks. Only `SIGNOFF PASS` on its last line is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending` with its reason. The specification's part of the configuration, `signoff/omnislice.limits.toml`, is locked and must equal the owners' copy (`signoff lock`).

## Tools on the machine

- the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`
- `signoff`, Magic, Netgen, KLayout and ngspice (the drawn checks)
- OpenROAD and OpenROAD-flow-scripts (`$FLOW_HOME`), Yosys
- cmake, g++, libtomlplusplus-dev, libgtest-dev, nlohmann-json3-dev and python3.11, which `.ci/run` installs
- from PyPI, into `.venv`: z3-solver (headers and libz3 for `slicegen`), klayout, pytest and liberty-parser (`requirements.txt`)

## Layout

| folder | holds |
|---|---|
| `template/` | the bit-slice template |
| `cells/` | one CDL per cell and `widths.toml` |
| `generator/` | `slicegen` sources, CMake and GoogleTest tests |
| `flow/` | Python: GDS readback with its pytest tests, and the cell drawing script |
| `lef/` | committed LEF written by `slicegen` |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | template notes and the design review table |
| `tests/cases/`, `tests/faults/` | our own test inputs and the planted faults |
