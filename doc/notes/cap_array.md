# cap_array layout

The MIM array is drawn by layout/cap_array.py (`make layout`), which writes build/gds/cap_array.gds and the plot below. It holds the 204 units of spice/cap_array.spice in 12 columns and 17 rows, at a pitch of 7.0 µm across and 4.1 µm down, inside a ring of 62 dummy units. Two of the units are half units, one in CB0 and one in CY. The cell measures 98.5 × 97.1 µm.

![bottom net of every unit](../img/cap_array.png)

## Counts

| Group | Net | Units | Why |
|---|---|---|---|
| CA | ca | 11 | CA/CF = 11/19 = 0.579 takes the effective V0 of the extracted array (1.038 V) to 0.601 V |
| CF | cf | 19 | |
| CB0 | vbe | 56.5 | 56 units and a half unit, which puts the corners' zero-drift codes (6.6 to 8.0) around the middle of the trim range (below) |
| trim | tp0 to tp3 | 1, 2, 4, 8 | |
| CY | y | 101.5 | as many as hang on x at every code, with its own half unit |

The earlier 12:21 with CB0 = 62 aimed at 0.596 V and gave 0.5931 V at tt on the whole circuit, because V0 on the extracted array came out at 1.038 V instead of 1.043 V. The zero-TC CB/CA of 5.67 to 5.92 seen then puts the zero-TC CB at 62 to 65 units with CA = 11.

With CB0 at 57 whole units, VREF was centred (0.60005 V at tt), but the trim_code row missed at every corner. It asks that the model's code drift less from 0 to 85 °C than both of its neighbours. Interpolating the drift of top_tc's three codes put zero drift at code 6.54 at tt, 5.42 at slow_cold and 7.55 at fast_hot, which is CB = 63.54, 62.42 and 64.55 units. All three sit near half a step, because 11 times the zero-drift CB/CA ends near .5 and whole units of CB0 cannot move that. Two codes then drift alike to within about 0.1 mV, and the model's drift is only good to about 0.2 mV, so the model picked the wrong one. A CB0 of 56.5 units moves zero drift to about 7.04, 5.92 and 8.05, near a whole code at every corner. We draw the half unit in place of one whole unit, and CY loses half a unit too, so both OTA inputs still see the same capacitance and the grid and routing stay as they were.

The model now puts the best code at 7 at tt, 6 at slow_cold and 8 at fast_hot, which is at least three steps inside the limits of 2 and 13. These come from `signoff sim signoff/vref.toml trim_model --corner CORNER --samples 0` with the array extracted and the other blocks from their schematics. The fixed-seed mismatch samples were not run on this array.

| Corner | Best code | Model VREF (V) | Model box TC (ppm/°C) |
|---|---|---|---|
| tt | 7 | 0.60166 | 4.86 |
| slow_cold | 6 | 0.60018 | 3.51 |
| fast_hot | 8 | 0.60340 | 8.41 |

The whole circuit with this array, from `signoff sim signoff/vref.toml top_tc --corner CORNER --samples 0` on the script and schematic of this note (array extracted, the other blocks from their schematics, the code from the model within each run):

| Corner | Code | VREF at 27 °C (V) | Box TC (ppm/°C) | Code margin (mV) | Model error (mV) | Zero drift at code |
|---|---|---|---|---|---|---|
| tt | 7 | 0.60179 | 4.77 | 0.857 | 0.43 | 7.02 |
| slow_cold | 6 | 0.60059 | 4.02 | 0.456 | 0.70 | 5.76 |
| fast_hot | 8 | 0.60349 | 8.31 | 0.793 | 0.19 | 8.04 |

The trim_code row now holds at all three corners, with at least 0.46 mV of margin. The last column interpolates the drift of the code and its neighbours in the same runs. VREF at tt rose by 1.8 mV against the whole-unit array, because the code went up by one step (about 2.9 mV) while CB0 lost half a unit. Each run took about 8 minutes of one core (470 to 477 s of user time), and the runs printed no error in reading the array's units, the half units included (4.2435 fF each at tt).

## Unit

A whole unit is a 2.3 × 2.3 µm MIM with one 0.42 µm Vmim at its centre, a 3.5 µm Metal5 bottom plate (0.6 µm past the MIM, MIM.c), four Via4 down to Metal4 at its centre, and a TopVia2 above the Vmim. All units face the same way. The dummies have the same MIM and Vmim, and both of their plates are on vss. Their bottom plate is part of the vss Metal5 and their top plate is part of the vss TopMetal1.

