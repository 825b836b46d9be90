# Characterisation

We characterise the netlist that `signoff extract` writes from each built GDS (`build/extracted/CELL.spice`), with the kit's `cornerMOSlv.lib` section and the corner values of the locked limits file. The slow corner is 1.08 V at 125 C. No cell is characterised at 1.08 V and -40 C, where FA_HYB22_X1 is slower than at the slow corner, so the slow Liberty does not bound that end. `make lib` runs the whole chain, and `make views` copies the results into the committed `lib/` and `verilog/`. Extraction and every job are file targets, so a second `make lib`, or `make block` after it, simulates nothing unless a cell was redrawn or the characterisation code changed. slicegen leaves a GDS whose bytes did not change with its old time for the same reason.

| step | script | writes |
|---|---|---|
| job list | `flow/char_jobs.py`, from `cells/functions.toml` | `build/char/jobs.mk`, one make rule a job |
| drive search | `flow/characterize.py --drive` | `build/char/CELL/CORNER/drive.json` |
| timing arc | `flow/characterize.py` | `build/char/CELL/CORNER/ARC/table.json` |
| pin measures | `flow/characterize.py --measure` | `build/char/CELL/CORNER/pins.json` |
| Liberty | `flow/liberty.py` | `build/lib/omnislice_{typ_1p20V_25C,slow_1p08V_125C}.lib` |
| Verilog | `flow/verilog.py` | `build/verilog/CELL.v` |

## Timing arcs

A job is one arc of one cell at one corner. It runs one ngspice process with `set num_threads=1` that sweeps the 7 by 7 grid, so the models load once. Each grid point alters the output load and the input waveforms in place with `alter` and runs its own transient, because a `reset` between points would read the netlist and the models again. Input slews run from 10 to 640 ps, each the double of the last. The input is a straight ramp whose 20 to 80 % time is the table's slew, delay is taken at 50 % and output slew at 20 to 80 %. The cell's other output is left unloaded. The print step is 1 ps and the largest internal step 4 ps. On two arcs tried against a fixed 1 ps step (INV_X1 A rise at tt, FA_HYB22_X1 A rise to S at ss), no table entry moved by more than 0.34 ps.

A point ends as soon as the cell has settled, which ngspice's `stop` does with three conditions that must all hold: the output within 5 % of VDD of its final rail, the VDD current below 10 uA either way, and the run at least two steps short of its window. The window (ramp, 0.5 ns and 30 kohm times the load) is only an upper bound, and a point whose output has not reached the other rail within 10 % of VDD by its end stops the job. A stop met on the last step of a window leaves ngspice paused, and the next point's run then ends at its first step, which is why the last two steps are kept free of it.

Arcs come from the functions. Every input, every output and every state of the other inputs in which the output depends on that input is an arc, for both input edges. That is 2 arcs a corner for INV_X1, INV_X4 and BUF_X2, 12 for MUX2_TG_X1 and 36 for each adder. TIEHI and TIELO have no input, so they have no arcs, and their only figure is leakage in their one state. The Liberty has one timing group for each state with `when`, and a default group that carries the state with the largest delay at the table centre.

## Drive and load index

Every output has its own load index. It runs geometrically in seven points from 1 fF to the output's max_capacitance, kept to three digits with the top exact. max_capacitance is the largest load at which, with an 80 ps input, the slew that the stage adds (output slew less input slew) stays within max_transition, which is the top of the slew index (640 ps) and is stated as default_max_transition in the header. The whole output slew is not used, because a pass output's slew follows its input's, so a 640 ps input would leave S and CO of FA_HYB22_X1 and Y of MUX2_TG_X1 no load at all.

The drive job of a cell and corner finds that load for every arc at once. Its first deck runs each arc at 16 and 64 fF, and each later deck moves each unsettled arc along the secant through its last two points, aiming 0.5 % below the limit. An arc is done when its added slew lies within 1 % below the limit, and the search gives up after the first deck and eight more. The least load over an output's arcs, rounded down to two digits, is its max_capacitance. `flow/liberty.py` then checks each table against it: its largest load must equal the max_capacitance, and at that load the 80 ps row must add no more than 640 ps. The limits below are those of the make test run at commit bd3e9b8.

