# cap_array layout

The MIM array is drawn by layout/cap_array.py (`make layout`), which writes build/gds/cap_array.gds and the plot below. It holds the 204 units of spice/cap_array.spice in 12 columns and 17 rows, at a pitch of 7.0 µm across and 4.1 µm down, inside a ring of 62 dummy units. The cell measures 98.5 × 97.1 µm.

![bottom net of every unit](../img/cap_array.png)

## Counts

| Group | Net | Units | Why |
|---|---|---|---|
| CA | ca | 11 | CA/CF = 11/19 = 0.579 takes the effective V0 of the extracted array (1.038 V) to 0.601 V |
| CF | cf | 19 | |
| CB0 | vbe | 57 | the zero-TC CB then falls at codes 5 to 7 (below) |
| trim | tp0 to tp3 | 1, 2, 4, 8 | |
| CY | y | 102 | as many as hang on x at every code |

The earlier 12:21 with CB0 = 62 aimed at 0.596 V and gave 0.5931 V at tt on the whole circuit, because V0 on the extracted array came out at 1.038 V instead of 1.043 V. The zero-TC CB/CA of 5.67 to 5.92 seen then puts the zero-TC CB at 62 to 65 units with CA = 11. We took CB0 = 57 rather than 56, because 56 makes 101 units on x, which no rectangle of whole columns holds. The model now puts the best code at 6 at tt and slow_cold and at 7 at fast_hot, and at 5 to 7 on the 20 fixed-seed mismatch samples at tt, so every code is at least three steps inside the limits of 2 and 13. These come from `signoff sim signoff/vref.toml trim_model` at each corner with `--samples 0`, and at tt without it, with the array extracted and the other blocks from their schematics.

The whole circuit with this array, from `signoff sim signoff/vref.toml top_tc --corner CORNER --samples 0` on commit de99ce8 (array extracted, the other blocks from their schematics, the code from the model within each run):

| Corner | Code | VREF at 27 °C (V) | Box TC (ppm/°C) | Code margin (mV) | Model error (mV) |
|---|---|---|---|---|---|
| tt | 6 | 0.60005 | 10.24 | −0.078 | 0.54 |
| slow_cold | 6 | 0.60171 | 9.85 | −0.131 | 0.94 |
| fast_hot | 7 | 0.60162 | 12.34 | −0.083 | 0.12 |

VREF is centred, but the trim_code row (code margin at least 0) is missed at all three corners. Interpolating each run's drift from 0 to 85 °C between the code and its neighbours puts zero drift at code 6.54 at tt, 5.42 at slow_cold and 7.55 at fast_hot. Zero drift falls near half a step at every corner, because 11 times the zero-drift CB/CA (5.78 at tt) ends near .5 and CB0 only moves it by whole units. The model's code then rests on a drift difference of about 0.1 mV between two codes, while the model's own drift, evaluated on the same runs' parameters, reads 0.16 mV low at slow_cold and 0.20 to 0.24 mV high at fast_hot. With CA = 12 the same ratios end near .3, .1 and .4, and the row held in the last sign-off run of the earlier array (least margin 0.12 mV at fast_hot). This is open.

## Unit

Every unit is the same: a 2.3 × 2.3 µm MIM with one 0.42 µm Vmim at its centre, a 3.5 µm Metal5 bottom plate (0.6 µm past the MIM, MIM.c), four Via4 down to Metal4 at its centre, and a TopVia2 above the Vmim. All units face the same way. The dummies have the same MIM and Vmim, and both of their plates are on vss: the bottom plate is part of the vss Metal5 and the top plate is part of the vss TopMetal1.

## Pattern

Each column carries one top plate. The x columns are 0, 2, 6, 7, 8 and 10, and the other six carry y (CY, bottom plates on vss). This set is turned into the y set by a half turn about the centre (column c goes to 11 − c), and its mean column is the centre, so CY and the units on x share one centroid, and y can be routed as x turned by 180°. Among 12 columns no other set does this, apart from the y set itself (1, 3, 4, 5, 9 and 11). Three x columns touch (6, 7 and 8), and the shields below keep them apart electrically.