The half unit is a 2.3 × 1.15 µm MIM (w = 2.3u, l = 1.15u in the schematic), centred in its site with the short side down the column. The kit's rules ask for a MIM at least 1.14 µm wide (MIM.a) and 0.36 µm of MIM around the top via (MIM.d), which with the 0.42 µm Vmim also comes to 1.14 µm. 1.15 µm is therefore legal, with 0.365 µm of MIM above and below the Vmim. Everything else is a whole unit's: the Vmim, the TopVia2, the four Via4 and the full 3.5 µm plate, so the strip and the neighbouring units see the same Metal5 as anywhere else.

The kit's cap_cmim has an area and a perimeter term (1.5 fF/µm² and 0.04 fF/µm at tt). A whole unit comes to 8.303 fF and the half unit to 4.2435 fF, which is 0.511 of a unit and not 0.5. The half unit also keeps a whole site's wiring to x, the strip's fringe onto the plate and the strip over the 1.15 µm of bare plate. In the cap_ratio run below it counts as about 0.54 of a unit, and CB0/CF reads 0.065 to 0.078 % above 56.5/19. The row keeps 56.5/19 as its target and its 0.2 % limit, so this offset is part of the figure it judges. The model needs no correction, because it takes the units that each run draws and the wiring from the extraction.

## Pattern

Each column carries one top plate. The x columns are 0, 2, 6, 7, 8 and 10, and the other six carry y (CY, bottom plates on vss). This set is turned into the y set by a half turn about the centre (column c goes to 11 − c), and its mean column is the centre, so CY and the units on x share one centroid (up to the half units, below), and y can be routed as x turned by 180°. Among 12 columns no other set does this, apart from the y set itself (1, 3, 4, 5, 9 and 11). Three x columns touch (6, 7 and 8), and the shields below keep them apart electrically.

We chose 6 x columns of 17 sites because 102 = 6 × 17 gives a nearly square cell. The other grids of whole columns are 17 x columns of 6 units (a cell of about 250 × 52 µm) and 3 x columns of 34 (about 57 × 167 µm, with trunks twice as long).

CB0's half unit sits at the centre site, column 6 and row 8, the x site nearest the centre. CY's half unit sits at its half-turn image, column 5 and row 8. Within the other 101 x sites the bottom nets are placed by a short annealing run with a fixed seed, which weighs each group's centroid offset by its size and keeps each group as spread out as the whole set. The half unit stays at its site and counts as half a unit of vbe. The offsets from the centre, in pitches, with the half units at half weight:

| Group | Units | Across | Down |
|---|---|---|---|
| CA (ca) | 11 | −0.045 | 0 |
| CF (cf) | 19 | +0.026 | 0 |
| CB0 (vbe) | 56.5 | +0.004 | −0.018 |
| tp0 | 1 | +0.5 | +1 |
| tp1 | 2 | −0.5 | 0 |
| tp2 | 4 | 0 | 0 |
| tp3 | 8 | 0 | 0 |
| all on x | 101.5 | −0.0025 | 0 |
| CY (y) | 101.5 | +0.0025 | 0 |

The x columns sit at half-pitch offsets from the centre, because there is an even number of columns. A group with an odd number of units can therefore never balance exactly across, and CA and CF sit at the least offset possible, half a pitch over their count. CB0's 56 whole units sum to a whole number of pitches across, so with the half unit at +0.5 the least offset is a quarter pitch over 56.5 (+0.004). tp1's two units find no pair of x columns at equal distances on both sides. tp0 can no longer take the centre site, and the row it takes (one above) leaves one row of imbalance, which the annealing gives to CB0 as the largest group (−1/56.5). The other groups are balanced down the array, since the 17 rows have a centre row. The half units put the centroids of x and y 0.005 pitches (35 nm) apart across, so a linear gradient of 1 % over the cell changes CY against x by less than 0.001 %.

The seed is 19. Of the seeds 1 to 24, the ten that reach the least offsets above with at most five bottom nets a column give the same offsets up to sign, and seed 19 has the fewest trunks (27) and the least wiring in all (720.4 fF, against 721.2 to 733.7 fF for the others, from `signoff extract` on each). The script stops when a column holds more nets than its trunk tracks (see Design failures).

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

`signoff run signoff/cap_array.toml` on the script and schematic of this note gives SIGNOFF PASS in about 8 s. The kit's KLayout decks (main and maximal rules) find no error, and density and antenna rules are not run. LVS matches 204 devices and 10 ports, and the 62 dummies are dropped as shorted. The half units are extracted as cap_cmim with w = 2.3u and l = 1.15u, and netgen adds the area and perimeter of parallel units before it compares them. The extraction (Magic, capacitance only) adds 720.4 fF of wiring. The netlist is build/signoff/cap_array/netlists/cap_array.spice, with the schematic's ports.