| output | max_capacitance, tt | max_capacitance, ss | set by (tt) |
|---|---|---|---|
| INV_X1 Y | 110 fF | 75 fF | A fall |
| INV_X4 Y | 470 fF | 300 fF | A fall |
| BUF_X2 Y | 230 fF | 150 fF | A rise |
| MUX2_TG_X1 Y | 120 fF | 79 fF | D1 rise with D0 = 0, S = 1 |
| FA_HYB22_X1 S | 60 fF | 36 fF | B rise with A = 0, CI = 0 |
| FA_HYB22_X1 CO | 57 fF | 34 fF | A rise with B = 1, CI = 0 |
| FA_MIR28_X1 S | 110 fF | 74 fF | B rise with A = 1, CI = 1 |
| FA_MIR28_X1 CO | 110 fF | 74 fF | A rise with B = 1, CI = 0 |

MUX2_TG_X1 Y reaches more load than INV_X1 because its data arcs are charged through the TG from an ideal source, so the stage itself adds little. A real driver of D0 and D1 carries the rest, which the pass-chain derate is to state.

## Internal power and pin measures

Internal energy is the energy that the cell's own VDD supply delivers. Each arc job measures, at every grid point, the charge that the VDD source gives from the start of the ramp to the end of the point, less the leakage of the first state over the same time, and multiplies it by VDD. Where VDD charged the load, the load's energy is taken off. VDD is taken to charge the load when, along the centre row, a heavier load raises the charge by more than half of C times VDD. The load's share is C times VDD times the output's swing up to the end of the point, so the 5 % that a point leaves unsettled counts on neither side. Liberty gives one internal_power group for each related pin with `rise_power` and `fall_power` tables on the output's own grid, each point being the largest over the side states and input edges that give that output edge.

A pass output takes its load charge from the input's source through the TG, not from VDD. Nothing is taken off for it, and the figure holds only what the cell exchanges with VDD. The driver's charge is not in the cell's internal power. When D0 of MUX2_TG_X1 rises to Y with D1 = 0 and S = 0, at 80 ps and 1 fF, D0's source delivers 6.19 fC over the point, of which the load takes 1.17 fC. That draw grows with the load on the pass output, while the pin capacitance is measured at 1 fF only, which is what the pass-chain derate is to state.