We chose 6 x columns of 17 units because 102 = 6 × 17 gives a nearly square cell. The other grids of whole columns are 17 x columns of 6 units (a cell of about 250 × 52 µm) and 3 x columns of 34 (about 57 × 167 µm, with trunks twice as long).

Within the 102 x sites the bottom nets are placed by a short annealing run with a fixed seed, which weighs each group's centroid offset by its size and keeps each group as spread out as the whole set. The offsets from the centre, in pitches:

| Group | Units | Across | Down |
|---|---|---|---|
| CA (ca) | 11 | −0.045 | 0 |
| CF (cf) | 19 | +0.026 | 0 |
| CB0 (vbe) | 57 | +0.009 | 0 |
| tp0 | 1 | +0.5 | 0 |
| tp1 | 2 | −0.5 | 0 |
| tp2 | 4 | 0 | 0 |
| tp3 | 8 | 0 | 0 |

The x columns sit at half-pitch offsets from the centre, because there is an even number of columns. A group with an odd number of units can therefore never balance exactly across, and CA, CF and CB0 sit at the least offset possible, half a pitch over their count. tp1's two units find no pair of x columns at equal distances on both sides. Down the array every group is balanced, since the 17 rows have a centre row.

The seed is 1. With seed 7, the one the earlier array used, one column held six bottom nets, and the script now stops when a column holds more nets than its trunk tracks (see Design failures).

## Routing

| Layer | Net | Use |
|---|---|---|
| TopMetal2 | x, y | a 2 µm strip over each column's TopMetal1 strip, and the buses: x above the top dummy row, y below the bottom one |
| TopMetal1 | x, y | a 2 µm strip down each column over the unit vias, 0.6 µm past the end plates |
| TopMetal1 | vss | 1.64 µm shields between every pair of columns, the dummy columns' strips and the dummy rows' bars, on TopVia1 to the Metal5 of the dummy rows |
| Metal5 | bottom nets, vss | the plates; vss only around the array, 0.6 µm from the outer plates |
| Metal4 | vss | a plane with a window beside every plate, out to 3.3 µm from the column centre, which leaves bars under the 0.6 µm row gaps and 0.4 µm of plane between the columns. Under an x column the window also spans the plates, and a channel runs from the array down to the buses |
| Metal4 | vss | under the plates of the y columns, which reach vss through it |
| Metal4 | bottom nets | a 1 µm pad under the Via4 of each x unit, with a 0.4 µm arm to its trunk |
| Metal3 | bottom nets | one trunk per net and column: the first net of the column in the order tp3, ca, vbe, cf, tp2, tp0, tp1 at the centre, the others alternately at −1.6, +1.6, −0.8 and +0.8 µm |
| Metal2 | bottom nets | seven 0.3 µm buses at a 2 µm pitch below the array, vbe nearest, each from the left edge to 0.4 µm past its last trunk |

A top-plate strip sees its own plates below it, the vss shields 1.68 µm to each side, and vss Metal4 bars under the row gaps. The bars and the windows beside the plates are the same over x and y columns, so both strips see the same Metal4, and whatever differs (the pads and trunks under the x plates, the plane under the y plates) is hidden under the plates. The trunks cross under the bars, run under their own or other nets' plates, and leave the array through the channel under the vss Metal5 of the bottom dummy row. The top and bottom dummy rows sit 5.0 µm from the end rows instead of 4.1 µm, so that the strips can run past their end plates and still clear the dummies' TopMetal1 by 1.64 µm (TM1.b). The x strips leave at the top and the y strips at the bottom, and each strip stops 2 µm short of the other bus, so the two routes are the same shape.

| Port | Layer | Where |
|---|---|---|
| x | TopMetal2 | left end of the top bus |
| y | TopMetal2 | right end of the bottom bus |
| vbe, ca, cf, tp0, tp1, tp2, tp3 | Metal2 | left ends of the buses below the array, top to bottom in that order |
| vss | Metal5 | bottom left corner |

## Sign-off

