# FA_HYB22_X1

FA_HYB22_X1 is a 22-transistor hybrid full adder that computes S = A ^ B ^ CI and CO = maj(A, B, CI). It is built from six transmission gates, six pass transistors and two inverters, following Section III of "Design and Implementation of High Speed Hybrid Full Adder Using 16nm Technology Through Mentor Graphics". The outputs are not restored. CO is B or a rail passed through two devices in series, and S is passed from X, CI or CIN, so S and CO take part of their charge from the inputs.

| port | direction | function |
|---|---|---|
| A | input | addend, drives INA and the TG gates of modules 1 and 3, and is passed to X through P3 |
| B | input | addend, passed to AND, OR and X, and drives the gates of P3 and N3 |
| CI | input | carry in, drives INC and the TG gates of modules 2 and 4, and is passed to S through P4 |
| S | output | A ^ B ^ CI, not restored |
| CO | output | maj(A, B, CI), not restored |
| VDD, VSS | supply | also the pMOS and nMOS bulk |

The schematic is `cells/FA_HYB22_X1.cdl`.

## Modules

The paper's Fig. 2 did not survive, so the schematic is read from the conditions in the text of its Section III. The paper does not say which TG gate takes a signal and which its complement, so we chose the polarity that gives the stated condition. Device names are the paper's, with the SPICE prefix M in the CDL (MTG1N, MN2).

| paper module | devices | gates (nMOS / pMOS) | passes | result |
|---|---|---|---|---|
| inverter for A | INAN, INAP | A | | AN |
| inverter for CI | INCN, INCP | CI | | CIN |
| module 1, AND (Section III.A, conditions 1 and 2) | TG1N, TG1P | A / AN | B to AND | AND = A ? B : 0 |
| | N2 | AN | VSS to AND | |
| module 1, OR (Section III.A, conditions 3 and 4) | P2 | AN | VDD to OR | OR = A ? 1 : B |
| | TG2N, TG2P | AN / A | B to OR | |
| module 2, carry mux (Section III.A) | TG3N, TG3P | CIN / CI | AND to CO | CO = CI ? OR : AND |
| | TG4N, TG4P | CI / CIN | OR to CO | |
| module 3, first XOR (Section III.B, conditions 5 to 7) | TG5N, TG5P | AN / A | B to X | X = A ^ B |
| | P3 | B | A to X | |
| | N3 | B | AN to X | |
| module 4, second XOR (Section III.B, conditions 8 to 10) | TG6N, TG6P | CIN / CI | X to S | S = X ^ CI |
| | P4 | X | CI to S | |
| | N4 | X | CIN to S | |

In Section III of the paper, condition (7) reads "if A = 1 and B = 1, then output = A", which would make module 3 give 1 where A ^ B is 0. We connect the source of N3 to AN, which is 0 in that code and matches module 4's condition (10), where N4 passes CIN. With that reading every module gives its stated result, and every node is driven in every code through a TG, an nMOS passing 0 or a pMOS passing 1, with no code connecting a node to two different levels.

## Sizes

Every device has L = 0.13 um and uses sg13_lv_nmos or sg13_lv_pmos, with bulk on VSS or VDD. The widths are those of candidate ina_1.75_pass_1.5_inc_1.25 of the sizing study below.

| devices | nMOS W | pMOS W |
|---|---|---|
| INA | 0.875 um | 1.295 um |
| INC | 0.625 um | 0.925 um |
| P3, N3, P4, N4 | 0.75 um | 1.11 um |
| TG1 to TG6, N2, P2 | 0.50 um | 0.74 um |

## Sizing study

The schematic was first sized at nMOS 0.50 um and pMOS 0.74 um in every device, with both inverters as INV_X1. After layout the wiring dominates, and the extracted cell missed its delay rows (255.8 ps at tt against 220 ps, 422.8 ps at ss against 350 ps, in the `make test` at commit efcfacf). The sizes are therefore chosen on extracted netlists by `make sizing` (`flow/sizing.py`), outside CI.

Each candidate of `cells/sizing.toml` scales the start widths of the groups that it names.

