# Characterisation

We characterise the netlist that `signoff extract` writes from each built GDS (`build/extracted/CELL.spice`), with the kit's `cornerMOSlv.lib` section and the corner values of the locked limits file. `make lib` runs the whole chain, and `make views` copies the results into the committed `lib/` and `verilog/`. Extraction and every job are file targets, so a second `make lib`, or `make block` after it, simulates nothing unless a cell was redrawn or the characterisation code changed. slicegen leaves a GDS whose bytes did not change with its old time for the same reason.

| step | script | writes |
|---|---|---|
| job list | `flow/char_jobs.py`, from `cells/functions.toml` | `build/char/jobs.mk`, one make rule a job |
| drive search | `flow/characterize.py --drive` | `build/char/CELL/CORNER/drive.json` |
| timing arc | `flow/characterize.py` | `build/char/CELL/CORNER/ARC/table.json` |
| pin measures | `flow/characterize.py --measure` | `build/char/CELL/CORNER/pins.json` |
| Liberty | `flow/liberty.py` | `build/lib/omnislice_{typ_1p20V_25C,slow_1p08V_125C}.lib` |
| Verilog | `flow/verilog.py` | `build/verilog/CELL.v` |

## Timing arcs

A job is one arc of one cell at one corner. It runs one ngspice process with `set num_threads=1` that sweeps the 7 by 7 grid, so the models load once. Each grid point alters the output load and the input waveforms in place with `alter` and runs its own transient, because a `reset` between points would read the netlist and the models again. Input slews run from 10 to 640 ps, each the double of the last. The input is a straight ramp whose 20 to 80 % time is the table's slew, delay is taken at 50 % and output slew at 20 to 80 %. The print step is 1 ps and the largest internal step 4 ps. On two arcs tried against a fixed 1 ps step (INV_X1 A rise at tt, FA_HYB22_X1 A rise to S at ss), no table entry moved by more than 0.34 ps.

A point ends as soon as the cell has settled, which ngspice's `stop` does with three conditions that must all hold: the output within 5 % of VDD of its final rail, the VDD current below 10 uA either way, and the run at least two steps short of its window. The window (ramp, 0.5 ns and 30 kohm times the load) is only an upper bound, and a point whose output has not reached the other rail within 10 % of VDD by its end stops the job. A stop met on the last step of a window leaves ngspice paused, and the next point's run then ends at its first step, which is why the last two steps are kept free of it.

Arcs come from the functions. Every input, every output and every state of the other inputs in which the output depends on that input is an arc, for both input edges. That is 2 arcs a corner for INV_X1, INV_X4 and BUF_X2, 12 for MUX2_TG_X1 and 36 for each adder. TIEHI and TIELO have no input, so they have no arcs, and their only figure is leakage in their one state. The Liberty has one timing group for each state with `when`, and a default group that carries the state with the largest delay at the table centre.

## Drive and load index

Every output has its own load index. It runs geometrically in seven points from 1 fF to the output's max_capacitance, kept to three digits with the top exact. max_capacitance is the largest load at which, with an 80 ps input, the slew that the stage adds (output slew less input slew) stays within max_transition, which is the top of the slew index (640 ps) and is stated as default_max_transition in the header. The whole output slew is not used, because a pass output's slew follows its input's, so a 640 ps input would leave S and CO of FA_HYB22_X1 and Y of MUX2_TG_X1 no load at all.

The drive job of a cell and corner finds that load for every arc at once. Its first deck runs each arc at 16 and 64 fF, and each later deck moves each unsettled arc along the secant through its last two points, aiming 0.5 % below the limit. An arc is done when its added slew lies within 1 % below the limit, and the search gives up after eight decks. The least load over an output's arcs, rounded down to two digits, is its max_capacitance. `flow/liberty.py` then checks each table against it: its largest load must equal the max_capacitance, and at that load the 80 ps row must add no more than 640 ps.

| output | max_capacitance, tt | max_capacitance, ss | set by (tt) |
|---|---|---|---|
| INV_X1 Y | 110 fF | 75 fF | A fall |
| INV_X4 Y | 470 fF | 300 fF | A fall |
| BUF_X2 Y | 230 fF | 150 fF | A rise |
| MUX2_TG_X1 Y | 120 fF | 79 fF | D1 rise with D0 = 0, S = 1 |
| FA_HYB22_X1 S | 56 fF | 30 fF | A rise with B = 1, CI = 0 |
| FA_HYB22_X1 CO | 56 fF | 32 fF | B rise with A = 1, CI = 0 |
| FA_MIR28_X1 S | 110 fF | 74 fF | B rise with A = 1, CI = 1 |
| FA_MIR28_X1 CO | 110 fF | 75 fF | A rise with B = 1, CI = 0 |

MUX2_TG_X1 Y reaches more load than INV_X1 because its data arcs are charged through the TG from an ideal source, so the stage itself adds little. A real driver of D0 and D1 carries the rest, which the pass-chain derate is to state.

## Internal power and pin measures

