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

A net whose only use is the shared diffusion of two devices gets no contact. The cost counts columns, contacts, breaks, columns whose bands have different gate nets, nets that cross the channel facing each other (those tend to swap sides further along), and the length of every net in gaps between its first and last column, which is the channel density that its trunk will add. The solver bisects on the cost a fixed number of rounds, each with a share of the rlimit, and keeps the best model. The spare width is then spread over the gaps that hold a contact and the two ends.

nMOS sit on the bottom of their band and pMOS on the top, so the channel between them stays as wide as it can. Each diffusion contact is one contact on the rail side of its device, on track 1 for nMOS and track 8 for pMOS. The band, pSD.i, pSD.j, NW.c and NW.d are checked against the tallest device of each band.

## Routing

The router works on candidates. Each candidate is a set of shapes guarded by one to three choices, and a pair of candidates whose shapes break a kit rule may not both be chosen. The rules checked are the spacing of Activ, GatPoly, Cont, Metal1, Via1 and Metal2, Gat.d and Cnt.e for gate pads and contacts against Activ, Cnt.f for diffusion contacts against GatPoly, and the template's side and edge keep-outs.

| choice | options |
|---|---|
| trunk of a net | one Metal1 track, over the x range of the net's diffusion contacts |
| gate pad | a track in the channel, at the gate or up to two Metal1 endcaps aside, or on a Metal2 column within that reach |
| branch of a terminal | vertical Metal1 to the trunk, or Metal2 on a column within reach, so other nets' Metal1 can pass under it |
| signal pin | a Metal1 pad of 0.21 by 0.29 um on the trunk under a Metal2 column |
| carry pin | a Via1 inside the template's pin on track 4 or 5, then the trunk on that track or a Metal2 jumper to it |

In a cell with CI and CO the carry columns hold nothing but the carry pins. A placement that the router cannot finish is excluded, and the placer is asked again up to six times. After the solve, a notch between two shapes of one net on GatPoly, Metal1 or Metal2 is filled, and the build stops if the fill would break a spacing to another net. A Metal1 island that meets the rest of its net only through Metal2 is lengthened to M1.d.

Every net has a single trunk. That carries INV_X1 and MUX2_TG_X1, but the mirror adder's input nets each reach four gates across the cell, and with three channel tracks for gate pads no placement of FA_MIR28_X1 has been routed at 23, 26, 30 or 34 sites. Widening the cell did not help, which points at channel density rather than width, because the input nets A, B and CI each span most of the row (pending under `todo:view:router_trunks`).
