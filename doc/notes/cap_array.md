# cap_array layout

The MIM array is drawn by layout/cap_array.py (`make layout`), which writes build/gds/cap_array.gds and the plot below. It holds the 220 units of spice/cap_array.spice in 20 columns and 11 rows, at a pitch of 7.0 µm across and 4.1 µm down, inside a ring of 66 dummy units. The cell measures 154.5 × 66.5 µm.

![bottom net of every unit](../img/cap_array.png)

## Unit

Every unit is the same: a 2.3 × 2.3 µm MIM with one 0.42 µm Vmim at its centre, a 3.5 µm Metal5 bottom plate (0.6 µm past the MIM, MIM.c), four Via4 down to Metal4, and a TopVia2 above the Vmim. All units face the same way. The dummies have the same MIM and Vmim, and both of their plates are on vss: the bottom plate is part of the vss Metal5 and the top plate is part of the vss TopMetal1.

## Pattern

Each column carries one top plate. The x columns are 0, 2, 4, 7, 10, 11, 13, 14, 16 and 18, and the other ten carry y (CY, bottom plates on vss). This set is turned into the y set by a half turn about the centre (column c goes to 19 − c), and its mean column is the centre, so CY and the units on x share one centroid, and y can be routed as x turned by 180°. Only two pairs of x columns touch, and the shields below keep them apart electrically.

Within the 110 x sites the bottom nets are placed by a short annealing run with a fixed seed, which weighs each group's centroid offset by its size and keeps each group as spread out as the whole set. The offsets from the centre, in pitches:

| Group | Units | Across | Down |
|---|---|---|---|
| CA (ca) | 12 | 0 | 0 |
| CF (cf) | 21 | −0.024 | 0 |
| CB0 (vbe) | 62 | −0.016 | 0 |
| tp0 | 1 | +0.5 | 0 |
| tp1 | 2 | +0.5 | 0 |
| tp2 | 4 | 0 | 0 |
| tp3 | 8 | 0 | 0 |

The x columns sit at half-pitch offsets from the centre, because there is an even number of columns. A group with an odd number of units can therefore never balance exactly across, which is why CF and tp0 are off. tp1's two units find no pair of x columns at equal distances on both sides.

## Routing

| Layer | Net | Use |
|---|---|---|
| TopMetal2 | x, y | a 2 µm strip over each column's TopMetal1 strip, and the buses: x above the top dummy row, y below the bottom one |
| TopMetal1 | x, y | a 2 µm strip down each column over the unit vias, 0.6 µm past the end plates |
| TopMetal1 | vss | 1.64 µm shields between every pair of columns, the dummy columns' strips and the dummy rows' bars, on TopVia1 to Metal5 |
| Metal5 | bottom nets, vss | the plates, and vss in the column gaps and around the array |
| Metal4 | bottom nets, vss | an island under each plate of an x unit, and a vss plane everywhere else |
| Metal3 | bottom nets | one trunk per net and column, spread over the island's width |
| Metal2 | bottom nets | seven buses below the array, ending at its left edge |

A top-plate strip sees only its own plates below it, the vss shields 1.68 µm to each side, and vss Metal5 and Metal4 in the gaps. The bottom-net trunks run under the Metal4 plane, so they are out of sight of x and y. The top and bottom dummy rows sit 5.0 µm from the end rows instead of 4.1 µm, so that the strips can run past their end plates and still clear the dummies' TopMetal1 by 1.64 µm (TM1.b). The x strips leave at the top and the y strips at the bottom, and each strip stops 2 µm short of the other bus, so the two routes are the same shape.

| Port | Layer | Where |
|---|---|---|
| x | TopMetal2 | left end of the top bus |
| y | TopMetal2 | right end of the bottom bus |
| ca, cf, vbe, tp0, tp1, tp2, tp3 | Metal2 | left ends of the buses below the array, top to bottom in that order |
| vss | Metal5 | bottom left corner |

## Sign-off

`signoff run signoff/cap_array.toml` on the committed script gives SIGNOFF PASS in about 10 s. The kit's KLayout decks (main and maximal rules) find no error, and density and antenna rules are not run. LVS matches 220 devices and 10 ports, and the 66 dummies are dropped as shorted. The extraction (Magic, capacitance only) adds 1119 fF of wiring. The netlist is build/signoff/cap_array/netlists/cap_array.spice, with the schematic's ports.

The row cap_ratio comes from benches/cap_ratio.sp on the extracted array. The bench drives one port with 1 V at 1 MHz with every other port grounded, and reads the current into x, or out of the driven x or y. scripts/cap_ratio.py turns the currents into capacitances and errors. Figures of that run, extracted:

| Corner | CA (fF) | CF (fF) | CB0 (fF) | total on x (fF) | total on y (fF) | CA/CF error (%) | CB0/CF error (%) | CY/x error (%) |
|---|---|---|---|---|---|---|---|---|
| tt | 103.315 | 180.786 | 533.783 | 1101.77 | 1101.84 | 0.0085 | 0.0064 | 0.0062 |
| slow_cold | 112.827 | 197.431 | 582.926 | 1188.96 | 1189.03 | 0.0078 | 0.0058 | 0.0058 |
| fast_hot | 93.813 | 164.156 | 484.687 | 1014.67 | 1014.74 | 0.0093 | 0.0070 | 0.0068 |

The limit is 0.2 % for each. A unit on x comes to 8.61 fF at tt, of which 0.31 fF is the fringe from the strip to its own plate, the same for every group.

The wiring that the same extraction puts on x and y (tt, fF):

| Node | to vss | to the substrate | x to y | to the bottom nets | total |
|---|---|---|---|---|---|
| x | 120.5 | 6.6 | 27.6 | 33.7 | 188.4 |
| y | 153.2 | 6.3 | 27.6 | 1.4 | 188.5 |

The wiring on vbe is 355 fF (207.6 fF of it to vss), and on ca and cf 120 and 182 fF. Note that vref_core's estimated wire loads (20 fF on x and y, 40 fF on vbe) are well below these.

## Planted fault

tests/faults/cap_array_missing_via.patch leaves out the Vmim of the unit at column 10, row 5, which is tp0's. LVS catches it: the layout has 11 nets against 10, and port x lacks one top plate.

## Design failures

- **Bottom-net bus too short.** The first DRC found a Via2 past the end of the tp3 bus (V2.c1), and LVS found that tp3 unit unconnected. The buses ended 0.5 µm past the last x column's centre, while the tp3 trunk sat 1.26 µm off it. The buses now run 1.6 µm past.
- **Coupling between the bottom nets.** The first extraction (layout of commit 2ad6d05) gave 62.7 fF from ca to cf, 99.1 fF from cf to vbe and 241.2 fF from vbe to vss. Every column had all seven trunks at the minimum 0.42 µm pitch, and the Metal5 plates were 0.3 µm from the vss Metal5. Now only the nets present in a column get a trunk, spread over 2.52 µm, and the Metal5 cut is 0.6 µm, which gives 31.9, 50.6 and 207.6 fF. The ratio errors did not move by more than 0.005 %.
- **Ratio bench read the wrong column.** wrdata writes each vector of an AC plot as a real and an imaginary column under one name. The first post script keyed the values by name, so the imaginary column (zero) replaced the real one, and it stopped on "ca = 0.0 is not a positive capacitance". It now reads the columns in pairs and requires the imaginary part to be zero.
- **Row without a supply.** signoff refused the row because the deck never uses {vdd}. The array has no supply, and the row now gives that reason.
