# Placer and router

`slicegen` draws every cell with devices in two solves, both through z3's C++ API with a fixed seed and an rlimit. The placer orders the devices and fixes every gate column, and the router connects every net on the template's Metal1 tracks and Metal2 columns. A cell is drawn from its CDL and its committed width alone. An unsat or unknown result stops the build with the cell, the width and the rlimit.

## Placement

The nMOS and pMOS of a cell stand in two rows of gate columns, with one device of each band at most in a column. The model is Boolean with weighted sums, so z3's SAT core solves it.

| variable or constraint | meaning |
|---|---|
| device at column, flip | each device takes one column of its band; the devices of a band fill one run of columns |
| shared diffusion | two neighbours share a diffusion where the right net of one is the left net of the other |
| gap pitch | 0.395 um where the shared diffusion has no contact (Gat.b to the neighbour's gate pad), 0.51 um across a contact (Cnt.f on both sides), 1.02 um across a break (Act.b between the contact ends) |
| width | the two edge pitches (Activ keep-out, Cnt.c, Cnt.f) and the gaps fit in the committed width |

A net whose only use is the shared diffusion of two devices gets no contact. The cost counts columns, contacts, breaks, columns whose bands have different gate nets, nets that cross the channel facing each other (those tend to swap sides further along), and the span of every net. A net's span is counted in every gap between its first and last column, by the gap's pitch in steps of about 0.2 um (2 for Gat.b alone, 3 across a contact and 5 across a break), because the longest nets carry the most coupling. In a cell with CI and CO both carry nets count as present in the first column, because their pins stand on sites 1 and 2.

The SAT core finds a first model quickly but rarely improves a 28-device order within its rlimit, so the placer starts from an order of its own. A beam search (256 partial orders, deterministic) builds the rows column by column with the same cost terms, the same width bound and the same forced sharing of two-device nodes. Its best eight complete orders are offered to the model in turn as assumptions, and the first that the model accepts is the start. Its values also set the solver's initial phases. The solver then asks for a cost below the best, a step at a time, and each round has 1/256 of the rlimit. An undecided round halves the step, and two undecided rounds in a row end the descent.

The devices are packed within a placement width of their own, below the cell width, and the spare is then spread in equal shares over the gaps beside a column whose bands have different gate nets (two gate pads stand there), the gaps that hold a contact or a break, and the two ends. At a given width the placer returns orders that only just fit, so without this a wide cell still routes like a narrow one: at 23 sites every placement of FA_HYB22_X1 had nine breaks and 0.32 um to spare, and none routed. Packed within 19 sites and spread, it routes at 22. Giving the carry pins' end two more shares made the hybrid harder to route, not easier, so that end gets one share like the other.

nMOS sit on the bottom of their band and pMOS on the top, so the channel between them stays as wide as it can. Each diffusion contact is one contact on the rail side of its device, on track 1 for nMOS and track 8 for pMOS. The band, pSD.i, pSD.j, NW.c and NW.d are checked against the tallest device of each band.

## Routing

The router works on a graph of the cell. Its nodes are the crossings of every signal track (tracks 1 to 8) with a grid line at every gate, every diffusion contact and every Metal2 column, one Metal2 node where a column crosses a track, and one node for each gate, each signal pin and each carry pin. Its elements join two nodes, and each element is a fixed set of shapes.

| element | shapes |
|---|---|
| along a track | Metal1, 0.16 um wide, from one grid line to the next |
| across tracks | Metal1 from one track to the next, on a grid line |
| along a column | Metal2 from one track to the next |
| Via1 | the cut with its Metal1 and Metal2 enclosures, where a column crosses a track |
| gate pad | a gate contact on a track, at the gate or on a Metal2 column within 0.26 um, with its GatPoly strap and the gate's extension to it |
| signal pin | a Metal1 pad of 0.21 by 0.29 um where a column crosses a track |
| carry pin | a Via1 inside the template's Metal2 pin, on any of tracks 2 to 7 that the pin covers with M2.c1 to spare |

Each net may use the elements within one site of its terminals. A use whose shapes break a rule against a fixed shape (devices, contacts, rails and carry pins) is dropped, and two uses by different nets whose shapes break a rule are never both taken. The rules checked are the spacing of GatPoly, Cont, Metal1, Via1 and Metal2, Gat.d and Cnt.e for gate pads against Activ, Cnt.f for contacts against GatPoly, and the template's side and edge keep-outs. A rail contact is wired straight to its own rail, and the build stops for a diffusion tied to the rail of the other band. In a cell with CI and CO the carry columns hold nothing but the carry pins.

A net joins its terminals in order of x. Each terminal but the first has a path to the one before it, made of the net's used elements and kept within half a site of the two terminals (a path to a signal pin may use the net's whole window, because the pin may stand anywhere). A margin of a whole site made the adders' solves several times longer. On each path, every node meets exactly two of its elements and the two ends meet one, so the two ends lie on one line of elements. Every used element lies on some path, so no wire is left over. Each gate has exactly one pad, each signal net one pin, and a Via1 has Metal1 wiring on its track and Metal2 on its column. The solver's decisions leave elements unused by default, which keeps the wiring short.

