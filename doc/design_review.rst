Design review
=============

The plan was read by three reviewers before any cell was drawn, and a scratch probe on the fixed template found three more faults. A second review of the plan added rows 11 to 18, most of which wait for parts not built yet, the review of the first landing added rows 19 and 20, row 21 records why the router was rewritten, and one reviewer's pass on the grid router and the placer's start added rows 22 to 27. Row 28 came with the support cells and row 29 with the add8 block. Rows 30 to 38 are the findings of the review of the add8 landing, measured on the landed main in a fresh clone, row 39 came with the ss corner in add8's flow, row 40 with the paper and fanout benches, rows 41 to 50 are one reviewer's pass on the dense adders' plan, with what it found in the landing, rows 51 to 53 come from the review of the bench and dense-adder landings, and rows 54 to 58 are one reviewer's pass on the paced bench step. The table gives each case in our words, the fix or the reason for none, and what covers it now. A row that names a pending key has no cover yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - A pMOS drawn up to y = 3.68 um under pSD that ended at 3.86 um kept only 0.18 um of pSD around its gate, where pSD.i needs 0.30 um.
     - high
     - pSD band raised to 4.02 um, pMOS band 2.41 to 3.72 um, nMOS band 0.48 to 1.79 um. The placer encodes pSD.i and pSD.j.
     - signoff drc and abutment on every cell; readback test with a pMOS gate 5 nm into the pSD.i margin
   * - 2
     - NWell and pSD stopped at the cell sides, so a pMOS near a row end broke NW.c and pSD.c, and an array one slice wide had no TAP.
     - high
     - NWell 0.24 um and pSD 0.07 um past both sides; TAP at both row ends, every 40 sites and at the start of each array bit row.
     - signoff drc and abutment on the drawn cells; signoff routed on add8, whose 10 rows each hold a TAP at both ends and one every 40 sites along each well-sharing pair (The add8 block and the OpenROAD platform, Platform); arrays wait under ``todo:view:tiler``
   * - 3
     - The TAP's diffusion under VSS had no pSD, so it was N+ and no block had a substrate tie.
     - medium
     - The TAP carries its own ptap pSD from y = -0.18 to 0.18 um.
     - signoff drc and abutment on TAP; signoff routed on add8 with its 32 TAPs
   * - 4
     - CI capacitance measured at the lightest load is far below the figure at rated load, so a datasheet value would fail the arcs check.
     - high
     - CI, the MUX data inputs and the XOR pass inputs are stated as signoff measures them, max_capacitance bounds S, and the datasheet gives CI against the S load.
     - signoff arcs (capacitance within a factor of 1.35) on FA_HYB22_X1 and MUX2_TG_X1 at tt and ss in every run; ``flow/tests/test_pin_measures.py`` compares the extracted CI with the schematic-level figure (FA_HYB22_X1, Charge drawn by CI) plus its wiring (12.69 against 12.35 fF); the datasheet's CI against the S load waits under ``todo:view:datasheets``
   * - 5
     - Layout faults cannot be planted through the CDL, because the layout is drawn from the same CDL, and a copied CMake folder keeps its old source path.
     - high
     - Faults patch the generator or the CDL as the plan lists; each fault build configures a new build folder inside the copy.
     - ``solver_drop_spacing``, ``solver_drop_spacing_readback``, ``hyb_cut_carry_node`` and ``mux_swap_s_d0`` in every signoff run
   * - 6
     - The first budget overran 60 minutes of CI on two cores.
     - high
     - Work budgeted in core-minutes, one characterisation job per arc, short mismatch benches, long runs outside CI.
     - ``.ci/run`` prints the wall and CPU time of each step; ``taskset -c 0,1 bash .ci/run`` in a clean clone of commit 0930a1a took 808 s on 2026-12-23 with twelve cells, their characterisation at two corners (369 s, 12.2 CPU minutes against the budget's 20), the add8 flow at tt and ss (77 s, 2.1 CPU minutes against 4) and four faults
   * - 7
     - Proving the least width of an adder row inside the build would run out of rlimit and stop it.
     - high
     - Widths are committed in ``cells/widths.toml`` and solved at that width only.
     - generator build in CI; ``make widths`` searches upward from the odd-degree bound (INV_X1 3 sites at its bound, MUX2_TG_X1 8 sites with 6 and 7 unroutable), which is no proof of the least width, so ``todo:study:widths`` stays
   * - 8
     - Ptap pSD pulled in from the TAP's sides left 0.14 um gaps between neighbouring TAPs (pSD.b).
     - high
     - Ptap pSD runs 0.07 um past both sides.
     - signoff abutment
   * - 9
     - Tap contacts at free positions merged into bars against a TAP in the flipped row (CntB.a1, CntB.b2).
     - high
     - Tap Activ across the whole TAP, one contact on each site centre.
     - signoff abutment
   * - 10
     - Area bounds on the drawn bounding box counted wells and rails past the outline, so no cell could pass.
     - high
     - Area bounds became goals on the LEF outline area that lvs records.
     - signoff goals, passing for INV_X1, TAP and the fills
   * - 11
     - In a carry-save column, S of one hybrid adder feeds B of the next, so one driver charges a chain of pass gates that per-cell Liberty tables do not model. B's stated capacitance also leaves out the CO load it drives while A = 1.
     - high
     - Not built yet. A, B and CI are stated as signoff measures them, with max_capacitance on S and CO. The library limits a chain to 4 pass devices in series between restoring drivers, ``cells/pass_arcs.toml`` lists each cell's pass arcs and hops, ``flow/passchain.py`` checks every structural netlist against the limit, and a derate for columns of 1 to 4 adders is measured.
     - waits under ``todo:study:pass_chain``, ``todo:view:pass_arcs`` and ``todo:view:passchain``
   * - 12
     - An array placed against kit rows shorts VDD to VSS where the 4.20 um and 3.78 um row pitches put opposite rails on one line, and its NWell reaches into the kit cells.
     - high
     - Not built yet. Each array is a CLASS BLOCK macro with a margin inside its outline (1.44 um at the sides, 1.68 um at the bottom, a top margin that makes the height a whole number of kit rows), Metal3 edge pins and Metal4 power straps. The block mac16 places RIPPLE16_HYB22 among kit rows and is signed off as a block.
     - waits under ``todo:study:array_margin`` and ``todo:cell:mac16``
   * - 13
     - The 16-bit carry rows can pass with bare sums and ideal operand sources, although in a real chain each bit's S load and operand driver slow the carry.
     - medium
     - Not built yet. The cascade benches carry 6 fF on every S and on CO15, drive A and B through BUF_X2 on a supply of their own, and report the worse of both CI0 edges under A = 0, B = 1 and under A = 1, B = 0.
     - waits under ``todo:bench:cascade16_hyb``, ``todo:bench:cascade16_mir`` and ``todo:bench:mc_cascade16_hyb``
   * - 14
     - With the kit platform's default halos (2 um from ``cut_rows``, 40 um from ``MACRO_PLACE_HALO``) no kit cell stands against the array, so DRC and LVS of mac16 pass for any margin, even none.
     - high
     - Not built yet. mac16 sets both halos to zero in its own tap-cell script and flow settings, fixes the array on a kit row line and site, and a test on the final odb fails unless a kit instance touches each of the array's four sides.
     - waits under ``todo:cell:mac16`` and ``todo:study:mac16_edges``
   * - 15
     - The earlier budget gave 60 to 63 minutes on two cores by its own figures, and sampled logic on the arrays had no line at all.
     - high
     - The two-core wall time is held to 50 minutes and 93 core-minutes. The arrays get their own short ``vectors`` and ``step_ns``.
     - ``.ci/run`` prints each step's wall and CPU time; the two-core run of row 6 is the first measurement against the 50-minute line
   * - 16
     - The array's Liberty cannot come from characterisation, because RIPPLE16_HYB22 has 321 arcs and A0 to S15 alone has 2^15 side states.
     - high
     - Not built yet. OpenSTA's ``write_timing_model`` writes the array's model for each corner from the tiled netlist and our cell Liberty. mac16's SDC carries the pass derate and a 10 % derate until the ff corner is characterised. CI0 to CO15 and B0 to S15 are compared with cascade16's ngspice run of the extracted array within 10 %.
     - waits under ``todo:study:macro_model``
   * - 17
     - Counting an array as restoring hides pass hops, so S5 of RIPPLE16_HYB22 into B of an FA_HYB22_X1 counts 2 where the real path has 5.
     - medium
     - Not built yet. The array rows of ``cells/pass_arcs.toml`` are generated from the array description, and ``flow/passchain.py`` fails on any cell of ours that is neither in the table nor restoring.
     - waits under ``todo:view:pass_arcs`` and ``todo:view:passchain``
   * - 18
     - Under A = 0 and B = 1 every rising carry and every sum of the hybrid chain is charged from B's buffer, up to 138 fJ an add that its own supply never sees.
     - medium
     - Not built yet. The cascade benches put the A and B buffers on a supply of their own and add their share, give the energy of each pattern, and check the hybrid once against 16 x (C_S + C_carry) x VDD^2.
     - waits under ``todo:bench:cascade16_hyb`` and ``todo:study:cascade_energy``
   * - 19
     - INV_X1 is drawn by a recipe of its own, so every further cell drawn that way repeats each rule in code, and a rule fix in the router would not reach it.
     - medium
     - Every cell with devices goes through the one placer and router. The cut-node fault patches those general steps.
     - INV_X1, MUX2_TG_X1, FA_HYB22_X1 and FA_MIR28_X1 are drawn by the placer and router, and the cut-node fault ``hyb_cut_carry_node`` patches them, in every signoff run
   * - 20
     - In a fresh clone with no ``.venv`` and an empty HOME, ``make`` stopped in CMake because the z3 headers come from the wheel that only ``.ci/run`` installed.
     - high
     - ``make`` checks and installs the Debian packages, creates ``.venv`` from ``requirements.txt``, and stops at once without a kit under ``PDK_ROOT``. ``make test`` stops at once without ``signoff``. ``.ci/run`` calls the same make steps.
     - ``flow/tests/test_make_setup.py`` in every ``make test``; ``make`` and ``make test`` in a fresh clone with an empty HOME at each review, the first timed in the README
   * - 21
     - With one Metal1 trunk per net, FA_MIR28_X1 found no routing at any width up to 34 sites, and the placer's descent kept its first model, which broke the diffusion in almost every gap.
     - high
     - The router works on a grid of track crossings and gives each net a path between neighbouring terminals. The placer starts from a beam search's order, and the carry nets count as present at the first column.
     - signoff drc, abutment, lvs, pex, lef and original on both adders in every run; GoogleTest ``Placer.MirrorAdderGatesAlignInEveryColumn`` and ``Router.UnroutableWidthNamesTheNets``
   * - 22
     - The clause for an island under its least area counted wiring that the model already used, so the solver could return the same model until its 400 solves ran out, and the build then stopped with a message about nets falling apart.
     - medium
     - The clause offers only unused wiring of the island's own layer, and a spent loop names the island.
     - no cell reaches this path, and no test plants such an island
   * - 23
     - Two pieces of one net whose corners stand closer than the spacing (two pads of one gate net on adjacent tracks at the 0.395 um pitch, 0.153 um against Gat.b) were neither forbidden nor filled.
     - medium
     - Such a pair is never used together, and the build stops if a notch is still open after four passes of filling.
     - signoff drc on the drawn cells; no test plants a corner gap
   * - 24
     - ``make widths`` wrote any failure to route as if it were a proof, and its threads took every core.
     - medium
     - The note in ``cells/widths.toml`` says "least width found (a search, not a proof)", and ``make widths`` passes ``JOBS`` to ``slicegen --jobs``.
     - waits under ``todo:study:widths``
   * - 25
     - Each starting order and the fallback solve of the placer had the full rlimit, so a placement could spend about nine times its limit.
     - low
     - Every check of a placement spends from one rlimit.
     - GoogleTest ``Placer.ExhaustedRlimitIsUndecided``
   * - 26
     - Fixed shapes are not checked against each other, so a rail contact on the far band would have had an unchecked strap across the channel.
     - low
     - The build stops for a diffusion tied to the rail of the other band.
     - no current cell has one, and no test plants one
   * - 27
     - The generator notes claimed Activ spacing among the routing checks and said islands grow along their wire.
     - low
     - The notes say what the code checks and that Metal1 islands grow in x and Metal2 islands in y.
     - read against ``router.cpp`` for this pass
   * - 28
     - ``slicegen --prove-widths`` on the four support cells rewrote ``cells/widths.toml`` with the notes of those four only, so the search notes of every other cell were lost.
     - low
     - The width search reads the notes already in the file and keeps those of the cells it does not search.
     - GoogleTest ``Widths.WrittenFileReadsBack`` and ``Widths.MissingFileForNotesFails``
   * - 29
     - Holding every instance of add8 with ``set_dont_touch`` to keep the netlist as written leaves their VDD and VSS pins on no net, because ``global_connect`` skips a held instance (ODB-0383).
     - high
     - ``blocks/add8/keep_nets.tcl`` holds the nets only, and the repair steps, port buffers and tie cloning are switched off in the block's ``config.mk``.
     - signoff routed (LVS of add8, 654 devices) in every run; an OpenROAD run on add8's first database with one held instance gave ODB-0383 and no VDD net on it, and VDD on its free neighbour
   * - 30
     - On the paper bench at tt the extracted FA_HYB22_X1 took 260 ps of worst delay against 172 ps for its CDL and the 220 ps row, and its 16-bit chain 3416 ps against 2175 ps and the 3000 ps row. Its 20.8 fF of wiring is 0.43 fF per um2, where the kit's xor2_1 and mux2_1 carry 0.23 and 0.28.
     - high
     - The router counts each net's wiring capacitance with coupling between nets (rows 36 and 46), ``make wiring`` commits each cell's least cost, and the cells are routed under it. FA_HYB22_X1 carries 19.3 fF at 22 sites (0.44 fF per um2) and FA_MIR28_X1 15.3 fF at 20 sites (0.38), from 20.8 and 19.5. The hybrid's worst paper delay fell from 277 to 255 ps at tt with the 20 ps step. Its sizes are now chosen on extracted netlists (row 32).
     - paper_hyb in every signoff run, on the extracted netlist at tt and ss (Paper and fanout benches), which gave 208.1 ps at tt and 342.2 ps at ss with the sized cell in the ``make test`` at commit bd3e9b8, so both delay rows pass; the wiring goals stand under ``omnislice:goals:FA_HYB22_X1.wiring_fF`` and ``omnislice:goals:FA_MIR28_X1.wiring_fF``, and the 16-bit rows wait under the cascade rows of ``signoff/pending``
   * - 31
     - The placer alone fits FA_HYB22_X1 in 16 sites and FA_MIR28_X1 in 17, but the router needed 24 and 26. Every unsat core at 23 sites named CI with CO or CIN beside the carry pins, whose Via1 could only take tracks 4 and 5, and a column whose two bands have different gate nets stacked two gate pads.
     - high
     - Carry pins cover tracks 2 to 7 with their Via1 on any of them, and the placer packs the devices within a placement width of its own and spreads the spare beside split-gate columns and across contacts and breaks. ``make widths`` searched both widths: FA_HYB22_X1 is 22 sites packed within 19 and FA_MIR28_X1 20 packed within 17. Independent gate x for the two bands is not built, because packing met the area goal without it.
     - signoff goals (both area goals pass in this landing's run); ``Placer.PlacementWidthBelowTheBoundIsUnsat``, ``Placer.SpareGoesBesideSplitColumns`` and ``Router.CarryViaTracksFollowThePinLength`` in ctest; the gate columns wait under ``todo:view:gate_columns``
   * - 32
     - The hybrid was sized at schematic level. Its extracted devices alone give 146 ps, and the worst arc (011 to 111, S rising through INA, AN, N3, X and P4) gained 52 ps from twice INA's width in scaled copies of the extracted netlist.
     - medium
     - ``make sizing`` drew, extracted and benched 24 candidates of ``cells/sizing.toml`` at tt and ss with paper_hyb and a 4-bit carry bench, and the CDL holds the chosen sizes: INA at 1.75 times, INC at 1.25 times and P3, N3, P4 and N4 at 1.5 times the start widths (FA_HYB22_X1 notes, Sizing study). The worst arc is now CO rising on 010 to 110.
     - the table of every candidate from ``make sizing`` at commit 6b9edb7; ``flow/tests/test_sizing.py`` (the choice in both orders, a candidate whose run failed, a glitch, a garbled result, each row just past its bound); paper_hyb in the ``make test`` at commit bd3e9b8 (208.1 ps at tt, 342.2 ps at ss, 36.15 fJ)
   * - 33
     - add8 closed its flow with one max-capacitance violation: BUF_X2 on CI drove the nine MUX2_TG_X1 selects, 72.7 fF with extracted wiring against the 64 fF at the edge of every cell's table, so INV_X4 and BUF_X2 were held to what INV_X1 can drive.
     - medium
     - Each output's load index and max_capacitance come from its own drive (row 37), the header states default_max_transition, and signoff's electrical check of add8 (``signoff/add8.toml``) fails on any slew, capacitance or fanout beyond the Liberty's. BUF_X2 now takes 230 fF at tt and 150 fF at ss.
     - signoff electrical of add8 in every ``make test`` (10 of 10 items pass in the ``.ci/run`` of commit 4f6dd73); ``flow/block_report.py``, which judged the flow's final report before, is removed (row 61)
   * - 34
     - With A = B = 0 at bit 7 of add8, P4 passes CI to S, so the previous carry drives the S load. ngspice gave 237 ps where OpenSTA gave 187 ps, 27 to 32 % short, and a carry fed from B was 8 % short because B was an ideal source in characterisation.
     - medium
     - Not built yet. The pass-chain study adds this stage as a case, and the datasheets state the derate.
     - waits under ``todo:study:pass_chain``
   * - 35
     - internal_power was one number for each edge, measured at 80 ps and 1 fF, so OpenSTA's power report used that energy at every slew and load.
     - medium
     - Internal power is a table on each output's slew and load grid, taken from the timing runs themselves, the largest over side states for each output edge.
     - ``flow/tests/test_characterize.py`` compares INV_X1's tables on both output edges at 1, 8 and 64 fF with a direct run over a fixed window (within 5 %), ``flow/tests/test_pin_measures.py`` compares them with C VDD^2 of its switched capacitance, and signoff arcs simulates each cell's energy again at tt and ss in every run
   * - 36
     - A wiring descent inside the build could not take a step. The placer's rounds had 1.56 M of rlimit, while one routing of the hybrid takes 18 to 24 M and one of the mirror 86 M, so the wiring would have stayed at 20.8 and 19.5 fF.
     - high
     - ``make wiring`` descends outside CI, re-routing every set of seven nets in turn with the rest held, and commits each cell's least cost, its rlimit and its routing's elements in ``cells/wiring.toml``. The build routes once under that bound as a hard constraint, with the committed elements tried first as assumptions.
     - ``Router.BoundBelowTheLeastCostStopsTheBuild`` and ``Router.RlimitOfOneUnderTheBoundIsUndecided`` in ctest; the wiring goals in every signoff run
   * - 37
     - With a 640 ps input, the slew of FA_HYB22_X1 CO was 0.700 ns at 1 fF (tt), S 0.669 ns and MUX2_TG_X1 Y 0.646 ns, all above a 0.64 ns max_transition. A limit set on the whole output slew would give these pass outputs no load at all, and every such net in add8 would be flagged.
     - medium
     - max_capacitance is the load at which, with an 80 ps input, the slew that the stage adds stays within max_transition, and max_transition stays at the top of the slew index. FA_HYB22_X1 S and CO take 60 and 57 fF at tt and 36 and 34 fF at ss in the make test run at commit bd3e9b8.
     - the Liberty writer fails a table whose largest load is not the max_capacitance or whose 80 ps row adds more than 640 ps there (``flow/tests/test_liberty.py``, at the limit and 1 ps past it); ``flow/tests/test_characterize.py`` runs INV_X1 directly at its max_capacitance and at 1.25 times it; signoff liberty and arcs in every run
   * - 38
     - The platform read the typical Liberty alone, so the final report of add8 held tt only. OpenSTA on its final database with the slow Liberty gave -0.55 ns of setup slack at ss, from A[0] through seven hybrid carries to S[7].
     - medium
     - The platform sets ``CORNERS`` to tt and ss with each corner's Liberty, and ``signoff/add8.toml`` times add8 at each corner of its locked specification with our Liberty as each corner's extra library and parasitics extracted afresh. A negative setup slack stands in ``signoff/pending`` under signoff's key with its figure. add8 keeps its 5 ns clock.
     - signoff slack and corners of add8 in every ``make test``: +1.291 ns at typ_1p20V_25C and -0.370 ns at slow_1p08V_125C in the ``.ci/run`` of commit 4f6dd73, pending as ``add8:slack:output_setup/func/slow_1p08V_125C``; the fast corner waits under ``add8:corners:cells/func`` and its slack rows
   * - 39
     - With the ss corner's negative slack, the floorplan step's own timing repair swapped the hybrid adder hyb6 of add8 for FA_MIR28_X1, whose function is the same, and the routed block still passed signoff's routed check. With that swap refused, its pin swapping tried to exchange an adder's inputs on held nets and stopped the flow (ODB-0372). The floorplan step sets no dont-use cells of its own.
     - high
     - add8 lists every cell that has another of the same function as ``DONT_USE_CELLS``, sets them dont-use itself before the floorplan (``blocks/add8/dont_use.tcl``), and skips pin swapping. BUF_X2 stays usable, because ``repair_design`` stops when the library has no buffer.
     - signoff equiv and rtl of add8 in every ``make test``, which compare the final netlist with the synthesised one and with ``add8.v``
   * - 40
     - The twelve paper and fanout runs took 604 s of ngspice CPU time in an eight-core ``make test`` (10.1 core-minutes), 711 s (11.8) in the eight-core ``.ci/run`` and 843 s (14.0) in the two-core one, where they share two cores with signoff's other checks, against the plan's 12 for spec benches. The fanout runs take more than four fifths, nearly all of it device evaluation at the 20 ps largest step through the settled part of each vector. FA_HYB22_X2's two benches would add about 3.3 core-minutes more.
     - medium
     - The paced step of rows 54 to 58, after one reviewer's pass: a step near 10 ps through the first 1.28 ns of each vector and up to 500 ps after it.
     - ``make bench-time`` prints the figure in every ``.ci/run``: 280 s (4.7 core-minutes) in the two-core ``.ci/run`` of commit efcfacf, against 712 s for the 20 ps step in that of commit f58ae48; the comparison run in the bench notes (Paper and fanout benches, Comparison with the fixed step)
   * - 41
     - With ``phase`` set to ``always_false``, z3 ignores initial values, so committed phases would leave the bounded solve in CI unguided. A search at the hybrid's committed bound with its phases ran out of a 400 M rlimit after eight minutes.
     - high
     - The committed routing's elements go in as assumptions first, so the model checks every rule, the connections and the bound on them in one solve, and ``always_false`` is left off when phases are given. Where the model refuses them, the solver searches from them as first values.
     - ``make cells`` in every CI run: FA_HYB22_X1 11.6 s and FA_MIR28_X1 14.4 s in this landing's build; ``Router.BoundBelowTheLeastCostStopsTheBuild`` routes INV_X1 again from its committed elements
   * - 42
     - Nothing held an adder's generation under 60 s. Wall time follows the rlimit poorly once a pseudo-Boolean cost is in: one descent round of 42 M ran 669 s in the prototype, and rounds here of 6 to 14 M took 36 to 103 s.
     - high
     - Descent rounds are limited by the SAT core's conflicts (20,000 a solve) and by 20 connection solves as well as by the rlimit, all counts. The build's single solve is the assumption check above.
     - ``make cells`` prints each cell's time in every CI run; ``.ci/run`` prints each step's wall and CPU time, and the two-core figure is measured with ``taskset -c 0,1 bash .ci/run`` and compared with the plan's Budget line
   * - 43
     - A bound that one placement cannot meet sent the build on to the next placement, so it could route a different placement, or prove up to five routings unsat on every run.
     - high
     - Each wiring record names the placement that was routed (its attempt and a fingerprint of its description). The build excludes the earlier ones without routing, routes that one alone, and stops on a fingerprint that differs.
     - ``Cells.PlacementUnlikeTheCommittedOneStopsTheBuild`` in ctest
   * - 44
     - A bound kept across a change of widths, placer or template belongs to another layout.
     - high
     - Each record holds the cell and placement widths it was made at, and the build stops on a mismatch with ``run make wiring``. ``make wiring`` starts from a record only at the same widths.
     - the build's checks above; ``Wiring.*`` in ctest for the file's form
   * - 45
     - The planted faults redraw cells (a new placer pitch, a swapped CDL, cut nodes at 32 sites), so each cell's committed bound would belong to another layout and the build would stop before the check that must catch the fault.
     - high
     - Each patch carries the redrawn cells' wiring entries from one routing by the patched generator, written by ``tests/faults/refresh_wiring.sh``; the entries check nothing.
     - signoff faults in every run, each fault still failing its own check
   * - 46
     - The first cost split the capacitance wrongly: the ends of each wire step overlapped the next and faced the neighbours' steps, so a routing that Magic extracted at 20.0 fF cost 37.5 fF.
     - high
     - Wire steps count their node-to-node length, facing pieces leave out the end caps and a Via1's pads, and sidewall coupling counts up to 0.8 um. Fringe shielding and Metal2 over Metal1 crossings are not modelled.
     - ``flow/tests/test_wiring_estimate.py`` holds each adder's cost within 25 % of its extracted wiring (FA_HYB22_X1 20.17 against 19.31 fF, FA_MIR28_X1 14.07 against 15.26 in this landing's build); ``Router.SidewallCouplingByHand`` in ctest
   * - 47
     - Two planned tests could not fail as meant: an rlimit of 1 would stop the placer before the router, and a descent that holds nets proves no least cost.
     - medium
     - The rlimit test routes a fixed placement under a bound; the bound test asks for one aF less until the router proves that none exists. On INV_X1 the build's own search found a cheaper routing than a whole-routing descent had stopped at.
     - ``Router.RlimitOfOneUnderTheBoundIsUndecided`` and ``Router.BoundBelowTheLeastCostStopsTheBuild`` in ctest
   * - 48
     - Spare width spread over contacted gaps lengthens shared diffusion and adds junction charge.
     - medium
     - Not changed. The rule that routed the hybrid at 22 sites spreads over contacted gaps too, and giving the carry pins' end more made it harder to route. The effect is in the paper bench figures (Placer and router, Results).
     - paper_hyb and paper_mir in every signoff run
   * - 49
     - A net's span weighted by pitch rounds to the same weight across a contact as across Gat.b, and the beam search's start ignored the span's pitch.
     - low
     - The placer's weights were doubled so the span counts 2 for Gat.b, 3 across a contact and 5 across a break, and the beam search uses the same terms. Before the descent, this placer's first routings carried 5 to 7 % more estimated wiring than the old one's on both adders, a difference within the spread of single placements.
     - ``make widths`` and ``make wiring`` figures (Placer and router, Results)
   * - 50
     - A width search over every cell and placement width is hours, and a parallel search could depend on the thread count.
     - low
     - ``make widths`` tries placement widths from the least packing up to three sites more at each cell width, in a fixed order, and keeps the first pair in that order that routes, whatever ``JOBS`` is.
     - ``cells/widths.toml`` notes; at packings of 16 and 17 sites the hybrid's S pin found no legal place in its window, which no test covers yet
   * - 51
     - Three tests could not fail as meant. The by-edge pin capacitance test ran on INV_X1, whose edges differ by 0.2 % against its 1 % tolerance, so swapped edges passed. The fanout case gave FO-4, FO-8 and FO-16 one delay and asserted FO-16 alone. The CI charge reference was read from the table in the adder notes, while the schematic run behind that table asserted only that each figure was positive.
     - medium
     - The by-edge test runs on FA_HYB22_X1 A (18.87 against 9.92 fF at 40 ps) against a direct run of each edge and fails when the rise matches the fall's direct run. The fanout case gives the three loads 80, 130 and 210 ps and asserts each. The CI charge run is compared with every figure of the table within 0.2 %, which the two closest side states (0.25 % apart) would break if swapped.
     - ``flow/tests/test_pin_measures.py``, ``flow/tests/test_bench_figures.py`` and ``flow/tests/test_ci_charge.py``, each with a swapped case
   * - 52
     - ``pytest.approx`` with only a relative tolerance keeps an absolute floor of 1e-12, so every relative check of a figure in farads, coulombs or joules passed whatever the value (``1.9e-14 == approx(1.0e-14, rel=0.01)`` is true), and the delay checks in seconds were held to 1 ps at best.
     - high
     - Every relative check of such a figure gives ``abs=0``, or an absolute floor of its own stated beside it.
     - the tests themselves; a new check of a small figure must state its floor
   * - 53
     - Read beside the kit's typical library, the internal energy of MUX2_TG_X1 Y rising from D0 and D1 and of FA_HYB22_X1 CO rising from B was negative at every point, with no convention stated, and FA_HYB22_X1 CO fall_transition fell with load at 10 ps (100.6 ps at 1 fF, 86.4 ps at 1.96 fF). No kit table falls with load.
     - medium
     - The convention is stated (the cell's own VDD charge, a pass output's load charged by the input's source), a run that splits VDD by path shows the charge that D0's rise returns to VDD, and the hand figure of that charge is compared with the table point. Each table that falls with load is explained by a run at that point, so the tables are kept as measured.
     - ``flow/tests/test_pass_energy.py``, within a factor of 1.3 of the hand figure, which twice, half and the opposite edge fail (Characterisation, Internal power and pin measures, and Tables that fall with load)
   * - 54
     - The cheaper step was to be judged against today's 20 ps method within 1 ps, but today's method is itself up to 1.8 ps from a 5 ps step on the printed figures and 1.95 ps from a 1 ps step on the arc behind the worst of them (fanout_kit FO-4 at tt), so the more accurate method fails the judge and a method with today's error would pass it. The plan's statement that 20 ps moved no crossing by more than 1 ps against 2 ps no longer holds on the extracted decks.
     - high
     - A 5 ps run of every deck at tt and ss is the judge, with the bounds of 1 ps, 0.1 % of VDD and 0.5 % applied to every printed figure, the shift against today's method stated beside it as a correction, and the 5 ps run checked against a 1 ps run on each figure's own arc (within 0.15 ps), replayed from three vectors before it. The plan's sentence is the owners' to change.
     - the comparison run in the bench notes (Paper and fanout benches, Step); ``todo:plan:bench_step``
   * - 55
     - The pacing step follows ngspice's tolerances and integration method. With reltol at 3e-3 it grows to about 24 ps, and signoff's ``[spice] options`` apply to every simulation. Nothing in the first method checked the step that a run really took.
     - high
     - ``flow/bench_figures.py`` fails a run where a crossing that sets a delay, of an input or an output, lies in a step of more than 20 ps, naming the signal, the vector and the step.
     - ``flow/tests/test_bench_figures.py`` with 20 and 21 ps steps on an output and 21 ps on an input; every signoff run; ``flow/tests/test_bench_pacing.py`` checks the pacing alone (median 10.2 ps inside the window, 500 ps after it)
   * - 56
     - An output still swinging when the window ends is stepped at up to 500 ps, and the trapezoidal rule rings through the settled part. With the window cut to 0.88 ns the hybrid's S at FO-16 (ss) rang by 0.41 % of VDD, while every delay and the crossing guard of the first method passed.
     - high
     - ``flow/bench_figures.py`` fails a run where a sampled level moved 0.01 % of VDD or more over the 500 ps before its sample.
     - ``flow/tests/test_bench_figures.py``, 1 % under and over the limit, rising and falling; every signoff run
   * - 57
     - The 1.28 ns window covers today's decks (the latest crossing is 0.756 ns into the vector, the hybrid's CO at FO-16 at ss, in the make test run at commit bd3e9b8), but not a cell that meets the 1000 ps FO-16 stretch row at tt only, nor the cascade16, csel4 and mismatch benches, and a mismatch sample outside it voids its run.
     - medium
     - The window stays at 1.28 ns for the paper and fanout decks, and a slower cell fails the run by the step check of row 55 rather than being timed at a coarse step. The pacing is written apart from the stimulus (``benches/pacing.inc``), and each bench with another stimulus or vector length must state its own.
     - row 55's check; ``todo:bench:cascade16_hyb``, ``todo:bench:csel4_hyb`` and the ``todo:bench:mc_*`` rows
   * - 58
     - The mismatch replays pick the nominal worst arc, and at fanout_kit FO-8 (tt) the worst arc leads by 0.48 ps, so a replay at another step than the nominal bench can pick another arc (the 20 ps pacing did).
     - low
     - The mismatch replays must run the nominal benches' pacing and start at least three vectors before the arc, because a replay of only the arc's two vectors moved the mirror's and the kit chain's figures by up to 4.0 ps against the whole run. The draws themselves do not move: six INV_X1 with the kit's mismatch sections gave the same operating point to 10 digits with and without the pacing sources.
     - ``todo:bench:mc_hyb``, ``todo:bench:mc_mir``
   * - 59
     - The carry TGs of FA_HYB22_X1 cannot be widened. At 1.25 and 1.5 times their width, alone or with the chosen INA and pass sizes, and with INA at twice its width (a second pMOS finger), the router found no routing at any of six pairs from 22 to 24 sites, and every unsat core names CI and CIN beside the carry pins. No drawn candidate moved the 4-bit carry bench by more than 10 %, and the chosen sizes take 906.5 ps at tt for four bits, about 227 ps a bit, where the 16-bit row of 3000 ps allows about 187, and 1474.7 ps at ss, about 369 ps a bit, where the row of 4800 ps allows 300.
     - medium
     - None yet. The sized FA_HYB22_X1 misses the 16-bit carry rows in a 16-bit ripple, at tt, at ss and in the mismatch row, and the rows stay pending. The array and its cascade benches are not built yet. A wider carry mux needs more room near the carry pins than 23 or 24 sites gave, and independent gate columns (``todo:view:gate_columns``) are the next step to try.
     - the five rows without a layout in the sizing table from ``make sizing`` at commit 6b9edb7; ``omnislice:spec:c16_hyb_delay_tt``, ``omnislice:spec:c16_hyb_delay_ss`` and ``omnislice:spec:mc_c16_hyb_delay`` wait in ``signoff/pending``
   * - 60
     - The sizing study judges each candidate on a single routing without descent, while the committed cell is descended. The chosen sizes lost 1.6 ps at tt and 2.6 ps at ss to their own descent (206.5 to 208.1 ps, 339.6 to 342.2 ps) with 0.25 fF less wiring, and the slow-corner row is met by 7.8 ps.
     - low
     - None. A descent for every candidate would add about twenty minutes to each, where the whole study now takes under ten on eight cores. The notes state the limit, and a candidate that lost by a few ps is not proven slower.
     - paper_hyb in the ``make test`` at commit bd3e9b8 against the sizing table from ``make sizing`` at commit 6b9edb7

   * - 61
     - ``flow/block_report.py`` read the flow's final report and judged add8's slack, its max-slew and max-capacitance violations and whether each instance kept its master, which are signoff's own block checks. It read hold slack without judging it, so a report with -0.5 ns of hold slack at tt passed, and the flow's report times placement-estimated wiring (about 475 fF on add8 against 92 fF routed).
     - high
     - Removed with its tests and cases. ``signoff/add8.toml`` judges add8 as a block of its own in ``make test`` (The add8 block and the OpenROAD platform, Sign-off of the block), with an SDC that carries the derates, the uncertainty, -min and -max port delays and a driving cell. What fails stands in ``signoff/pending`` under signoff's keys, two of them as 'tool:' rows with a stand-in.
     - ``signoff run signoff/add8.toml`` in every ``make test`` (SIGNOFF OPEN, 21 checks passed, in the ``.ci/run`` of commit 4f6dd73); ``test_add8_holds_no_register`` stands in for the crossings check

No case of rows 11 to 18 was simulated here, because the arrays and benches they concern are not built yet.