The row cap_ratio comes from benches/cap_ratio.sp on the extracted array. The bench drives one port with 1 V at 1 MHz with every other port grounded, and reads the current into x, or out of the driven x or y. scripts/cap_ratio.py turns the currents into capacitances and errors. Figures of that run, extracted:

| Corner | CA (fF) | CF (fF) | CB0 (fF) | total on x (fF) | total on y (fF) | CA/CF error (%) | CB0/CF error (%) | CY/x error (%) |
|---|---|---|---|---|---|---|---|---|
| tt | 94.731 | 163.598 | 486.832 | 994.164 | 994.145 | 0.0168 | 0.0704 | 0.0019 |
| slow_cold | 103.450 | 178.658 | 531.615 | 1074.62 | 1074.60 | 0.0154 | 0.0645 | 0.0018 |
| fast_hot | 86.020 | 148.552 | 442.091 | 913.788 | 913.769 | 0.0185 | 0.0776 | 0.0021 |

The targets are 11/19, 56.5/19 and 1, and the limit is 0.2 % for each. A unit of CA or CF still comes to 8.61 fF at tt. The CB0/CF error is the half unit's (see Unit). The CA/CF error rose from 0.006 % on the whole-unit array to 0.017 %, with the new pattern's wiring.

The wiring that the same extraction puts on each node, in fF. The units' own MIM capacitance is not included, and "other nets" are the other ports.

| Node | to vss | to the substrate | to other nets | total |
|---|---|---|---|---|
| x | 93.2 | 7.8 | 50.3 | 151.3 |
| y | 124.0 | 7.7 | 19.6 | 151.3 |
| vbe | 65.0 | 27.3 | 68.7 | 161.0 |
| ca | 16.7 | 12.4 | 32.1 | 61.1 |
| cf | 24.6 | 14.5 | 53.8 | 92.9 |

Of x's share to other nets, 18.9 fF goes to y and 31.46 fF to the bottom nets (17.6 fF of it to vbe), nearly all of it the strip-to-plate fringe. y sees 0.8 fF of the bottom nets. The whole-unit array of the same grid had 155.9 fF on vbe, 71.4 fF on ca and 104.5 fF on cf, and the earlier 20 × 11 array 178.8 fF on x and y and 177.4 fF on vbe.

Our budget allows 0.9 pF for CB and the node capacitance on vbe. CB0 with the trim units takes about 0.6 pF and the unit row and HBT about 0.2 pF, which leaves about 100 fF for the array's wiring on vbe. The 161.0 fF above is still over that. Note that vref_core's estimated wire loads (20 fF on x and y, 40 fF on vbe) are well below these figures too.

## Where the wiring capacitance sits

The figures in this section come from `signoff extract` on variants of the script for the earlier 20 × 11 array, which were not committed, and are extracted. Before the change, the Metal4 vss plane carried most of vbe's wiring to vss. It came within 0.3 µm of every x unit's Metal4 island under the plate edge and lay over the Metal3 trunks between the islands and on the way down to the buses. Opening it under the x columns alone took vbe's wiring to vss from 207.6 to 78 fF, but x then lost 5 fF to vss that y kept (a 0.44 % CY/x error). This is why the windows are cut beside every column, x and y alike, and why the plane stays under the y plates, where no strip can see it.

