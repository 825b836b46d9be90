# Characterisation

We characterise the netlist that `signoff extract` writes from each built GDS (`build/extracted/CELL.spice`), with the kit's `cornerMOSlv.lib` section and the corner values of the locked limits file. `make lib` runs the whole chain, and `make views` copies the results into the committed `lib/` and `verilog/`.

| step | script | writes |
|---|---|---|
| job list | `flow/char_jobs.py`, from `cells/functions.toml` | `build/char/jobs.mk`, one make rule a job |
| timing arc | `flow/characterize.py` | `build/char/CELL/CORNER/ARC/table.json` |
| pin measures | `flow/characterize.py --measure` | `build/char/CELL/CORNER/pins.json` |
| Liberty | `flow/liberty.py` | `build/lib/omnislice_{typ_1p20V_25C,slow_1p08V_125C}.lib` |
| Verilog | `flow/verilog.py` | `build/verilog/CELL.v` |

## Timing arcs

A job is one arc of one cell at one corner. It runs one ngspice process with `set num_threads=1` and sweeps the 7 by 7 grid inside it with `alterparam`, so the models load once. Input slews run from 10 to 640 ps and loads from 1 to 64 fF, each the double of the last. The input is a straight ramp whose 20 to 80 % time is the table's slew, delay is taken at 50 % and output slew at 20 to 80 %. The print step is 1 ps and the largest internal step 4 ps. On two arcs tried against a fixed 1 ps step (INV_X1 A rise at tt, FA_HYB22_X1 A rise to S at ss), no table entry moved by more than 0.34 ps. Each point runs until its output must have settled (ramp, 0.5 ns and 30 kohm times the load), and a point whose output has not reached the other rail within 10 % of VDD stops the job.

Arcs come from the functions. Every input, every output and every state of the other inputs in which the output depends on that input is an arc, for both input edges. That is 2 arcs a corner for INV_X1, INV_X4 and BUF_X2, 12 for MUX2_TG_X1 and 36 for each adder. TIEHI and TIELO have no input, so they have no arcs, and their only figure is leakage in their one state. The Liberty has one timing group for each state with `when`, and a default group that carries the state with the largest delay at the table centre.

## Pin measures

| figure | how |
|---|---|
| pin capacitance | charge drawn from the input source over swing, largest over side states and both edges, every output at 1 fF |
| leakage | VDD times the supply current at the DC operating point, in every input state |
| internal energy | supply energy over each output edge at 80 ps and 1 fF, less leakage, and less the load's C VDD^2 where the supply charged it |

Energies can come out negative, because a rising input pushes charge back into VDD through the gate and junction capacitances. They are written as measured.

## Checks of our own

| figure | second figure | agreement |
|---|---|---|
| INV_X1 delay and slew, tt | a direct ngspice run written in the test | within 2 % |
| INV_X1 pin capacitance | gate area times the kit's oxide capacitance, plus wiring: 3.50 fF | 2.81 fF measured, 20 % low, test bound 35 % |
| INV_X1 leakage | a separate DC run | equal to 3 digits |
| INV_X1 energy | C VDD^2 of its switched capacitance: 2.06 fJ | 2.52 fJ, test bound a factor of 1.5 |
| FA_HYB22_X1 CI capacitance | `doc/fa_hyb22.md` at 1 fF on S plus 3.25 fF of wiring: 12.35 fF | 12.69 fF, test bound 15 % |

These figures come from `pytest flow/tests/test_characterize.py flow/tests/test_pin_measures.py` on 2026-12-23.

## Results

With the four support cells, `make char` has 196 jobs. Its run on 2026-12-23 with `JOBS=5`, beside two other flows on the same machine, took 258 s and 20.4 CPU minutes, of which the support cells' 16 jobs are a small share. signoff's logic, liberty, arcs and rebuilt checks then passed for every cell at both corners (`signoff run signoff/omnislice.toml --only logic,liberty,arcs,rebuilt`).

| cell | slowest centre delay, tt (ss) | pin capacitance, tt |
|---|---|---|
| INV_X1 | 79 ps (106 ps), A fall to Y | A 2.82 fF |
| INV_X4 | 51 ps (67 ps), A fall to Y | A 10.6 fF |
| BUF_X2 | 103 ps (146 ps), A fall to Y | A 2.52 fF |
| MUX2_TG_X1 | 100 ps (142 ps), S fall to Y | D0 5.71, D1 4.94, S 6.75 fF |
| FA_HYB22_X1 | 264 ps (429 ps), A rise to S with B = 1, CI = 0 | A 20.8, B 24.7, CI 12.8 fF |
| FA_MIR28_X1 | 300 ps (471 ps), B fall to S with A = 0, CI = 1 | A 12.9, B 14.7, CI 13.3 fF |

TIEHI and TIELO leak 25.4 pW at tt and 5.7 pW at ss. In their one state no device has a drain-source voltage, so we read the figure as gate current, which would explain why it falls at the ss corner's lower supply despite the higher temperature. No run separates the two.

The centre point is 80 ps of input slew and 8 fF of load. The hybrid's A and B draw more than the mirror's because they reach the outputs through pass devices, which is what the plan's FA_HYB22_X1 section expects.

## Not done

- Datasheets, the pass-chain derate and the FA_HYB22_X1 CI capacitance against the S load are not written.
- Pin capacitance does not separate the edges, and only one input slew and load is used for energy.