| group | devices |
|---|---|
| INA | INAN, INAP |
| INC | INCN, INCP |
| ANDOR | TG1, N2, P2, TG2 |
| TG34 | TG3, TG4 (the carry mux) |
| TG56 | TG5, TG6 |
| PASS | P3, N3, P4, N4 |

Widths lie on the kit's 5 nm grid. A width above the 1.31 um of its band is split into equal fingers, which the CDL writes as repeated devices (INAP_1, INAP_2). The study runs each candidate in its own folder under `build/sizing`, eight at once by default, with one thread for each tool run:
- `slicegen` draws the variant CDL at the first pair of cell and placement widths, in the order 22/19, 22/20, 23/19, 23/20, 24/19 and 24/20 sites, that places and routes. The start sizes routed at no pair below 22/19 in `make widths`. Each candidate is routed once, with no wiring bound and no descent, so that every candidate is judged on a routing of the same effort.
- `signoff extract` writes its netlist. The wiring is the sum of that netlist's capacitors, the figure that signoff's pex check records as CELL.wiring_fF.
- `signoff sim` runs paper_hyb and carry4_hyb at tt and ss (`signoff/sizing.toml` adds the second to the library's benches). carry4_hyb is four FA_HYB22_X1 in a ripple chain with 6 fF on every S and on the last CO, all inputs through BUF_X2, and CI0 toggled under A = 0 and B = 1 and then under A = 1 and B = 0. Its figure is the worst of the four CI0 to CO delays at 50 %.
- An output that must hold through a transition of the paper bench glitches where it crosses 50 % of VDD. The table gives the furthest that a holding output moved from its rail.

A candidate is refused if its run failed (no routing on the ladder, or a bench that could not be read), if it misses the error or level rows, glitches, or misses its area goal. Of the rest, the candidate with the least delay-energy product (worst delay times energy at tt) among those that meet both delay rows, the energy row and the wiring goal is chosen. Where none meets all four, the candidate closest to the delay rows (the least of the larger ratio of worst delay to its row at tt and ss) is chosen, among those that meet the energy row where any does. `flow/sizing.py choose` prints the refusals, the choice and the misses, and writes the table below to `build/sizing/table.md`.

Every row is from the `make sizing` run at commit 6b9edb7. The chosen candidate is in bold. The fingers column counts fingers added to the start's 22 devices, and "no layout" marks a candidate that found no routing at any pair of the ladder.

| candidate | widths | fingers | sites | wiring (fF) | delay tt (ps) | delay ss (ps) | energy tt (fJ) | carry4 tt (ps) | carry4 ss (ps) | deepest hold (% VDD) | run |
|---|---|---|---|---|---|---|---|---|---|---|---|
| start | start sizes | 0 | 22 | 20.57 | 266.9 | 441.4 | 35.00 | 903.0 | 1472.8 | 42.6 | make sizing at 6b9edb7 |
| ina_1.5 | INA x1.5 | 0 | 22 | 20.44 | 238.1 | 390.8 | 35.58 | 896.8 | 1462.7 | 42.2 | make sizing at 6b9edb7 |
| ina_1.75 | INA x1.75 | 0 | 22 | 20.74 | 228.4 | 374.4 | 35.42 | 911.1 | 1486.4 | 41.9 | make sizing at 6b9edb7 |
| ina_2 | INA x2 | +1 | no layout |  |  |  |  |  |  |  | make sizing at 6b9edb7 |
| inc_1.5 | INC x1.5 | 0 | 22 | 20.01 | 265.9 | 439.8 | 34.64 | 851.6 | 1377.2 | 48.5 | make sizing at 6b9edb7 |
| andor_1.5 | ANDOR x1.5 | 0 | 22 | 19.27 | 277.2 | 457.1 | 37.41 | 815.4 | 1331.6 | 49.4 | make sizing at 6b9edb7 |
| tg34_1.25 | TG34 x1.25 | 0 | no layout |  |  |  |  |  |  |  | make sizing at 6b9edb7 |
| tg34_1.5 | TG34 x1.5 | 0 | no layout |  |  |  |  |  |  |  | make sizing at 6b9edb7 |
| tg56_1.5 | TG56 x1.5 | 0 | 22 | 20.24 | 283.1 | 469.0 | 36.48 | 918.8 | 1497.2 | 44.9 | make sizing at 6b9edb7 |
| pass_1.25 | PASS x1.25 | 0 | 22 | 19.78 | 254.7 | 420.4 | 35.41 | 912.8 | 1491.5 | 46.1 | make sizing at 6b9edb7 |
| pass_1.5 | PASS x1.5 | 0 | 22 | 19.72 | 245.2 | 404.3 | 36.11 | 932.7 | 1526.1 | 47.2 | make sizing at 6b9edb7 |
| ina_1.5_pass_1.25 | INA x1.5, PASS x1.25 | 0 | 22 | 20.90 | 229.8 | 376.1 | 36.64 | 928.0 | 1516.2 | 44.0 | make sizing at 6b9edb7 |
| ina_1.75_pass_1.25 | INA x1.75, PASS x1.25 | 0 | 22 | 20.02 | 215.5 | 352.1 | 36.06 | 919.0 | 1501.3 | 43.8 | make sizing at 6b9edb7 |
| ina_1.75_pass_1.5 | INA x1.75, PASS x1.5 | 0 | 22 | 19.97 | 213.5 | 350.9 | 36.74 | 938.9 | 1535.9 | 45.0 | make sizing at 6b9edb7 |
| ina_1.75_pass_1.25_tg56_1.25 | INA x1.75, PASS x1.25, TG56 x1.25 | 0 | 22 | 19.80 | 213.9 | 349.6 | 35.62 | 932.2 | 1522.1 | 44.1 | make sizing at 6b9edb7 |
| ina_1.75_pass_1.5_tg56_1.25 | INA x1.75, PASS x1.5, TG56 x1.25 | 0 | 22 | 19.74 | 206.9 | 340.2 | 36.30 | 952.6 | 1557.6 | 45.3 | make sizing at 6b9edb7 |
| ina_1.75_pass_1.25_tg34_1.25 | INA x1.75, PASS x1.25, TG34 x1.25 | 0 | no layout |  |  |  |  |  |  |  | make sizing at 6b9edb7 |
| ina_1.75_pass_1.5_tg34_1.25 | INA x1.75, PASS x1.5, TG34 x1.25 | 0 | no layout |  |  |  |  |  |  |  | make sizing at 6b9edb7 |
| ina_1.75_pass_1.25_inc_1.25 | INA x1.75, INC x1.25, PASS x1.25 | 0 | 22 | 19.94 | 208.1 | 339.9 | 35.38 | 888.8 | 1444.3 | 42.9 | make sizing at 6b9edb7 |
| **ina_1.75_pass_1.5_inc_1.25** | INA x1.75, INC x1.25, PASS x1.5 | 0 | 22 | 19.89 | 206.5 | 339.6 | 36.06 | 906.5 | 1474.7 | 44.2 | make sizing at 6b9edb7 |
| ina_1.75_pass_1.25_andor_1.25 | ANDOR x1.25, INA x1.75, PASS x1.25 | 0 | 22 | 19.97 | 211.3 | 344.5 | 36.20 | 859.0 | 1404.3 | 43.3 | make sizing at 6b9edb7 |
| ina_1.75_pass_1.5_inc_1.25_tg56_1.25 | INA x1.75, INC x1.25, PASS x1.5, TG56 x1.25 | 0 | 22 | 20.37 | 211.4 | 347.6 | 37.44 | 917.2 | 1491.5 | 44.4 | make sizing at 6b9edb7 |
| ina_1.75_pass_1.5_inc_1.25_andor_1.25 | ANDOR x1.25, INA x1.75, INC x1.25, PASS x1.5 | 0 | 22 | 20.64 | 214.4 | 349.0 | 38.66 | 859.4 | 1399.0 | 44.8 | make sizing at 6b9edb7 |
| ina_1.75_pass_1.75_inc_1.25 | INA x1.75, INC x1.25, PASS x1.75 | 0 | 22 | 19.92 | 208.5 | 343.2 | 36.79 | 943.5 | 1536.7 | 45.8 | make sizing at 6b9edb7 |

No candidate met the wiring goal of 15 fF (19.27 to 20.90 fF, routed once each), so the second rule chose. We read the table as follows:
- INA is where width pays. At 1.75 times its width the worst delay at tt falls from 266.9 to 228.4 ps. P3, N3, P4 and N4 at 1.5 times take it to 213.5 ps, and INC at 1.25 times to 206.5 ps.
- Wider AND and OR devices, or a wider TG5 and TG6, alone make the cell slower (277.2 and 283.1 ps), because they add gate load on AN and X.
- INA at twice its width needs a second pMOS finger (1.48 um), and the carry TGs any wider than the start sizes crowd the carry pins. None of these five candidates routed at any pair of the ladder. Every unsat core of the first names A, AN, AND, CI and CIN, and every core of the other four AND, CI, CIN, CO and X.
- No drawn candidate moved the carry chain by more than 10 %. carry4_hyb ranges from 815.4 ps (ANDOR at 1.5 times) to 952.6 ps at tt, and the chosen sizes give 906.5 ps against 903.0 ps for the start.
- Five candidates met both delay rows and the energy row. The chosen one is 0.3 ps closer to the slow-corner row than the next (ina_1.75_pass_1.25_inc_1.25, 339.9 ps), which has a 2 % lower delay-energy product.
- The worst arc of the chosen sizes is CO rising on 010 to 110 (206.5 ps at tt, 339.6 ps at ss). A rises, and AND charges from B through TG1 while TG3 passes it to CO. S rising on 011 to 111, the start's worst arc, follows at 197.4 and 321.5 ps.
- The deepest hold is S on 111 to 100, which dips to 44.2 % of VDD below its high level at tt and 43.5 % at ss, 5.8 % of VDD short of a glitch.

`make sizing` took 9 min 25 s of wall time and 44 min 44 s of CPU time on this machine's eight cores at commit 6b9edb7. Most of it went to the five candidates without a layout, whose six tries on the ladder took 292 to 546 s for each candidate.

After the study the chosen sizes went through `make widths` and `make wiring` (see Layout). The committed cell carries 19.64 fF of wiring, and in the `make test` at commit bd3e9b8 signoff's paper_hyb gave 208.1 ps of worst delay at tt, 342.2 ps at ss and 36.15 fJ, so every paper row of the hybrid passes. Against its single routing in the study (206.5 and 339.6 ps) the descended routing has 0.25 fF less wiring and is 1.6 and 2.6 ps slower, because the descent lowers the sum of the wiring and not the share on the nets of the worst arc.

FA_MIR28_X1 keeps its sizing as the reference. Its 16-bit row cannot be judged until the cascade benches exist.

## Schematic truth table

The schematic truth-table bench (`flow/schematic_bench.py`) holds each of the 8 input codes for 2 ns from ideal sources with 20 ps edges, with 1 fF on S and on CO, and reads each output 20 ps before the end of its code. The run is at tt, 1.2 V and 25 C. A high must be at least 1140 mV (95 % of VDD) and a low at most 60 mV (5 % of VDD). Every code passes.

| A | B | CI | S (mV) | CO (mV) |
|---|---|---|---|---|
| 0 | 0 | 0 | 0.000 | 0.000 |
| 0 | 0 | 1 | 1200.002 | -0.002 |
| 0 | 1 | 0 | 1199.998 | 0.002 |
| 0 | 1 | 1 | 0.005 | 1200.000 |
| 1 | 0 | 0 | 1199.997 | 0.001 |
| 1 | 0 | 1 | 0.006 | 1200.000 |
| 1 | 1 | 0 | -0.000 | 1200.004 |
| 1 | 1 | 1 | 1200.002 | 1199.995 |

Command:

```
.venv/bin/python -m pytest -q -s flow/tests/test_schematic_truth.py -k FA_HYB22_X1
```

The levels reach the rails, as the reading of the modules expects, because every input is an ideal source and every output has a strong path in every code. The swing behind real drivers and at speed is left to the paper and cascade benches.

## Charge drawn by CI

Because S is passed from CI through P4, the CI input draws part of the S load. We measured this at schematic level with `flow/ci_charge.py`, for comparison with the pin capacitance that characterisation will report later.

The deck holds one copy of the cell for every side state and S load, with A and B held by DC sources. CI is driven by an ideal ramp from 0 to 1.2 V in 20 ps at 0.5 ns and back to 0 V in 20 ps at 2.5 ns. S is loaded with 1 fF and then 6 fF, and CO with 1 fF. The charge delivered by the CI source is integrated over the 2 ns that follow the start of each edge and divided by the swing. The run uses the kit's tt models at 1.2 V and 25 C, a 1 ps largest time step and one ngspice thread. The same deck writer run on a bare 10 fF capacitor gives 10.000 fF on both edges, and the test requires it within 5 %.

| A | B | S 1 fF, rise (fF) | S 1 fF, fall (fF) | S 6 fF, rise (fF) | S 6 fF, fall (fF) |
|---|---|---|---|---|---|
| 0 | 0 | 10.606 | 7.656 | 15.283 | 8.870 |
| 0 | 1 | 6.035 | 6.037 | 6.035 | 6.037 |
| 1 | 0 | 6.035 | 6.037 | 6.035 | 6.037 |
| 1 | 1 | 10.703 | 7.777 | 15.368 | 9.009 |

The figures are from the run of test_fa_hyb22_ci_charge on the sized schematic at commit 5440883 on 2026-12-24. The largest figure is 10.703 fF with S at 1 fF and 15.368 fF with S at 6 fF, both on the rising edge with A = B = 1. With the start sizes (commit f58ae48) the same run gave 9.109 and 13.780 fF, so the wider P4 and INC add about 1.5 fF to every side state.

Command:

```
.venv/bin/python -m pytest -q -s flow/tests/test_ci_charge.py
```

We read the table as follows:
- With A = B, X is 0 and a rising CI charges S through P4. The extra 5 fF on S adds 4.677 fF (A = B = 0) and 4.665 fF (A = B = 1) to the rising edge.
- On the falling edge with A = B, TG6 turns on while P4 still conducts, so most of the S charge goes to the driver of X. The extra 5 fF adds only 1.214 fF and 1.232 fF.
- With A and B different, X is 1 and S is switched through N4 to CIN and through TG6 to X. CI then sees its gates and the source of P4, which is off, and the figure does not move with the S load.

The charge drawn by CI therefore depends on the side state (by a factor of 1.77 at 1 fF on S) and, with A = B, on the S load.

## Layout

`slicegen` draws the cell from this CDL at 22 sites (44.352 um2), with CI and CO on the template's carry pins, under its area goal of 23. Its devices are packed within 19 sites and the spare is spread, and it is routed under the wiring bound that `make wiring` committed (see Placer and router, in `doc/`). With the chosen sizes, `make widths` found the same pair as for the start sizes in 3 min 17 s. Packed within 16 to 18 sites, or at 16 to 21 sites in all, the router found no routing for any of the six placements it tried (see `cells/widths.toml`). At packings of 16 and 17 sites the S pin found no legal place within its window, and every unsat core of the other pairs names CI and CIN, beside the carry pins, with two to eight other nets. The descent of `make wiring` for the chosen sizes took the router's cost from 21525 to 20372 aF in its first five rounds and gained nothing in the next thirteen, and we stopped it there, after 20 min 27 s. The cell passes signoff's drc, lvs, pex, lef and original checks and abuts every other row cell.

The fault `hyb_cut_carry_node` cuts the AND and OR sources of TG3 and TG4 off their nets in a patched generator and widens the cell to 32 sites, because the cut ends, wired as nets of their own, found no routing at 26 to 30 sites when the fault was first planted. LVS of the patched copy reports AND and OR unmatched in the schematic and the layout's AND and OR split in two.

## Not done

- The truth table and the CI charge are at schematic level with no wiring capacitance, at tt, 1.2 V and 25 C only, from ideal sources.
- The pass-chain limits are not measured.
- The sized cell misses the 16-bit carry rows in a 16-bit ripple, at tt, at ss and in the mismatch row at tt, as the carry4 columns of the sizing table show (design review row 59). The rows stay pending, and the array and its cascade benches are not built yet.
- The study judged each candidate on one routing with no descent. Only the chosen sizes were descended, so a candidate that lost by a few ps might win after its own descent.
