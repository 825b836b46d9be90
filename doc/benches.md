# Paper and fanout benches

The paper bench measures one full adder under the 16 nm paper's conditions (Section IV: 6 fF on S and on CO at 100 MHz) over every one of the 56 ordered transitions between the eight input codes. The fanout bench loads the same adder with FO-4, FO-8 and FO-16 of INV_X1 instead. Both run on FA_HYB22_X1, FA_MIR28_X1 and the kit chain, which is X = sg13g2_xor2_1(A, B), S = sg13g2_xor2_1(X, CI) and CO = sg13g2_mux2_1 with A0 = A, A1 = CI and S = X. `signoff` runs each deck at tt and ss on the netlists that `signoff extract` writes, the kit cells' from the kit's own GDS, and judges the figures that `flow/bench_figures.py` prints from the deck's waveforms.

| deck | adder | load | prints |
|---|---|---|---|
| `benches/paper_hyb.sp` | FA_HYB22_X1 | 6 fF on S and CO | errors, delay_max_ps, delay_mean_ps, high_min_pct, low_max_pct, energy_fj, power_uw |
| `benches/paper_mir.sp` | FA_MIR28_X1 | as above | as above |
| `benches/paper_kit.sp` | kit chain | as above | as above |
| `benches/fanout_hyb.sp` | FA_HYB22_X1 | FO-4, FO-8 and FO-16 of INV_X1 on S and CO | delay_fo4_ps, delay_fo8_ps, delay_fo16_ps, high_min_pct, low_max_pct |
| `benches/fanout_mir.sp` | FA_MIR28_X1 | as above | as above |
| `benches/fanout_kit.sp` | kit chain | as above | as above |

`benches/carry4_hyb.sp` belongs to the sizing study and is not run in CI (`signoff/sizing.toml` adds it to the library's benches). It drives four FA_HYB22_X1 in a ripple chain with 6 fF on every S and on CO, all inputs through BUF_X2, and toggles CI0 under A = 0 and B = 1 and then under A = 1 and B = 0, with a 5 ps largest step. `flow/bench_figures.py carry` prints carry_delay_ps (the worst of the four CI0 to CO delays at 50 %), high_min_pct and low_max_pct of CO. It holds the crossings and the settled samples to the same step and settling checks as the paper figures. A test runs the deck once at tt and compares its four delays with ngspice's own `meas` of the same crossings (905.97, 587.10, 773.83 and 680.25 ps for the two rises and falls with the sized cell, in pytest at commit bd3e9b8, equal to 0.01 ps).

## Stimulus

The sequence is an Eulerian circuit of the complete directed graph on the eight codes, 57 vectors of 10 ns that start and end at 000 and take each ordered pair once. `flow/bench_sequence.py` finds it with Hierholzer's walk, taking the lowest unused successor first, and writes it as three PWL sources with 20 ps edges into `benches/sequence.inc`, which every paper and fanout deck includes. A code is written A, B, CI from its most significant bit. A test fails when the committed file differs from what the generator writes.

Each source drives its adder input through BUF_X2. The paper decks carry a second set of BUF_X2 on a supply of their own, driven by the same sources and loaded by nothing. In the fanout decks each of the three loads has its own adder and its own three buffers, and the INV_X1 loads sit on a supply of their own. The load inverters are repeated instances, four to a subcircuit and two of those to the next, and never `m=` on a cell.

## Step

Every deck runs `.tran 20p 570n 0 500p` and includes `benches/pacing.inc`, which `flow/bench_sequence.py` writes beside the sequence. In it two behavioural sources drive 1 pF each with sin(2 pi u / 80 ps) and 1 - cos(2 pi u / 80 ps), where u is the time since the start of the vector, through the first 1.28 ns of each vector, and 0 after it. The window holds 16 whole periods, so both sources are zero at either end of it. Nothing else connects to their nodes. ngspice's truncation error on the two charges holds the step near 10 ps through the window, because the third derivatives of the two sources never vanish together, and the 500 ps largest step holds through the settled rest of the vector. `flow/tests/test_bench_pacing.py` runs the stimulus on INV_X1 through eight vectors and requires a median step within 25 % of 10 ps inside the windows and a 500 ps step in the settled part of every vector. In the run at commit a05f09a the median was 10.21 ps and the largest step inside a window 14.37 ps.

The pacing step follows ngspice's tolerances. In the reviewer's runs a reltol of 3e-3 gave steps near 24 ps, a reltol of 1e-4 gave 3.6 ps at twice the cost, and Gear integration 6.4 ps, while abstol and chgtol had no effect. After the window nothing but the circuit's own truncation error sets the step, and an output still swinging there is stepped at up to 500 ps. `flow/bench_figures.py` therefore holds the figures to the step that a run really took, whatever set it:
- Every 50 % crossing that sets a delay, of the switching input and of the output, must lie in a step of at most 20 ps. A run whose crossing lies in a longer step fails and names the signal, the vector and the step.
- Every sampled level must have moved less than 0.01 % of VDD over the 500 ps before its sample. An output that rings or still settles at its sample fails the run. With the window cut to 0.88 ns, the hybrid's S at FO-16 at ss rang by 0.41 % of VDD, which this check fails and the delays alone did not show.

The latest crossing in today's decks is 0.756 ns into its vector (the hybrid's CO at FO-16 at ss, in the make test run at commit bd3e9b8, and 0.843 ns for the start sizes), so the window leaves 0.52 ns. A slower cell fails the run by the step check rather than being timed at a coarse step, and its deck then needs a wider window. Benches with another stimulus or vector length (cascade16, csel4 and the mismatch replays) must state their own pacing, and the mismatch replays must run the nominal benches' pacing, because the worst arc of fanout_kit FO-8 at tt leads the next by only 0.48 ps.