`signoff run signoff/cap_array.toml` on the script of commit de99ce8 gives SIGNOFF PASS in about 8 s. The kit's KLayout decks (main and maximal rules) find no error, and density and antenna rules are not run. LVS matches 204 devices and 10 ports, and the 62 dummies are dropped as shorted. The extraction (Magic, capacitance only) adds 727.7 fF of wiring. The netlist is build/signoff/cap_array/netlists/cap_array.spice, with the schematic's ports.

The row cap_ratio comes from benches/cap_ratio.sp on the extracted array. The bench drives one port with 1 V at 1 MHz with every other port grounded, and reads the current into x, or out of the driven x or y. scripts/cap_ratio.py turns the currents into capacitances and errors. Figures of that run, extracted:

| Corner | CA (fF) | CF (fF) | CB0 (fF) | total on x (fF) | total on y (fF) | CA/CF error (%) | CB0/CF error (%) | CY/x error (%) |
|---|---|---|---|---|---|---|---|---|
| tt | 94.706 | 163.592 | 490.782 | 998.097 | 998.093 | 0.0058 | 0.0010 | 0.0004 |
| slow_cold | 103.425 | 178.652 | 535.962 | 1078.94 | 1078.94 | 0.0053 | 0.0009 | 0.0004 |
| fast_hot | 85.995 | 148.547 | 445.645 | 917.325 | 917.321 | 0.0064 | 0.0011 | 0.0004 |

The limit is 0.2 % for each. A unit of CA, CF or CB0 still comes to 8.61 fF at tt.

The wiring that the same extraction puts on each node, in fF. The units' own MIM capacitance is not included, and "other nets" are the other ports.

| Node | to vss | to the substrate | to other nets | total |
|---|---|---|---|---|
| x | 93.2 | 7.8 | 50.2 | 151.2 |
| y | 123.9 | 7.7 | 19.7 | 151.2 |
| vbe | 65.3 | 28.2 | 62.3 | 155.9 |
| ca | 17.4 | 12.8 | 41.3 | 71.4 |
| cf | 24.3 | 13.7 | 66.6 | 104.5 |

Of x's share to other nets, 18.9 fF goes to y and 31.34 fF to the bottom nets (17.5 fF of it to vbe), nearly all of it the strip-to-plate fringe. y sees 0.8 fF of the bottom nets. The earlier 20 × 11 array had 178.8 fF on x and y and 177.4 fF on vbe.

The architecture plan (Budgets) allows 0.9 pF for CB and the node capacitance on vbe. CB0 with the trim units takes about 0.6 pF and the unit row and HBT about 0.2 pF, which leaves about 100 fF for the array's wiring on vbe. The 155.9 fF above is still over that. Note that vref_core's estimated wire loads (20 fF on x and y, 40 fF on vbe) are well below these figures too.

## Where the wiring capacitance sits

The figures in this section come from `signoff extract` on variants of the script for the earlier 20 × 11 array, which were not committed, and are extracted. Before the change, the Metal4 vss plane carried most of vbe's wiring to vss. It came within 0.3 µm of every x unit's Metal4 island under the plate edge and lay over the Metal3 trunks between the islands and on the way down to the buses. Opening it under the x columns alone took vbe's wiring to vss from 207.6 to 78 fF, but x then lost 5 fF to vss that y kept (a 0.44 % CY/x error). This is why the windows are cut beside every column, x and y alike, and why the plane stays under the y plates, where no strip can see it.

