# Bit-slice template

Every omnislice cell is drawn on one template, `template/slice.toml`. The template holds only our own choices (pitches, bands, well edges and pin places). Kit rule values are read by `slicegen` and `flow/readback.py` from the kit's rule tables when they start, so a rule value never appears in the template.

## Row

The row is 4.20 um high, which is ten horizontal tracks of 0.42 um with the first at y = 0.21 um, one track more than the kit's nine. The tracks are symmetric under a row flip. The site, `SliceSite`, is 0.48 by 4.20 um, so its width is the Metal2 pitch and every vertical track lies on a site centre (x = 0.24 um + k 0.48 um).

VSS and VDD are Metal1 rails 0.44 um wide, centred on the bottom and top edges, so flipped rows share them. NWell runs from y = 2.10 to 4.59 um and pSD from 2.10 to 4.02 um. Both reach past the left and right edges (0.24 um and 0.07 um), so neighbours merge and a cell at a row end still keeps NW.c and pSD.c.

| item | value |
|---|---|
| nMOS Activ band | y 0.48 to 1.79 um |
| pMOS Activ band | y 2.41 to 3.72 um |
| side keep-outs | Activ 0.11 um, GatPoly 0.09 um, signal Metal1 and Metal2 0.10 um |
| top and bottom | no signal metal reaches either edge |
| carry pins | Metal2, 0.20 by 2.40 um, centred at y = 2.10 um, CI on site 1 and CO on site 2 |
| TAP | 2 sites, ntap Activ y 4.05 to 4.35 um, ptap Activ y -0.15 to 0.15 um with its own pSD from -0.18 to 0.18 um, one contact on each site centre |
| tap spacing | every 40 sites (19.2 um) along each pair of rows that share a well |

## Cells with devices

Every cell with devices is drawn by the one placer and router in `slicegen` (see Placer and router, in `doc/`), so no cell has drawing code of its own. The drawing of a cell is made from the generated GDS with `make drawing`, which writes `build/doc/INV_X1.png` through `klayout -zz`. The picture is built, not committed.

INV_X1 is three sites wide. The nMOS (0.50 um) sits on the bottom of its band and the pMOS (0.74 um) on the top of its band, with one gate column shared by both. MUX2_TG_X1 is six sites wide, under its area goal of nine. FA_HYB22_X1 is 22 sites wide and FA_MIR28_X1 20, within their goal of 23 (see `cells/widths.toml`). Signal pins are Metal1 pads of 0.21 by 0.29 um (the Metal1 of the kit's Via1_YX) where a Metal2 column crosses a Metal1 track, and CI and CO of the adders are the template's Metal2 carry pins.

## Changes after the first DRC run

The first signoff run of INV_X1, TAP and the fills passed drc, abutment, lvs, pex, lef and original with the template as planned, so no template number has moved. The kit's DRC rule table has no value for M2.c1, so the template names the kit's PCell rule table as a second table, which gives that value.

## Long carry pins

The carry pins were first 0.80 um long, so a Via1 inside one could only land on tracks 4 and 5, and every unsat core of the adders at 23 sites named CI with CO or CIN beside them. They are now 2.40 um long (y 0.90 to 3.30 um), which puts tracks 2 to 7 within reach: a Via1 on track 2 or 7 keeps M2.c1 (0.05 um) past its cut with 5 nm to spare. The pins stay symmetric about mid-height and 0.90 um clear of the top and bottom edges, so the array's carry strap (up the CO column to the shared rail, one pitch across, down to the next bit's CI) is unchanged. The longer pins hold about 0.40 fF of CI to CO coupling (2.40 um facing at 0.28 um, 166 aF/um by the kit's Metal2 sidewall value) where the short ones held 0.13 fF.

