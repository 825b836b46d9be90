# The add8 block and the OpenROAD platform

add8 is the block in which our cells first route. It adds two 8-bit operands and a carry in with two ripple chains that run side by side. FA_HYB22_X1 computes A + B with its carry in tied low through TIELO, FA_MIR28_X1 computes A + B + 1 with its carry in tied high through TIEHI, and one MUX2_TG_X1 per sum bit and one for the carry out pick the chain by the real CI. Every input enters through BUF_X2, and every output leaves through INV_X1 and then INV_X4. The flow adds the TAPs and the fills, so the block holds every row cell of the library.

| port | width | direction | meaning |
|---|---|---|---|
| A, B | 8 | in | operands |
| CI | 1 | in | carry in, the select of the nine multiplexers |
| S | 8 | out | sum |
| CO | 1 | out | carry out |

The netlist `blocks/add8/add8.v` is structural and reaches the flow as `SYNTH_NETLIST_FILES`, so Yosys never rewrites it. Every net is held with `set_dont_touch` before the first database is written, port buffering, tie cloning and the later timing repairs are switched off, and every library cell is `DONT_USE_CELLS` for the block. The floorplan's own timing repair cannot be switched off, and with the ss corner's negative slack it once swapped the hybrid adder hyb6 for FA_MIR28_X1, whose function is the same. With no cell to choose, the 62 logic instances of the netlist are the 62 in the routed block, each with the master it was written with, which signoff's equiv and rtl checks of the block confirm (Sign-off of the block).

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
| corners | tt and ss, each with our Liberty and the kit's Liberty of that corner (`CORNERS`, `TT_LIB_FILES`, `SS_LIB_FILES`); every kit cell is dont_use, because the kit's Liberty is read only for the SDC's driving cell | `config.mk` |
| final report | a section for each corner appended to `6_finish.rpt` | `corner_report.tcl` |
| wire RC | per micron of a minimum-width wire, from the kit's Magic extraction rules at the nominal corner | `setRC.tcl` |

`make_tracks` lays tracks from the die origin, so `make_tracks.tcl` takes each offset from the core origin instead. The die edge then need not fall on the track grid. The tapcell script alternates the 40-site taps between neighbouring rows, which puts one every 40 sites along each well-sharing pair of rows, while the endcaps put a TAP at both ends of every row. In the routed block each row holds taps at sites 0 and 94 and at 40 or 80 or both, 32 TAPs in all.

The library has no antenna diode, so antenna repair is skipped. The detailed router runs with `-no_pin_access` and takes the access points that global routing computed, because pin access of the two adders is most of the flow's time.

## Floorplan and results

The die is 55.68 by 50.40 um, and the core starts 10 sites and one row in from each edge, which leaves room for the pins and for the NWell past the row ends. Its 10 rows of 96 sites hold 564 sites of logic (59 %), and 628 with the 32 TAPs of two sites each (65 %).

## Constraints

`blocks/add8/constraint.sdc` is read by the flow and by signoff alike, so the flow's repairs see the constraints that the block is judged by. They follow the block's locked specification in `signoff/add8.limits.toml`.

| item | value |
|---|---|
| clock | vclk, virtual, 5 ns |
| uncertainty | 0.1 ns setup, 0.05 ns hold |
| derates | 5 % early and late, on cell and net delays |
| input and output delays | 0 ns (-min) and 0.5 ns (-max) against vclk |
| driving cell | the kit's sg13g2_buf_2 on every input, both edges |
| load | 10 fF on every output |

The port budgets count from the mean clock arrival at the registers. add8 has none, and signoff's `at_mean_arrival` stops on a virtual clock that reaches no register, so the delays are given against vclk itself. The pass-chain derate is not in the SDC yet (design review row 34).

## Sign-off of the block

`signoff run signoff/add8.toml` judges add8 as a block of its own, after the library's run in `make test`. Our views stand in for the kit's platform: the LEF of every cell after the kit's technology LEF, our GDS and CDL, our Verilog models for simulation and our Liberty as each corner's extra library. `designs/add8.json` names the structural netlist as the design, the synthesised netlist that the flow keeps, the SDC and the testbench. `runs/signoff.csv` holds the block's recorded figures, which every run must repeat within 2 %.

The testbench `blocks/add8/add8_tb.v` runs under Verilator with `+exhaustive`. It applies the 64 fixed operand pairs with each CI, 200 random vectors from seed 1 and then all 131,072 codes of A, B and CI, compares S and CO with A + B + CI, and ends with BENCH PASS. signoff runs it on the netlist, on the synthesised netlist and on the final netlist (gatesim), and for each of its mutants.

The figures below are from `signoff run signoff/add8.toml` in the `.ci/run` of a fresh clone of commit 4f6dd73 (eight cores, SIGNOFF OPEN with 21 checks passed), with the flow's figures from the same run's `make block`.