One reviewer's pass on the method came before it was built, and its findings are design review rows 54 to 58. Two cheaper methods were tried first and rejected. A 200 ps largest step with trtol at 1 moved the fanout delays by up to 17 ps. A source whose PWL breakpoints fall every 20 ps through the window cost almost as much as the fixed step, because ngspice cuts the step to a tenth of the gap after every breakpoint, so each 20 ps holds about four points.

## Comparison with the fixed step

The step was chosen by a comparison run of every deck at tt and ss on the same GDS and the same machine: the decks of commit df2d80a (a 20 ps largest step) and of commit a05f09a (the paced step) under `signoff sim`, all twelve processes at once, and beside them each deck of df2d80a with a fixed 5 ps step (`.tran 5p 570n 0 5p`), run on its own on 2026-12-23. The 5 ps run is the judge, because the 20 ps method is itself up to 1.80 ps away from it (fanout_kit FO-4 at tt, 292.62 against 290.82 ps). The bounds are those set for the choice: no printed delay may move by more than 1 ps, no level by more than 0.1 % of VDD and no energy by more than 0.5 %.

The 5 ps run was checked in turn against a 1 ps step on the arc behind each of its 24 printed delays, replayed at 5 ps and at 1 ps from three vectors before the arc on 2026-12-23. A replay of the arc's own two vectors matched the whole run for the hybrid, but moved the mirror's and the kit chain's figures by up to 4.0 ps, because their internal nodes keep charge from earlier vectors. From three vectors before, every 5 ps replay matched the whole run within 0.00001 ps. The 5 ps step then read at most 0.15 ps slower than the 1 ps step (fanout_kit FO-4 at tt, vector 45, 111 to 100 with CO falling: 290.82 ps at 5 ps and 290.67 ps at 1 ps), and no figure's worst arc changed. The 20 ps method's figure on that arc is 1.95 ps from the 1 ps one.

| deck | corner | delays against 5 ps, 20 ps method | against 5 ps, paced | paced against 20 ps | energy against 5 ps, 20 ps / paced | levels against 20 ps, paced | CPU s, 20 ps / paced |
|---|---|---|---|---|---|---|---|
| paper_hyb | tt | 0.70 ps | 0.08 ps | 0.62 ps | 0.17 / 0.00 % | 0.0000 % | 73.5 / 34.5 |
| paper_hyb | ss | 0.22 ps | 0.10 ps | 0.14 ps | 0.05 / 0.00 % | 0.0000 % | 72.3 / 37.9 |
| paper_mir | tt | 0.80 ps | 0.30 ps | 0.50 ps | 0.02 / 0.08 % | 0.0000 % | 77.9 / 39.7 |
| paper_mir | ss | 0.54 ps | 0.08 ps | 0.46 ps | 0.01 / 0.01 % | 0.0000 % | 79.5 / 43.1 |
| paper_kit | tt | 1.33 ps | 0.33 ps | 1.00 ps | 0.14 / 0.04 % | 0.0000 % | 81.6 / 44.5 |
| paper_kit | ss | 0.88 ps | 0.11 ps | 0.78 ps | 0.07 / 0.00 % | 0.0000 % | 82.7 / 45.3 |
| fanout_hyb | tt | 1.16 ps | 0.09 ps | 1.11 ps | none printed | 0.0000 % | 172.3 / 119.9 |
| fanout_hyb | ss | 0.31 ps | 0.07 ps | 0.30 ps | none printed | 0.0000 % | 172.7 / 124.5 |
| fanout_mir | tt | 1.75 ps | 0.52 ps | 1.41 ps | none printed | 0.0000 % | 175.4 / 126.1 |
| fanout_mir | ss | 0.89 ps | 0.22 ps | 0.83 ps | none printed | 0.0000 % | 180.9 / 135.5 |
| fanout_kit | tt | 1.80 ps | 0.56 ps | 1.34 ps | none printed | 0.0000 % | 175.8 / 135.0 |
| fanout_kit | ss | 1.31 ps | 0.28 ps | 1.16 ps | none printed | 0.0000 % | 179.4 / 132.7 |