Where two used elements of one net, or one and a fixed shape of the net, leave a notch between facing edges on GatPoly, Metal1 or Metal2, the box that fills it must stay clear of every other net, and it is drawn after the solve. Two such pieces whose corners come closer than the spacing are never both used, because no box fills a corner gap cleanly. A Metal1 island under M1.d is lengthened in x at its mid-height, and a Metal2 island under M2.d in y. An island that cannot be lengthened gets a clause (one of its elements goes, or the net adds wiring of the island's layer at one of its nodes), and the solver runs again, at most 400 times in all. The build stops if a notch would come too close to another net or is still open after four passes.

An unsat result names the nets in the unsat core. A placement that the router cannot finish is excluded, and the placer is asked again up to six times. `slicegen --trace` prints each placement, each descent round and each routing solve.

## Wiring cost

The cells are judged after extraction, so the router counts the capacitance of the wiring that it draws, with the values of the kit's Magic extraction rules in the style that signoff's extraction takes (`defaultareacap`, `defaultperimeter` and `defaultsidewall` of Metal1 and Metal2).

| term | counted as |
|---|---|
| a wire step | its node-to-node length by its width and the area value, plus both edges by the perimeter value |
| a pad | its area and edges; a Via1's pads lie on wires, so they count their area only |
| coupling to fixed metal | each used element against the rails, contact stubs and carry pins of other nets |
| coupling between elements | two elements of one metal whose edges face each other within 0.8 um, wherever two different nets use them: sidewall / (gap + offset) per um of facing edge, 141 aF/um between neighbouring Metal1 tracks and 166 aF/um between neighbouring Metal2 columns |

The cost leaves out the capacitance of what the router does not draw (contact stubs of the net itself, gate poly) and has no shielding, so it is an estimate. On the adders it ran within about 15 % of Magic's figure on the same GDS, and a test compares the two on every build. Coupling is charged only where two different nets use facing elements, so the cost needs one Boolean for each facing pair and a clause for each pair of nets that may use it.

## Wiring descent

One routing of an adder takes 20 to 90 M of rlimit, so a descent inside the build would not take a step. `make wiring` (`slicegen --descend`) runs outside CI. It routes the cell once, starting from the committed routing where one was made at the same widths, and then frees every set of seven nets in turn with the rest held to the best routing, asking for a cost 1 % below the best, then 1 aF below. Each round is limited by its rlimit, by the SAT core's conflicts (20,000 a solve, which track its time far better than the rlimit: one round of 42 M ran 669 s in the prototype) and by 20 connection solves. A pass over every set without a gain ends the descent. The file `cells/wiring.toml` is written at each gain, with the cost, the widths, the placement that was routed and its fingerprint, and the best routing's elements.

In the build the cell is routed once with its cost at most the committed bound as a hard constraint. The committed elements go in first as assumptions, so the model checks every rule, the connections and the bound on them in one short solve (7.8 s for FA_HYB22_X1). If the model refuses them, the solver searches from them as its first values under the rlimit, and a bound that cannot be met stops the build like an unsat width. A placement whose fingerprint differs from the committed one stops the build and asks for `make wiring`, because a bound belongs to one placement. Searching at the bound without the committed elements ran out of a 400 M rlimit after eight minutes on the hybrid.

The descent is a search, not a proof. On INV_X1 the build's own search found a cheaper routing than a whole-routing descent had stopped at, so a test asks for one aF less until the router proves that none exists, and then holds the bound one below that to fail.

## Results

The widths come from `make widths` and the wiring bounds from `make wiring` (see `cells/widths.toml` and `cells/wiring.toml`). Generation times and rlimits are printed by `make cells` and vary with the machine.

| cell | sites | area (um2) | goal (sites) | generation in `make cells` on 2026-12-23 |
|---|---|---|---|---|
| INV_X1 | 3 | 6.048 | 3 | 0.1 s |
| MUX2_TG_X1 | 6 | 12.096 | 9 | 2.1 s |
| FA_HYB22_X1 | 22 | 44.352 | 23 | 11.6 s, route rlimit 22 M |
| FA_MIR28_X1 | 20 | 40.320 | 23 | 14.4 s, route rlimit 28 M |

FA_HYB22_X1 has since been resized by the sizing study (FA_HYB22_X1 notes, Sizing study). At the same widths its build took 7.2 s and 22 M of route rlimit in the `make test` at commit bd3e9b8. The comparison below is of the start sizes.

The adders before and after this router and placer are compared below. The before figures are from the whole `signoff run` in `make test` at commit 2fb511b, with generation times from this page's earlier table, and the after figures from `make test` at commit 44cf567, both on 2026-12-23 on this machine's eight cores. The router's cost is its own estimate of the same wiring. Both runs timed the benches with the 20 ps step. With the paced step, the `make test` at commit efcfacf gives the same layouts 255.8 and 255.5 ps of worst delay and 33.8 and 33.9 fJ at tt (Paper and fanout benches, Results).

| figure | FA_HYB22_X1 before | after | FA_MIR28_X1 before | after |
|---|---|---|---|---|
| width (sites) | 24 | 22 | 26 | 20 |
| placement width (sites) | 24 | 19 | 26 | 17 |
| extracted wiring (fF) | 20.8 | 19.3 | 19.5 | 15.3 |
| router's cost (fF) | | 20.2 | | 14.1 |
| generation in `make cells` (s) | 8.5 | 11.6 | 30 | 14.4 |
| paper bench worst delay at tt (ps) | 277.2 | 255.1 | 283.0 | 256.0 |
| paper bench energy at tt (fJ) | 35.9 | 33.9 | 38.1 | 33.9 |

The wiring goal of 15 fF is met by neither adder, and both stand in `signoff/pending` with the least cost reached and the rlimit used. The descent gains less each round and stalls on sets of seven nets, and most of what is left is coupling between nets on neighbouring tracks, which the kit's own cells hold near 0.25 fF per um2 (11 fF for the hybrid at 22 sites). At packings of 16 and 17 sites the hybrid's S pin found no legal place within its window, which may hold it above 21 sites.

The router's time on the adders still varies with small changes to the model: without a bound, FA_MIR28_X1 at 20 sites took 25 to 37 s and 47 to 91 M of rlimit in the variants tried here. A routing that comes near the rlimit must be looked at before a change lands.