On a pass arc the VDD charge can be negative. As D0 and Y rise, every capacitance from them to a node held at VDD gives its charge back to the VDD source. These are the junctions of the pMOS diffusions to the NWell, the overlaps and channel of the devices gated by sn (which the select inverter's pMOS holds at VDD while S = 0), and the wiring to VDD and to sn. The falling edge draws the same charge again. We split the cell's VDD into one source for the pMOS bulks, one for the select inverter's pMOS and one for the wiring, and ran D0's rise at 80 ps and 1 fF over a fixed 2 ns window:

| path to VDD | charge returned, D0 rise | hand figure from the extracted geometry and the kit's lv parameters |
|---|---|---|
| pMOS bulks | 0.686 fC | 0.663 fC, junctions of X0 and X4 on D0 and Y |
| select inverter's pMOS, holding sn | 1.809 fC | 1.423 fC, overlaps of X3 and X4 and wiring to sn, without the channel of X3 |
| wiring to VDD | 0.253 fC | 0.253 fC |
| total | 2.748 fC | 2.339 fC |

So overlaps, channel and wiring onto sn return two thirds of the charge, the junctions to the NWell a quarter and the wiring to VDD the rest. The table point is -3.19 fJ, against -2.81 fJ from the hand figure. The difference is the channel of X3, less the tail that the point leaves out when it ends at 197 ps (the fixed window gives -3.30 fJ). The falling edge gives 3.20 fJ. On the D1 arcs sn is low, so its share goes to VSS and the figure is near -0.99 fJ. The falling tables of INV_X1 and INV_X4 also come near zero or below, which no run has split by path. Every energy is written as measured.

These figures come from `pytest flow/tests/test_pass_energy.py` at commit df2d80a on 2026-12-23, repeated to the last digit at commit efcfacf, and the source charge from a run of characterize's own deck of that point with a measure added on D0's source. The test holds the table point within a factor of 1.3 either way of the hand figure, which a doubled figure, a halved one or the falling edge's figure fails, and each path of the split run against its share.

| figure | how |
|---|---|
| pin capacitance | charge drawn from the input source over swing, every output at 1 fF, for each input edge the largest over side states; `capacitance` is the larger of `rise_capacitance` and `fall_capacitance` |
| leakage | VDD times the supply current at the DC operating point, in every input state |
| internal energy | a 7 by 7 table for each related pin and output edge, from the timing runs as above |

## Tables that fall with load

Output slew is the time between the last crossings of 20 % and 80 % of VDD, and a heavier load normally makes it longer. In the shipped libraries (the same figures as the `make test` run at commit bd3e9b8), these transition tables fall with load somewhere, and no delay table does:

| corner | cell, output, related pin | table | where | largest drop |
|---|---|---|---|---|
| typ | FA_HYB22_X1 CO from CI, default and `!A&B` | `fall_transition` | 10 ps, 1 to 1.96 fF | 15.1 ps |
| typ | FA_HYB22_X1 S from CI, `!A&!B` and `A&B` | `rise_transition` | 640 ps, 1 to 3.91 fF | 1.9 ps |
| typ | MUX2_TG_X1 Y from D0, default, `!D1&!S` and `D1&!S` | `fall_transition` | 320 and 640 ps | 2.3 ps |
| typ | MUX2_TG_X1 Y from D1, default, `!D0&S` and `D0&S` | `fall_transition` | 320 and 640 ps | 2.4 ps |
| slow | MUX2_TG_X1 Y from D0, default, `!D1&!S` and `D1&!S` | `fall_transition` | 640 ps, 1 fF to the second load | 0.4 ps |
| slow | MUX2_TG_X1 Y from D1, default, `!D0&S` and `D0&S` | `fall_transition` | 640 ps, 1 fF to the second load | 0.7 ps |

We ran MUX2_TG_X1 Y from D0 and from D1 at 640 ps (typ, and D1 at slow) with characterize's own deck, the waveforms saved, at commit df2d80a on 2026-12-23. FA_HYB22_X1 CO from CI at 10 ps (both states) and S from CI at 640 ps (A = B) were run the same way at typ on the build of the make test run at commit bd3e9b8 on 2026-12-24, and their measures came out equal to the jobs' own. In every point run the waveform crosses the thresholds at the measured times, so the tables are kept as measured.

FA_HYB22_X1 CO falls with CI when A and B differ. A 10 ps fall of CI turns on TG3P at once, which starts to pull CO down to AND, while TG4P holds CO to OR until INC has raised CIN (CIN crosses 50 % at about 92 ps, and CI's ramp runs from 50 to 67 ps). CI's edge also couples onto CO through 0.82 fF of wiring between them. CO therefore falls in two steps. With A = 0 and B = 1, the slower of the two states, which gives the default table:

| load on CO | first dip | highest level between the steps | last 80 % crossing | last 20 % crossing | slew |
|---|---|---|---|---|---|
| 1 fF | 0.905 V at 67 ps | 0.9596 V | 63.1 ps | 158.3 ps | 95.1 ps |
| 1.96 fF | 0.933 V at 67 ps | 0.9677 V | 86.0 ps | 166.0 ps | 80.0 ps |
| 3.85 fF | 0.976 V at 67 ps | 0.9871 V | 91.5 ps | 181.5 ps | 90.0 ps |

The 80 % level is 0.96 V. At 1 fF the level between the steps stays 0.4 mV below it, so the slew is counted from the dip, and at 1.96 fF it lies above it, so the slew is counted from the second step. With A = 1 and B = 0 the level at 1 fF reaches 0.9619 V, so that slew is counted from the second step (75.3 ps) and that table rises with load. The figure at the lightest load therefore depends on a few millivolts of that level. A load on S lowers that level, so the 1 fF slews of CO from CI hold for an unloaded S only. With the CI to CO wiring taken out of the netlist, the level between the steps stays near 1.0 V and the slews with A = 0 and B = 1 are 63.1 and 69.0 ps, rising with load.

FA_HYB22_X1 S follows a slow rising CI when A = B. P4 passes CI to S, while TG6N holds S within 0.17 V of X (0 V) until INC lowers CIN, when CI has reached about 0.78 V. S is then charged through P4, so its 20 % crossing follows the fall of CIN and its 80 % crossing follows CI. From 1 to 3.91 fF the heavier load delays the 20 % crossing by 14.2 ps and the 80 % crossing by 12.0 ps, and from 7.75 fF on the lag at 80 % grows faster. CI rising at 640 ps with A = B = 0, its ramp running from 50 to 1117 ps:

| load on S | CIN at 50 % | S at 20 % | S at 80 % (lag behind CI) | slew |
|---|---|---|---|---|
| 1 fF | 743.5 ps | 747.7 ps | 914.0 ps (10.7 ps) | 166.2 ps |
| 1.98 fF | 743.3 ps | 752.8 ps | 917.2 ps (13.8 ps) | 164.4 ps |
| 3.91 fF | 742.9 ps | 761.9 ps | 926.0 ps (22.7 ps) | 164.1 ps |
| 7.75 fF | 742.6 ps | 778.4 ps | 951.9 ps (48.6 ps) | 173.5 ps |

A = B = 1 gives 167.3, 165.4, 165.0 and 174.4 ps. At the slow corner no table of FA_HYB22_X1 falls with load in this run.

MUX2_TG_X1 Y follows a slow falling D0 or D1 through the TG. Near 80 % of VDD only the TG's pMOS conducts, because the nMOS has little gate drive, and near 20 % only the nMOS does, which is the stronger device. Y therefore lags the input more at the top of the edge than at the bottom, and the difference grows with the load. Past about 11 fF the lag that builds up along the edge outweighs it, and the slew grows again. D1 falling at 640 ps with D0 = 0 and S = 1:

| load on Y | lag at 80 % | lag at 20 % | slew |
|---|---|---|---|
| 1 fF | 12.8 ps | 8.7 ps | 635.9 ps |
| 2.22 fF | 17.4 ps | 11.9 ps | 634.6 ps |
| 4.93 fF | 27.3 ps | 19.4 ps | 632.1 ps |
| 11 fF | 49.2 ps | 40.5 ps | 631.3 ps |
| 24.3 fF | 94.8 ps | 100.4 ps | 645.6 ps |

D0 falling with S = 0 gives 635.9, 634.6, 632.3 and 632.2 ps over the first four loads, and D1 at the slow corner 635.2, 634.5 and 635.8 ps over its first three. With the pMOS of that TG (X4) drawn twice as wide in a copy of the extracted netlist, the lag at 80 % falls to 26.3 ps at 11 fF while the lag at 20 % stays at 40.3 ps, and the slew rises with load, from 642.0 ps at 1 fF to 654.0 ps at 11 fF.

## Against the fixed window

The early stop and the in-place `alter` must not move the tables. Every one of the 180 timing jobs was run with this method on the landed 1 to 64 fF grid and compared with the same jobs run by the landed method (`make lib JOBS=8` at commit adb0621) on the same machine on 2026-12-23. Of the 17,640 delay and slew entries, the largest change was 0.001 ps (FA_HYB22_X1 A rise to S with B = 0 and CI = 0 at ss, and FA_MIR28_X1 A fall to S with B = 0 and CI = 0 at ss).

## Checks of our own

| figure | second figure | agreement |
|---|---|---|
| INV_X1 delay and slew, tt | a direct ngspice run written in the test, at 80 ps and 8 fF | delay 71.799 against 71.806 ps, slew 46.972 against 46.844 ps, test bound 2 % |
| INV_X1 internal energy, tt, both output edges at 1, 8 and 64 fF | a direct run over a fixed 2 ns window, less C VDD^2 where the output rises | within 1.1 % where the output rises (2.842 to 3.100 fJ) and within 0.022 fJ where it falls (-0.446 to -0.193 fJ), test bound 5 % or 0.05 fJ |
| INV_X1 internal energy at 40 ps and 1 fF | C VDD^2 of its switched capacitance: 2.007 fJ | 2.386 fJ, test bound a factor of 1.5 |
| INV_X1 max_capacitance, tt | direct runs at 110 fF and at 1.25 times that | 587.3 ps and 751.9 ps added to the 80 ps input |
| INV_X1 pin capacitance | gate area times the kit's oxide capacitance, plus wiring: 3.111 fF | 2.280 fF measured, 27 % low, test bound 35 % |
| FA_HYB22_X1 A pin capacitance by edge | a direct run of each edge alone in every state of B and CI, the largest taken | 21.132 against 21.145 fF rising and 12.385 against 12.422 fF falling, test bound 1 %, so a swapped edge fails |
| INV_X1 leakage | a separate DC run | 23.028 and 38.816 pW in both, test bound 2 % |
| FA_HYB22_X1 CI capacitance by edge | FA_HYB22_X1 notes (Charge drawn by CI) at 1 fF on S plus 3.652 fF of wiring: 14.355 fF rising and 11.429 fF falling | 13.920 and 10.326 fF, test bound 15 %, so a swapped edge fails |
| MUX2_TG_X1 D0 rise internal energy with D1 = 0, S = 0, tt, at 80 ps and 1 fF | VDD times the charge returned to VDD, from the extracted geometry and the kit's lv parameters: -2.807 fJ from 2.339 fC | -3.187 fJ, test bound a factor of 1.3 either way, which a doubled or halved figure or the falling edge's 3.203 fJ fails |

These figures come from pytest at commit bd3e9b8 (`pytest -q -s flow/tests/test_characterize.py flow/tests/test_pin_measures.py flow/tests/test_pass_energy.py`, 83 passed) on the build of the make test run at commit bd3e9b8. In that make test run, signoff's arcs check passed all 585 items at tt and ss, capacitance and energy included.

## Results

In the make test run at commit bd3e9b8 characterisation had nothing to do (0 s of wall time and no CPU time), because every table of its build was up to date. The resized FA_HYB22_X1 had been characterised in that build before the run, and the run's log gives no time for it. The whole library was last characterised in the make test run at commit efcfacf, where, with JOBS at 8, characterisation ran 196 jobs and 12 drive searches in 155 s of wall time and 12.9 CPU minutes (12 min 23.7 s user and 30.7 s system). In the two-core `.ci/run` of commit 0930a1a, characterisation took 369 s and 12.2 CPU minutes, against 919 s and 30.4 CPU minutes for the landed method in the two-core run of commit 24b1b14.

| cell | slowest centre delay, tt (ss) | pin capacitance rise / fall, tt |
|---|---|---|
| INV_X1 | 89 ps (109 ps), A fall to Y | A 2.29 / 2.28 fF |
| INV_X4 | 68 ps (81 ps), A fall to Y | A 9.60 / 9.59 fF |
| BUF_X2 | 114 ps (155 ps), A fall to Y | A 2.60 / 2.60 fF |
| MUX2_TG_X1 | 102 ps (138 ps), S fall to Y with D0 = 0, D1 = 1 | D0 5.26 / 5.26, D1 5.01 / 5.01, S 5.41 / 5.40 fF |
| FA_HYB22_X1 | 193 ps (281 ps), A rise to CO with B = 1, CI = 0 (A fall at ss) | A 21.18 / 13.02, B 22.55 / 22.52, CI 14.08 / 10.47 fF |
| FA_MIR28_X1 | 286 ps (430 ps), A fall to S with B = 0, CI = 1 | A 13.14 / 12.97, B 11.35 / 11.11, CI 11.12 / 11.03 fF |

The table is read from the Liberty of the make test run at commit bd3e9b8. The centre point is 80 ps of input slew and the fourth load of each output's index, which is no longer the same load in every cell (10.5 fF for INV_X1 at tt, 7.75 fF for FA_HYB22_X1 S). The hybrid's B, and its A on the rising edge, draw more than the mirror's because they reach the outputs through pass devices, which is what the plan's FA_HYB22_X1 section expects.

TIEHI and TIELO leak 25.4 pW at tt and 5.7 pW at ss in the make test run at commit efcfacf. In their one state no device has a drain-source voltage, so we read the figure as gate current, which would explain why it falls at the ss corner's lower supply despite the higher temperature. No run separates the two.

## Not done

- Datasheets, the pass-chain derate and the FA_HYB22_X1 CI capacitance against the S load are not written.