Against the 5 ps run, the paced step holds every printed delay within 0.56 ps, every energy within 0.08 % and every level within 0.0005 % of VDD, the last printed digit. Over the 1,536 single arcs behind those figures it is within 1.02 ps, and 2 arcs lie past 1 ps (fanout_kit FO-16 S on vector 9 at tt is the worst), where the 20 ps method reaches 2.91 ps. Against the 20 ps method the paced step moves six printed delays by 1.00 to 1.41 ps, the largest being FO-8 of fanout_mir at tt (288.22 ps at 20 ps, 286.81 ps paced, 286.47 ps at 5 ps). Each of those moves goes towards the 5 ps figure, so it is the 20 ps method's error that they remove, and the shift is a correction of the figures that the earlier runs reported. Energies move by at most 0.17 % and levels by at most 0.00002 % of VDD against the 20 ps method.

The CPU column is ngspice's own time in that run, in which 24 runs shared eight cores, so both columns are inflated by the load. The twelve runs took 1,524 s of ngspice CPU time with the 20 ps step (757 s at tt and 768 s at ss) and 1,019 s paced (500 s at tt and 519 s at ss). On a machine running one deck at a time the reviewer measured 76.4 s and 40.5 s for fanout_hyb at tt and 18.0 s and 10.5 s for paper_hyb at tt. A paced run takes 9,007 accepted and 2,733 rejected time points against 28,844 accepted, and its Newton iterations fall by half.

## Figures

| figure | definition |
|---|---|
| delay | from the 50 % crossing of the switching input at its buffer's output, the earliest when several inputs switch, to the last 50 % crossing within the vector of each output that changes |
| delay_max_ps | the largest delay over the 56 transitions and both outputs |
| delay_mean_ps | the mean over the 64 output changes of the sequence (12 transitions change neither output) |
| errors | vectors whose S or CO, sampled 20 ps before the vector's end, lies on the wrong side of 50 % of VDD |
| high_min_pct, low_max_pct | the lowest sampled level of an output that should be 1 and the highest of one that should be 0, over all 57 vectors, in % of VDD |
| energy_fj | the charge from the adder's supply and the loaded buffers' supply, less the unloaded buffers' supply, over vectors 2 to 57, times VDD and divided by 56 |
| power_uw | energy_fj over the 10 ns vector |
| delay_foN_ps | delay_max at FO-N |

The buffer difference keeps the charge that a pass adder takes from its inputs. Under 000 to 111 the hybrid charges S from CI's buffer through P4 and the AND node from B's through TG1, which its own supply never sees. An output that should switch and never crosses gives no delay, and its sampled level then counts the vector as an error. In the fanout bench, which has no error row, such a vector fails the run with the load and the vector named, because the delays of the other vectors would flatter that load. An input that never crosses, a data file that is missing, short or garbled, or data that end before the last vector fail the run too.

## Results

From the whole `signoff run` that `make test` ran at commit bd3e9b8 on 2026-12-24 (SIGNOFF FAIL, with spec failed and goals open), with the paced step and FA_HYB22_X1 at its sized widths. The levels held within 0.003 % of the rails and no vector settled wrong in any run, so they are left out of the table.

| figure | FA_HYB22_X1 tt | FA_HYB22_X1 ss | FA_MIR28_X1 tt | FA_MIR28_X1 ss | kit chain tt | kit chain ss |
|---|---|---|---|---|---|---|
| delay_max_ps (row tt / ss) | 208.1 (220) | 342.2 (350) | 255.5 (300) | 409.2 (480) | 289.0 (400) | 462.5 (620) |
| delay_mean_ps | 131.9 | 217.3 | 177.1 | 286.9 | 159.3 | 257.1 |
| energy_fj (row at tt) | 36.2 (38) | 29.2 | 33.9 (65) | 27.1 | 39.0 (55) | 31.2 |
| power_uw | 3.62 | 2.92 | 3.39 | 2.71 | 3.90 | 3.12 |
| delay_fo4_ps | 217.5 | 352.5 | 258.0 | 411.2 | 291.3 | 464.5 |
| delay_fo8_ps | 278.9 | 446.4 | 286.8 | 454.4 | 311.2 | 494.8 |
| delay_fo16_ps (stretch row 1000 at tt) | 408.9 | 644.7 | 346.1 | 542.4 | 395.1 | 614.7 |