The bars under the row gaps cost vbe about 31 fF (the plate edges' fringe onto them and the trunks crossing under them). Without them x sees the trunks through the gaps and its coupling to the bottom nets grows by 1.5 fF, so they stay. The vss Metal5 between the columns added 8 to 17 fF through the 0.6 µm slits beside the plates, and the TopVia1 on it can move to the dummy rows. The shields cost vbe about 10 fF, and they stay because they keep x and y apart.

The coupling between the bottom nets sat mostly in parallel trunks 0.2 to 0.5 µm apart and in the Metal2 buses at a 1 µm pitch. With the trunks at the fixed positions above, vbe to cf fell from 50.6 to 12.2 fF and ca to cf from 31.9 to 19.7 fF. A 2 µm bus pitch saves 3.7 fF on vbe, 6.6 fF on ca and 5.1 fF on cf against a 1 µm pitch, for 6 µm of cell height.

What is left on vbe is mostly the plates themselves. An estimate from the coefficients of the kit's Magic extraction rules (a model, not a run) gives each 3.5 µm plate about 1.2 fF of wiring even with nothing else near: the 0.31 fF strip fringe, and fringe and sidewall to the substrate, the shields and its neighbours. This is about 68 fF for CB0's 57 plates before any trunk or bus. By the same estimate a trunk costs about 60 fF/mm wherever it does not run under its own plates.

## Planted fault

tests/faults/cap_array_missing_via.patch leaves out the Vmim of the unit at the centre site, column 6 and row 8, which is tp0's in the new pattern too. LVS catches it: the layout has 11 nets against 10, and port x lacks one top plate.

## Design failures

- **Bottom-net bus too short.** The first DRC found a Via2 past the end of the tp3 bus (V2.c1), and LVS found that tp3 unit unconnected. The buses ended 0.5 µm past the last x column's centre, while the tp3 trunk sat 1.26 µm off it. The buses were then run 1.6 µm past it, and now each runs 0.4 µm past its own last trunk.
- **Coupling between the bottom nets.** The first extraction (layout of commit 2ad6d05) gave 62.7 fF from ca to cf, 99.1 fF from cf to vbe and 241.2 fF from vbe to vss. Every column had all seven trunks at the minimum 0.42 µm pitch, and the Metal5 plates were 0.3 µm from the vss Metal5. Only the nets present in a column then got a trunk, spread over 2.52 µm, and the Metal5 cut became 0.6 µm, which gave 31.9, 50.6 and 207.6 fF. The ratio errors did not move by more than 0.005 %.
- **Ratio bench read the wrong column.** wrdata writes each vector of an AC plot as a real and an imaginary column under one name. The first post script keyed the values by name, so the imaginary column (zero) replaced the real one, and it stopped on "ca = 0.0 is not a positive capacitance". It now reads the columns in pairs and requires the imaginary part to be zero.
- **Row without a supply.** signoff refused the row because the deck never uses {vdd}. The array has no supply, and the row now gives that reason.
- **Wiring on vbe.** The extraction of the layout of commit 4d25569 put 355.3 fF of wiring on vbe (207.6 fF to vss, 18.8 fF to the substrate and 128.8 fF to other nets), 119.8 fF on ca and 181.9 fF on cf. On x it was 188.4 fF (120.5 to vss, 6.6 to the substrate, 27.6 to y and 33.69 to the bottom nets) and on y 188.5 fF. That is more than three times what the budget leaves. The cause was the vss Metal4 and Metal5 around the bottom-net wiring, the close trunks and the close buses, as described above. The windows in the Metal4, the vss Metal5 taken out of the array, the fixed trunk positions and the wider bus pitch bring vbe to 177.4 fF, ca to 75.3 fF and cf to 105.6 fF, with every ratio error at most 0.010 % and the bottom nets' coupling to x no larger (33.678 fF). vbe is still 77 fF over what the budget leaves.
- **Centre trunk seen by x.** With vbe's trunk at the column centre (and the side trunks then on a 0.6 µm grid), the wiring on vbe came to 172.5 fF, but the bottom nets' coupling to x rose from 33.687 to 33.698 fF. A trunk at the centre picks up about 0.02 fF more from x than one at the side, and no Metal4 pad or bar shape changed that. The centre now goes to tp3 (or the next group of the order in a column without tp3), which gave 33.681 fF for 8 fF more on vbe.
- **Annealing order.** Reordering BOTTOM_NETS to put vbe's bus first also changed the list that the annealing shuffles, so the pattern moved. The buses and trunks now have their own orders and the pattern is the one above.
- **Six nets in one column.** The first draw of the 12 × 17 array kept seed 7, which put six bottom nets into column 8 (tp3, vbe, cf, tp2, tp1 and ca). The trunk positions hold five under a plate (the centre and ±0.8 and ±1.6 µm), so the sixth trunk landed on the centre one and LVS found tp1 and tp3 shorted. Ten of the seeds 1 to 24 give at most five nets a column, all with the same centroid offsets up to sign. We took seed 1, and the script now stops with a message when a column holds more nets than its trunk tracks.