Each arc job also measures, at every grid point, the charge drawn from VDD from the start of the ramp to the end of the point, less the leakage of the first state over the same time. Internal energy is that charge times VDD, less the energy that charged the load where the supply charged it. The supply is taken to charge the load when, along the centre row, a heavier load raises the charge by more than half of C times VDD. The load's share is C times VDD times the output's swing up to the end of the point, so the 5 % that a point leaves unsettled counts on neither side. A pass output is charged by its input's source, and nothing is taken off. Liberty gives one internal_power group for each related pin with `rise_power` and `fall_power` tables on the output's own grid, each point being the largest over the side states and input edges that give that output edge.

| figure | how |
|---|---|
| pin capacitance | charge drawn from the input source over swing, every output at 1 fF, for each input edge the largest over side states; `capacitance` is the larger of `rise_capacitance` and `fall_capacitance` |
| leakage | VDD times the supply current at the DC operating point, in every input state |
| internal energy | a 7 by 7 table for each related pin and output edge, from the timing runs as above |

Energies can come out negative, because a rising input pushes charge back into VDD through the gate and junction capacitances. They are written as measured.

## Against the fixed window

The early stop and the in-place `alter` must not move the tables. Every one of the 180 timing jobs was run with this method on the landed 1 to 64 fF grid and compared with the same jobs run by the landed method (`make lib JOBS=8` at commit adb0621) on the same machine on 2026-12-23. Of the 17,640 delay and slew entries, the largest change was 0.001 ps (FA_HYB22_X1 A rise to S with B = 0 and CI = 0 at ss, and FA_MIR28_X1 A fall to S with B = 0 and CI = 0 at ss).

## Checks of our own

| figure | second figure | agreement |
|---|---|---|
| INV_X1 delay and slew, tt | a direct ngspice run written in the test | within 2 % |
| INV_X1 internal energy, tt, both output edges at 1, 8 and 64 fF | a direct run over a fixed 2 ns window, less C VDD^2 where the output rises | within 5 % or 0.05 fJ |
| INV_X1 internal energy at 40 ps and 1 fF | C VDD^2 of its switched capacitance: 2.06 fJ | 2.48 fJ, test bound a factor of 1.5 |
| INV_X1 max_capacitance, tt | direct runs at 110 fF and at 1.25 times that | 587.5 ps and 752.1 ps added to the 80 ps input |
| INV_X1 pin capacitance | gate area times the kit's oxide capacitance, plus wiring: 3.50 fF | 2.81 fF measured, 20 % low, test bound 35 % |
| INV_X1 pin capacitance by edge | a direct run of each edge alone | 2.807 against 2.813 fF rising and 2.801 against 2.812 fF falling |
| INV_X1 leakage | a separate DC run | equal to 3 digits |
| FA_HYB22_X1 CI capacitance by edge | `doc/fa_hyb22.md` at 1 fF on S plus 3.25 fF of wiring: 12.35 fF rising and 9.65 fF falling | 12.68 and 8.85 fF, test bound 15 %, so a swapped edge fails |

These figures come from `pytest flow/tests/test_characterize.py flow/tests/test_pin_measures.py` on 2026-12-23. The INV_X1 edges differ by 0.2 %, so only the adder's CI can show a swapped edge. signoff's arcs check then passed all 561 items at tt and ss, capacitance and energy included (`signoff run signoff/omnislice.toml --only logic,liberty,arcs,rebuilt` on 2026-12-23).

## Results

`make lib JOBS=8` on 2026-12-23 in `/work/main` ran 196 jobs and 16 drive searches in 112 s of wall time and 14.0 CPU minutes. The landed method took 201 s and 24.5 CPU minutes for the same cells on the same machine that day. In the two-core `.ci/run` of commit 0930a1a, characterisation took 369 s and 12.2 CPU minutes, against 919 s and 30.4 CPU minutes for the landed method in the two-core run of commit 24b1b14.

| cell | slowest centre delay, tt (ss) | pin capacitance rise / fall, tt |
|---|---|---|
| INV_X1 | 90 ps (111 ps), A fall to Y | A 2.82 / 2.81 fF |
| INV_X4 | 69 ps (82 ps), A fall to Y | A 10.62 / 10.61 fF |
| BUF_X2 | 116 ps (159 ps), A fall to Y | A 2.52 / 2.52 fF |
| MUX2_TG_X1 | 107 ps (146 ps), S fall to Y | D0 5.71 / 5.71, D1 4.94 / 4.93, S 6.75 / 6.73 fF |
| FA_HYB22_X1 | 260 ps (396 ps), A rise to S | A 20.82 / 11.83, B 24.66 / 24.63, CI 12.76 / 9.02 fF |
| FA_MIR28_X1 | 311 ps (475 ps), B fall to S with A = 0, CI = 1 | A 12.94 / 12.80, B 14.74 / 14.39, CI 13.27 / 13.23 fF |

The centre point is 80 ps of input slew and the fourth load of each output's index, which is no longer the same load in every cell (10.5 fF for INV_X1 at tt, 7.5 fF for FA_HYB22_X1 S). The hybrid's A and B draw more than the mirror's because they reach the outputs through pass devices, which is what the plan's FA_HYB22_X1 section expects.

TIEHI and TIELO leak 25.4 pW at tt and 5.7 pW at ss. In their one state no device has a drain-source voltage, so we read the figure as gate current, which would explain why it falls at the ss corner's lower supply despite the higher temperature. No run separates the two.

## Not done

- Datasheets, the pass-chain derate and the FA_HYB22_X1 CI capacitance against the S load are not written.
