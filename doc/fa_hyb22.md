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

Every device has L = 0.13 um and uses sg13_lv_nmos or sg13_lv_pmos, with bulk on VSS or VDD.

| devices | nMOS W | pMOS W |
|---|---|---|
| INA, INC (as INV_X1) | 0.50 um | 0.74 um |
| TG1 to TG6 | 0.50 um | 0.74 um |
| N2, N3, N4, P2, P3, P4 | 0.50 um | 0.74 um |

These are the starting sizes. The sizing study can move them before the layout is frozen.

## Schematic truth table

The schematic truth-table bench (`flow/schematic_bench.py`) holds each of the 8 input codes for 2 ns from ideal sources with 20 ps edges, with 1 fF on S and on CO, and reads each output 20 ps before the end of its code. The run is at tt, 1.2 V and 25 C. A high must be at least 1140 mV (95 % of VDD) and a low at most 60 mV (5 % of VDD). Every code passes.

| A | B | CI | S (mV) | CO (mV) |
|---|---|---|---|---|
| 0 | 0 | 0 | 0.000 | 0.000 |
| 0 | 0 | 1 | 1200.001 | -0.004 |
| 0 | 1 | 0 | 1200.000 | 0.003 |
| 0 | 1 | 1 | 0.002 | 1199.999 |
| 1 | 0 | 0 | 1199.998 | 0.000 |
| 1 | 0 | 1 | 0.002 | 1199.999 |
| 1 | 1 | 0 | 0.000 | 1200.004 |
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
| 0 | 0 | 9.109 | 6.248 | 13.780 | 7.170 |
| 0 | 1 | 5.137 | 5.139 | 5.137 | 5.139 |
| 1 | 0 | 5.137 | 5.139 | 5.137 | 5.139 |
| 1 | 1 | 9.067 | 6.407 | 13.745 | 7.336 |

The figures are from the run of test_fa_hyb22_ci_charge at commit f58ae48 on 2026-12-23. The largest figure is 9.109 fF with S at 1 fF and 13.780 fF with S at 6 fF, both on the rising edge with A = B = 0.

Command:

```
.venv/bin/python -m pytest -q -s flow/tests/test_ci_charge.py
```

We read the table as follows:
- With A = B, X is 0 and a rising CI charges S through P4. The extra 5 fF on S adds 4.671 fF (A = B = 0) and 4.678 fF (A = B = 1) to the rising edge.
- On the falling edge with A = B, TG6 turns on while P4 still conducts, so most of the S charge goes to the driver of X. The extra 5 fF adds only 0.922 fF and 0.929 fF.
- With A and B different, X is 1 and S is switched through N4 to CIN and through TG6 to X. CI then sees its gates and the source of P4, which is off, and the figure does not move with the S load.

The charge drawn by CI therefore depends on the side state (by a factor of 1.77 at 1 fF on S) and, with A = B, on the S load.

## Layout

`slicegen` draws the cell from this CDL at 22 sites (44.352 um2), with CI and CO on the template's carry pins, under its area goal of 23. Its devices are packed within 19 sites and the spare is spread, and it is routed under the wiring bound that `make wiring` committed (see Placer and router, in `doc/`). Packed within 16 to 18 sites, or at 16 to 21 sites in all, the router found no routing for any of the six placements it tried (see `cells/widths.toml`). Those unsat cores name CI, CIN, CO, AND and OR, the nets of the carry mux, which gathers its eight pass devices around the carry pins on the left, and at packings of 16 and 17 sites the S pin found no legal place within its window. The cell passes signoff's drc, lvs, pex, lef and original checks and abuts every other row cell.

The fault `hyb_cut_carry_node` cuts the AND and OR sources of TG3 and TG4 off their nets in a patched generator and widens the cell to 32 sites, because the cut ends, wired as nets of their own, found no routing at 26 to 30 sites when the fault was first planted. LVS of the patched copy reports AND and OR unmatched in the schematic and the layout's AND and OR split in two.

## Not done

- Every figure above is at schematic level with no wiring capacitance, at tt, 1.2 V and 25 C only. The ss corner was not run.
- The inputs are ideal sources. Levels behind real drivers, delays, energy and the pass-chain limits were not measured.
- The sizes have not been through the sizing study.
