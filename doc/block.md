# The add8 block and the OpenROAD platform

add8 is the block in which our cells first route. It adds two 8-bit operands and a carry in with two ripple chains that run side by side. FA_HYB22_X1 computes A + B with its carry in tied low through TIELO, FA_MIR28_X1 computes A + B + 1 with its carry in tied high through TIEHI, and one MUX2_TG_X1 per sum bit and one for the carry out pick the chain by the real CI. Every input enters through BUF_X2, and every output leaves through INV_X1 and then INV_X4. The flow adds the TAPs and the fills, so the block holds every row cell of the library.

| port | width | direction | meaning |
|---|---|---|---|
| A, B | 8 | in | operands |
| CI | 1 | in | carry in, the select of the nine multiplexers |
| S | 8 | out | sum |
| CO | 1 | out | carry out |

The netlist `blocks/add8/add8.v` is structural and reaches the flow as `SYNTH_NETLIST_FILES`, so Yosys never rewrites it. Every net is held with `set_dont_touch` before the first database is written, port buffering, tie cloning and the later timing repairs are switched off, and every library cell is `DONT_USE_CELLS` for the block. The floorplan's own timing repair cannot be switched off, and with the ss corner's negative slack it once swapped the hybrid adder hyb6 for FA_MIR28_X1, whose function is the same. With no cell to choose, the 62 logic instances of the netlist are the 62 in the routed block, each with the master it was written with, and `make block-report` fails when one is missing or changed.

## Platform

`make platform` assembles `build/platform/omnislice/` from the scripts in `platform/omnislice/`, the LEF, Liberty and GDS just built, and two files that `flow/platform.py` writes from `template/slice.toml`. The kit's technology LEF, its KLayout technology and its layer map are read where they lie under `PDK_ROOT`.

| item | value | from |
|---|---|---|
| site | SliceSite, 0.48 by 4.20 um | template `[site]` |
| horizontal tracks | Metal1, Metal3, Metal5 at 0.42 um, first at 0.21 um in each row | template `[tracks.horizontal]` |
| vertical tracks | Metal2, Metal4 at 0.48 um on site centres | template `[tracks.vertical]` |
| rails | Metal1 followpins 0.44 um wide | template `[rails]` |
| taps | TAP as tap cell and endcap, every 40 sites along each pair of rows that share a well | template `[tap]` |
| straps | Metal4, 1.2 um wide in pairs at 19.2 um pitch | `pdn.tcl` |
| routing layers | Metal2 to Metal5 | `config.mk` |
| corners | tt and ss, each with its own Liberty (`CORNERS`, `TT_LIB_FILES`, `SS_LIB_FILES`) | `config.mk` |
| final report | a section for each corner appended to `6_finish.rpt` | `corner_report.tcl` |
| wire RC | per micron of a minimum-width wire, from the kit's Magic extraction rules at the nominal corner | `setRC.tcl` |

`make_tracks` lays tracks from the die origin, so `make_tracks.tcl` takes each offset from the core origin instead. The die edge then need not fall on the track grid. The tapcell script alternates the 40-site taps between neighbouring rows, which puts one every 40 sites along each well-sharing pair of rows, while the endcaps put a TAP at both ends of every row. In the routed block each row holds taps at sites 0 and 94 and at 40 or 80 or both, 32 TAPs in all.

The library has no antenna diode, so antenna repair is skipped. The detailed router runs with `-no_pin_access` and takes the access points that global routing computed, because pin access of the two adders is most of the flow's time.

## Floorplan and results

The die is 55.68 by 50.40 um, and the core starts 10 sites and one row in from each edge, which leaves room for the pins and for the NWell past the row ends. Its 10 rows of 96 sites hold 564 sites of logic (59 %), and 628 with the 32 TAPs of two sites each (65 %).

These figures come from the make test run at commit bd3e9b8, whose `make block` ran with JOBS at 8, with the tt and ss Liberty of that run and the flow's own parasitic estimates, and the slack and checks from that run's final report as `make block-report` read it.

| figure | value |
|---|---|
| instances | 208: 62 logic, 32 TAP and 114 fills |
| wire length | 812 um (Metal2 351, Metal3 390, Metal4 70) |
| detailed-route violations | 5 after the first iteration, 1 after the second, 2 after the third and 0 after the fourth |
| worst setup slack, tt | +1.061 ns against the 5 ns virtual clock |
| worst setup slack, ss | -0.805 ns: the path from A[0] runs through buf_a0, the eight hybrid carries (hyb0 from A, hyb1 to hyb7 from CI) of 0.42 to 0.56 ns each, sel_co, inv_co and drv_co, and reaches CO at 5.305 ns against 4.50 ns |
| worst hold slack, tt and ss | +1.397 and +1.652 ns |
| max-slew and max-capacitance violations | none at tt or ss |
| flow time | 49 s of wall time and 1.5 CPU minutes (1 min 18.8 s user and 8.8 s system) with eight cores |

In the make test run at commit bd3e9b8, `make block-report` found the ss slack pending in `signoff/pending` as `todo:timing:add8:ss`. add8 keeps its 5 ns clock, and the pass-chain derate is not in its SDC yet, so the real ss figure is worse still (design review row 34). BUF_X2 on CI drives the nine multiplexer selects within the 230 fF (tt) and 150 fF (ss) that its own drive allows in that run.

## Final report

`corner_report.tcl` runs after the flow's own final report and appends one section for each corner in `CORNERS`: the worst setup and hold slack in ns, the max-slew and max-capacitance violation counts, and the violator tables that OpenSTA's `report_check_types` gives for that corner alone. The flow's own sections give the worse of the two corners. `flow/block_report.py` reads those sections and fails on any violation, on a missing corner or a line it cannot read, on a negative setup slack without its `todo:timing:add8:CORNER` row in `signoff/pending` (or such a row over a slack that is not negative), and on an instance of `add8.v` that is missing from `6_final.v` or has another master there. `make test` runs it right after `make block`.

The report's `report_power` gives zero for ss. OpenSTA does the same with the kit's own typical and slow libraries read as two corners on a two-inverter netlist, while our slow Liberty read alone gives 56 uW for add8, so we take it as OpenSTA's handling of the second corner and not as a fault of the Liberty.

`signoff run signoff/omnislice.toml` in the make test run at commit bd3e9b8 passed the routed check: KLayout DRC of the merged GDS with no violation, LVS with 654 devices matched, and each of the 12 row cells found in the block as now drawn. The block's timing, antennas and density are not judged by signoff.

The flow's final report runs no IR-drop analysis on this platform, because the platform has no OpenRCX rules. A separate `analyze_power_grid` run on the `6_final.odb` of commit 01bd569's build, with the tt Liberty, placement parasitics and the default switching activity (81 uW in all), gave a worst static drop of 55 uV on VDD and 53 uV on VSS. Its script is not kept in the repository, so the figure is a one-off that backs the strap pitch in `pdn.tcl` and is not repeated by CI.

## Gate-level test

`flow/tests/test_add8_gatesim.py` compiles `add8.v` with the cells' Verilog models in Icarus and runs `blocks/add8/add8_tb.v`, which applies 64 fixed operand pairs with each CI and 200 random vectors from seed 1 and compares S and CO with A + B + CI. A copy of the netlist with D0 and D1 of the sel3 multiplexer exchanged, which the test writes itself, must fail it with errors in S[3] alone.
