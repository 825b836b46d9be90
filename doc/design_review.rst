Design review
=============

The plan was read by three reviewers before any cell was drawn, and a scratch probe on the fixed template found three more faults. A second review of the plan added three cases that wait for parts not built yet. The table gives each case in our words, the fix or the reason for none, and what covers it now. A row that names a pending key has no cover yet.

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
     - signoff drc and abutment on the drawn cells; rows and arrays wait under ``todo:cell:add8`` and ``todo:view:tiler``
   * - 3
     - The TAP's diffusion under VSS had no pSD, so it was N+ and no block had a substrate tie.
     - medium
     - The TAP carries its own ptap pSD from y = -0.18 to 0.18 um.
     - signoff drc and abutment on TAP; routed waits under ``omnislice:routed:run``
   * - 4
     - CI capacitance measured at the lightest load is far below the figure at rated load, so a datasheet value would fail the arcs check.
     - high
     - CI, the MUX data inputs and the XOR pass inputs are stated as signoff measures them, max_capacitance bounds S, and the datasheet gives CI against the S load.
     - waits under ``todo:cell:FA_HYB22_X1`` and ``todo:view:liberty``
   * - 5
     - Layout faults cannot be planted through the CDL, because the layout is drawn from the same CDL, and a copied CMake folder keeps its old source path.
     - high
     - Faults patch the generator or the CDL as the plan lists; each fault build configures a new build folder inside the copy.
     - ``solver_drop_spacing`` and ``solver_drop_spacing_readback`` in every signoff run; the others wait under ``todo:fault:*``
   * - 6
     - The first budget overran 60 minutes of CI on two cores.
     - high
     - Work budgeted in core-minutes, one characterisation job per arc, short mismatch benches, long runs outside CI.
     - ``.ci/run`` prints the wall and CPU time of each step; the two-core run waits under ``todo:study:two_core_time``
   * - 7
     - Proving the least width of an adder row inside the build would run out of rlimit and stop it.
     - high
     - Widths are committed in ``cells/widths.toml`` and solved at that width only.
     - generator build in CI; the proof waits under ``todo:study:widths``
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
     - Not built yet. The rule is recorded: A and B get the CI treatment for both outputs, CO gets max_capacitance, and a limit on pass cells in series is published with a measured derate.
     - waits under ``todo:study:pass_chain``
   * - 12
     - An array placed against kit rows shorts VDD to VSS where the 4.20 um and 3.78 um row pitches put opposite rails on one line, and its NWell reaches into the kit cells.
     - high
     - Not built yet. The tiler is to give each array a LEF outline with a margin that keeps rails, NWell and pSD clear of kit cells, and one routed block is to hold RIPPLE16_HYB22 among kit rows.
     - waits under ``todo:study:array_margin``
   * - 13
     - The 16-bit carry rows can pass with bare sums and ideal operand sources, although in a real chain each bit's S load and operand driver slow the carry.
     - medium
     - Not built yet. The cascade benches are to carry 6 fF on every S and on CO15, drive A and B through BUF_X2, and report the worse of A = 0, B = 1 and A = 1, B = 0.
     - waits under ``todo:bench:cascade16_hyb`` and ``todo:bench:cascade16_mir``

No case of the second review was simulated here, because the adders and arrays it concerns are not drawn yet.