The bars under the row gaps cost vbe about 31 fF (the plate edges' fringe onto them and the trunks crossing under them). Without them x sees the trunks through the gaps and its coupling to the bottom nets grows by 1.5 fF, so they stay. The vss Metal5 between the columns added 8 to 17 fF through the 0.6 µm slits beside the plates, and the TopVia1 on it can move to the dummy rows. The shields cost vbe about 10 fF, and they stay because they keep x and y apart.

The coupling between the bottom nets sat mostly in parallel trunks 0.2 to 0.5 µm apart and in the Metal2 buses at a 1 µm pitch. With the trunks at the fixed positions above, vbe to cf fell from 50.6 to 12.2 fF and ca to cf from 31.9 to 19.7 fF. A 2 µm bus pitch saves 3.7 fF on vbe, 6.6 fF on ca and 5.1 fF on cf against a 1 µm pitch, for 6 µm of cell height.

What is left on vbe is mostly the plates themselves. An estimate from the coefficients of the kit's Magic extraction rules (a model, not a run) gives each 3.5 µm plate about 1.2 fF of wiring even with nothing else near: the 0.31 fF strip fringe, and fringe and sidewall to the substrate, the shields and its neighbours. This is about 68 fF for CB0's 57 plates (the half unit's plate is a whole one) before any trunk or bus. By the same estimate a trunk costs about 60 fF/mm wherever it does not run under its own plates.

## Planted fault

tests/faults/cap_array_missing_via.patch leaves out the Vmim of the unit at column 6 and row 9, just above the half unit, which is tp0's. The patch was redrawn for the half unit's pattern, because the centre site now holds the half unit and the MIM loop changed. LVS catches it: the layout has 11 nets against 10, and port x lacks one cap_cmim top plate.

## Design failures

- **Bottom-net bus too short.** The first DRC found a Via2 past the end of the tp3 bus (V2.c1), and LVS found that tp3 unit unconnected. The buses ended 0.5 µm past the last x column's centre, while the tp3 trunk sat 1.26 µm off it. The buses were then run 1.6 µm past it, and now each runs 0.4 µm past its own last trunk.
- **Coupling between the bottom nets.** The first extraction (layout of commit 2ad6d05) gave 62.7 fF from ca to cf, 99.1 fF from cf to vbe and 241.2 fF from vbe to vss. Every column had all seven trunks at the minimum 0.42 µm pitch, and the Metal5 plates were 0.3 µm from the vss Metal5. Only the nets present in a column then got a trunk, spread over 2.52 µm, and the Metal5 cut became 0.6 µm, which gave 31.9, 50.6 and 207.6 fF. The ratio errors did not move by more than 0.005 %.
- **Ratio bench read the wrong column.** wrdata writes each vector of an AC plot as a real and an imaginary column under one name. The first post script keyed the values by name, so the imaginary column (zero) replaced the real one, and it stopped on "ca = 0.0 is not a positive capacitance". It now reads the columns in pairs and requires the imaginary part to be zero.
- **Row without a supply.** signoff refused the row because the deck never uses {vdd}. The array has no supply, and the row now gives that reason.
- **Wiring on vbe.** The extraction of the layout of commit 4d25569 put 355.3 fF of wiring on vbe (207.6 fF to vss, 18.8 fF to the substrate and 128.8 fF to other nets), 119.8 fF on ca and 181.9 fF on cf. On x it was 188.4 fF (120.5 to vss, 6.6 to the substrate, 27.6 to y and 33.69 to the bottom nets) and on y 188.5 fF. That is more than three times what the budget leaves. The cause was the vss Metal4 and Metal5 around the bottom-net wiring, the close trunks and the close buses, as described above. The windows in the Metal4, the vss Metal5 taken out of the array, the fixed trunk positions and the wider bus pitch bring vbe to 177.4 fF, ca to 75.3 fF and cf to 105.6 fF, with every ratio error at most 0.010 % and the bottom nets' coupling to x no larger (33.678 fF). vbe is still 77 fF over what the budget leaves.
- **Centre trunk seen by x.** With vbe's trunk at the column centre (and the side trunks then on a 0.6 µm grid), the wiring on vbe came to 172.5 fF, but the bottom nets' coupling to x rose from 33.687 to 33.698 fF. A trunk at the centre picks up about 0.02 fF more from x than one at the side, and no Metal4 pad or bar shape changed that. The centre now goes to tp3 (or the next group of the order in a column without tp3), which gave 33.681 fF for 8 fF more on vbe.
- **Annealing order.** Reordering BOTTOM_NETS to put vbe's bus first also changed the list that the annealing shuffles, so the pattern moved. The buses and trunks now have their own orders and the pattern is the one above.
- **Six nets in one column.** The first draw of the 12 × 17 array kept seed 7, which put six bottom nets into column 8 (tp3, vbe, cf, tp2, tp1 and ca). The trunk positions hold five under a plate (the centre and ±0.8 and ±1.6 µm), so the sixth trunk landed on the centre one and LVS found tp1 and tp3 shorted. Ten of the seeds 1 to 24 give at most five nets a column, all with the same centroid offsets up to sign. We took seed 1, and the script now stops with a message when a column holds more nets than its trunk tracks.
- **Zero drift between two codes.** With CB0 at 57 whole units the trim_code row missed at every corner (code margin −0.078 mV at tt, −0.131 mV at slow_cold and −0.083 mV at fast_hot, top_tc on commit de99ce8, extracted). Zero drift sat at codes 6.54, 5.42 and 7.55, so the two nearest codes drifted alike and the model's 0.2 mV drift error chose the wrong one. CB0 is now 56 units and a half unit, which puts zero drift at 7.02, 5.76 and 8.04 in the runs above, and the row holds with at least 0.46 mV.
- **Six nets in one column again.** With the half unit fixed at the centre site, seed 1 put six bottom nets into column 8, and the script stopped with its message. Seed 19 keeps to five (see Pattern).