| figure | value |
|---|---|
| instances | 62 logic and 32 TAPs, 65.4 % of the core |
| wire length | 812.6 um (Metal2 351.4, Metal3 390.3, Metal4 71.0), 220 vias, no router violation |
| detailed-route violations in the flow | 5 after the first iteration, 1 after the second, 2 after the third and 0 after the fourth |
| setup slack, typ_1p20V_25C | +1.291 ns against the 5 ns virtual clock |
| setup slack, slow_1p08V_125C | -0.370 ns, A[0] to S[7] (4.770 ns against 4.400 ns) |
| hold slack, typ_1p20V_25C and slow_1p08V_125C | +0.274 and +0.488 ns |
| fast_1p32V_m40C | no path timed, because our cells have no Liberty there |
| power, typical corner, exhaustive workload | 0.058 mW, with a static drop of 0.12 mV (0.01 % of VDD) |
| bench, gatesim, coverage, mutants | pass: 97.9 % of the named bits toggle, and every drawn mutant is caught |
| drc and lvs of the block | no DRC marker; opens, shorts, ports and devices match |
| flow time | 50 s of wall time, 1 min 18.0 s user and 8.6 s system CPU |
| sign-off time | 21 s of wall time, 1 min 46.6 s user and 13.5 s system CPU, in a run of the same commit's build on this machine's eight cores |

What fails stands in `signoff/pending` under signoff's keys:
- Setup at slow_1p08V_125C, by 0.370 ns on A[0] to S[7] (`add8:slack:output_setup/func/slow_1p08V_125C`). The path runs through BUF_X2, seven FA_HYB22_X1 carries of 0.43 to 0.49 ns each, hyb7 S, sel7, inv_s7 and drv_s7.
- Every item of the fast corner, because our cells are characterised at tt and ss only (`add8:slack:setup/func/fast_1p32V_m40C`, the same for hold, `add8:corners:cells/func` and `add8:constrained:views`).
- antenna, because our LEF gives no ANTENNAGATEAREA or ANTENNADIFFAREA on any pin.
- crossings, which stops on a design without a register. The row starts with 'tool:', and `test_add8_holds_no_register` in `flow/tests/test_add8_gatesim.py` stands in for it.
- lvs inside/CELL, which extracts each of our cells alone. Our cells have no well or substrate tie of their own, so their bulks float there against the VDD and VSS bulk of the CDL. The row starts with 'tool:'. The block's opens, shorts, ports and devices items pass, and the library's lvs (each cell beside a TAP) and routed check pass in the same `make test`.

The flow's own final report times placement-estimated wiring and gives other slack (+0.79 ns at tt and -1.18 ns at ss in the same run), so it is not the block's figure. Each corner's section is still appended to it by `corner_report.tcl`.

## Final report

`corner_report.tcl` runs after the flow's own final report and appends one section for each corner in `CORNERS`: the worst setup and hold slack in ns, the max-slew and max-capacitance violation counts, and the violator tables that OpenSTA's `report_check_types` gives for that corner alone. The flow's own sections give the worse of the two corners. Nothing of ours reads them, because signoff times the block itself.

The report's `report_power` gives zero for ss. OpenSTA does the same with the kit's own typical and slow libraries read as two corners on a two-inverter netlist, while our slow Liberty read alone gives 56 uW for add8, so we take it as OpenSTA's handling of the second corner and not as a fault of the Liberty.

`signoff run signoff/omnislice.toml` in the make test run at commit bd3e9b8 passed the routed check: KLayout DRC of the merged GDS with no violation, LVS with 654 devices matched, and each of the 12 row cells found in the block as now drawn. The block's own configuration judges its timing and antennas (Sign-off of the block). Density is not checked by either.

The flow's final report runs no IR-drop analysis on this platform, because the platform has no OpenRCX rules. A separate `analyze_power_grid` run on the `6_final.odb` of commit 01bd569's build, with the tt Liberty, placement parasitics and the default switching activity (81 uW in all), gave a worst static drop of 55 uV on VDD and 53 uV on VSS. Its script is not kept in the repository, so the figure is a one-off that backs the strap pitch in `pdn.tcl` and is not repeated by CI.

## Gate-level test

`flow/tests/test_add8_gatesim.py` compiles `add8.v` with the cells' Verilog models in Icarus and runs `blocks/add8/add8_tb.v`, which applies 64 fixed operand pairs with each CI and 200 random vectors from seed 1 and compares S and CO with A + B + CI. A copy of the netlist with D0 and D1 of the sel3 multiplexer exchanged, which the test writes itself, must fail it with errors in S[3] alone. Unlike signoff's gate simulation, which has no cell delay, this run keeps the specify delays of our Verilog models in force, so it tests those views too. The same file holds `test_add8_holds_no_register`, which stands in for signoff's crossings check.