The hybrid meets its worst-delay rows by 11.9 ps at tt and 7.8 ps at ss, and its energy row by 1.8 fJ. Both delay rows still stood in `signoff/pending`, and the spec check failed on them because nothing failed under them. Its worst transition at both corners is now 010 to 110 with CO rising, in which A rises with B = 1 and CI = 0, and CO follows AND through TG3. Its mean delay is the lowest of the three, 25 % below the mirror's. The mirror's worst is 101 to 001 with S rising, and the kit chain's is 111 to 100 with CO falling through the multiplexer. At FO-16 the hybrid is the slowest, 409 ps against 346 ps for the mirror, because its S and CO are driven through pass devices and not restored.

| comparison goal | formula at tt | figure | bound |
|---|---|---|---|
| hyb_delay_vs_kit | 208.07 / 289.01 | 0.720 | at most 1.0 |
| hyb_energy_vs_kit | 36.15 / 38.96 | 0.928 | at most 1.0 |
| hyb_pdp_vs_mir | 208.07 x 36.15 / (255.45 x 33.86) | 0.870 | at most 1.0 |

The hybrid's delay-energy product is now 13 % below the mirror's. Against the make test run at commit efcfacf, the sizes took 47.7 ps off the hybrid's worst delay at tt and added 2.3 fJ to its energy, so the goal no longer rests on a margin of 0.03 %.

## Second figures

`flow/tests/test_benches.py` runs every deck at tt through the first 14 vectors, up to the end of 000 to 111, where every input and both outputs switch, with ngspice's own `meas` of the same crossings beside the waveforms. For each bench the delay that `flow/bench_figures.py` takes from the waveforms must equal the measure within 0.5 ps (S for the paper benches, CO at FO-16 for the fanout benches). In pytest at commit bd3e9b8 they differed by at most 0.08 ps (fanout_mir, 196.98 ps against 196.90 ps), and by 0.06 ps on the hybrid's S (92.06 ps against 92.00 ps).

The same run's energy of the hybrid on 000 to 111 is compared with the charge that the extracted netlist's capacitors draw from the supplies: every capacitor with a plate that ends high takes its change of charge from a supply, device capacitance is estimated from the kit's lv MOS parameters at zero bias (oxide thickness, gate overlap, bottom and edge junction capacitance), and 6 fF sits on S and CO. The bench gave 65.67 fJ and the capacitors 72.19 fJ, and the test holds them within 20 %. The reverse vector, 111 to 000, drew 44.75 fJ in the whole run of the make test at commit bd3e9b8, 38 % under the capacitors' figure, so a swapped edge would fail the test, as would a factor of two.

`flow/tests/test_bench_figures.py` tests the figures on synthetic waveforms: two unequal delays in both orders, three loads with different delays, two sagged highs and lows in both orders, an input delayed within a vector where three switch, an output that never crosses (an error in the paper bench, a failed run in the fanout bench), crossings in steps of 20 and 21 ps, a level that still moves 1 % under and 1 % over the settling limit, the energy of constant currents on the three supplies, and missing, empty, short, garbled and backwards data files.

## Cost

Each deck writes ngspice's CPU time for its run, and `make bench-time`, which `.ci/run` calls after `make test`, adds them up. In the eight-core `make test` at commit efcfacf the twelve paced runs took 411 s, 6.8 core-minutes against the plan's 12 for spec benches: a paper run 12 to 18 s and a fanout run 47 to 64 s, because the fanout deck holds three adders, nine buffers and 56 inverters. The eight-core `make test` of commit df2d80a, with the 20 ps step, gave 621 s on the same machine that day. In the two-core `.ci/run` of commit efcfacf (`taskset -c 0,1`, a fresh clone with an empty HOME) they took 280 s, 4.7 core-minutes: 135.5 s at tt and 144.1 s at ss, a paper run 7 to 9 s and a fanout run 34 to 41 s. The review of commit f58ae48 measured 712 s for the 20 ps step in its two-core `.ci/run`, and in the comparison run above the same twelve decks took 757 s at tt and 768 s at ss with the 20 ps step against 500 s and 519 s paced. A run's CPU time grows with the load that shares its cores, so the eight-core runs, which hold more processes at once, give the larger figures.

A paced fanout run at tt takes 9,007 accepted time points, 7,488 of them inside the windows, and 2,733 rejected ones, because the pacing holds the step at the edge of ngspice's truncation tolerance. The paper and fanout benches of FA_HYB22_X2 will add about a third to the figure.
