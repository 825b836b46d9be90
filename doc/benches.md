# Paper and fanout benches

The paper bench measures one full adder the way the 16 nm paper does: every one of the 56 ordered transitions between the eight input codes, at 100 MHz, with 6 fF on S and on CO. The fanout bench loads the same adder with FO-4, FO-8 and FO-16 of INV_X1 instead. Both run on FA_HYB22_X1, FA_MIR28_X1 and the kit chain, which is X = sg13g2_xor2_1(A, B), S = sg13g2_xor2_1(X, CI) and CO = sg13g2_mux2_1 with A0 = A, A1 = CI and S = X. `signoff` runs each deck at tt and ss on the netlists that `signoff extract` writes, the kit cells' from the kit's own GDS, and judges the figures that `flow/bench_figures.py` prints from the deck's waveforms.

| deck | adder | load | prints |
|---|---|---|---|
| `benches/paper_hyb.sp` | FA_HYB22_X1 | 6 fF on S and CO | errors, delay_max_ps, delay_mean_ps, high_min_pct, low_max_pct, energy_fj, power_uw |
| `benches/paper_mir.sp` | FA_MIR28_X1 | as above | as above |
| `benches/paper_kit.sp` | kit chain | as above | as above |
| `benches/fanout_hyb.sp` | FA_HYB22_X1 | FO-4, FO-8 and FO-16 of INV_X1 on S and CO | delay_fo4_ps, delay_fo8_ps, delay_fo16_ps, high_min_pct, low_max_pct |
| `benches/fanout_mir.sp` | FA_MIR28_X1 | as above | as above |
| `benches/fanout_kit.sp` | kit chain | as above | as above |

## Stimulus

The sequence is an Eulerian circuit of the complete directed graph on the eight codes, 57 vectors of 10 ns that start and end at 000 and take each ordered pair once. `flow/bench_sequence.py` finds it with Hierholzer's walk, taking the lowest unused successor first, and writes it as three PWL sources with 20 ps edges into `benches/sequence.inc`, which every paper and fanout deck includes. A code is written A, B, CI from its most significant bit. A test fails when the committed file differs from what the generator writes.

Each source drives its adder input through BUF_X2. The paper decks carry a second set of BUF_X2 on a supply of their own, driven by the same sources and loaded by nothing. In the fanout decks each of the three loads has its own adder and its own three buffers, and the INV_X1 loads sit on a supply of their own. The load inverters are repeated instances, four to a subcircuit and two of those to the next, and never `m=` on a cell. Every deck uses a 20 ps largest step.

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

From the whole `signoff run` that `make test` ran at commit 2fb511b on 2026-12-23 (SIGNOFF OPEN, with spec and goals open). The levels held within 0.003 % of the rails and no vector settled wrong in any run, so they are left out of the table.

| figure | FA_HYB22_X1 tt | FA_HYB22_X1 ss | FA_MIR28_X1 tt | FA_MIR28_X1 ss | kit chain tt | kit chain ss |
|---|---|---|---|---|---|---|
| delay_max_ps (row tt / ss) | 277.2 (220) | 460.3 (350) | 283.0 (300) | 458.1 (480) | 291.0 (400) | 464.2 (620) |
| delay_mean_ps | 154.2 | 256.1 | 197.6 | 322.7 | 159.8 | 258.2 |
| energy_fj (row at tt) | 35.9 (38) | 29.1 | 38.1 (65) | 30.5 | 39.1 (55) | 31.2 |
| power_uw | 3.59 | 2.91 | 3.81 | 3.05 | 3.91 | 3.12 |
| delay_fo4_ps | 294.5 | 483.6 | 292.9 | 471.2 | 298.4 | 473.8 |
| delay_fo8_ps | 367.7 | 609.0 | 328.3 | 525.1 | 330.4 | 519.8 |
| delay_fo16_ps (stretch row 1000 at tt) | 538.9 | 881.1 | 402.3 | 635.3 | 433.9 | 676.3 |

The hybrid misses its worst-delay rows by 57 ps at tt and 110 ps at ss, and both stand in `signoff/pending`. Its worst transition at both corners is 011 to 111 with S rising, the arc through INA, AN, N3, X and P4 that design review row 32 found. Its mean delay is the lowest of the three, 22 % below the mirror's. The mirror's worst is 011 to 001 with S rising, and the kit chain's is 111 to 100 with CO falling through the multiplexer. At FO-16 the hybrid is the slowest, 539 ps against 402 ps for the mirror, because its S and CO are driven through pass devices and not restored.

| comparison goal | formula at tt | figure | bound |
|---|---|---|---|
| hyb_delay_vs_kit | 277.2 / 291.0 | 0.952 | at most 1.0 |
| hyb_energy_vs_kit | 35.9 / 39.1 | 0.920 | at most 1.0 |
| hyb_pdp_vs_mir | 277.2 x 35.9 / (283.0 x 38.1) | 0.924 | at most 1.0 |

## Second figures

`flow/tests/test_benches.py` runs every deck at tt through the first 14 vectors, up to the end of 000 to 111, where every input and both outputs switch, with ngspice's own `meas` of the same crossings beside the waveforms. For each bench the delay that `flow/bench_figures.py` takes from the waveforms must equal the measure within 0.5 ps (S for the paper benches, CO at FO-16 for the fanout benches). In the run of commit 2fb511b they differed by at most 0.06 ps, for example 119.87 ps against 119.90 ps on the hybrid's S.

The same run's energy of the hybrid on 000 to 111 is compared with the charge that the extracted netlist's capacitors draw from the supplies: every capacitor with a plate that ends high takes its change of charge from a supply, device capacitance is estimated from the kit's lv MOS parameters at zero bias (oxide thickness, gate overlap, bottom and edge junction capacitance), and 6 fF sits on S and CO. The bench gave 66.6 fJ and the capacitors 68.9 fJ, and the test holds them within 20 %. The reverse vector, 111 to 000, draws 46.1 fJ, so a swapped edge fails the test, as does a factor of two.

`flow/tests/test_bench_figures.py` tests the figures on synthetic waveforms: two unequal delays in both orders, two sagged highs and lows in both orders, an input delayed within a vector where three switch, an output that never crosses (an error in the paper bench, a failed run in the fanout bench), the energy of constant currents on the three supplies, and missing, empty, short, garbled and backwards data files.

## Cost

Each deck writes ngspice's CPU time for its run, and `make bench-time`, which `.ci/run` calls after `make test`, adds them up. In the eight-core run above the twelve runs took 604 s, 10.1 core-minutes against the plan's 12 for spec benches. A paper run took 17 to 20 s and a fanout run 73 to 87 s, because the fanout deck holds three adders, nine buffers and 56 inverters. In the two-core `.ci/run` of commit c2965fb, where the runs share two cores with signoff's other checks, the same runs took 843 s (14.0 core-minutes), which is over the line and stands in `signoff/pending` as `todo:budget:spec_benches`. The eight-core `.ci/run` of commit e10dd21 gave 711 s (11.8 core-minutes).

Almost all of a run is device evaluation. A fanout run at tt takes 28,844 time points, every one at the 20 ps largest step, with 2.2 Newton iterations each, and 78 s of its 87 s go to loading the devices. Most of those points fall in the settled part of each 10 ns vector. A cheaper method would be vectors of their own for the fanout decks, or a step that follows the input edges, and either is a change of the plan's bench method. The paper and fanout benches of FA_HYB22_X2 will add about 3.3 core-minutes on eight cores.
