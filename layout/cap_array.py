#!/usr/bin/env python3
"""Draw cell cap_array, the MIM unit array of vref, and its plot."""

import math
import random
import sys
from pathlib import Path

import gdstk

# SG13G2 layers and datatypes
METAL2, VIA2, METAL3, VIA3, METAL4, VIA4, METAL5 = (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0)
MIM, VMIM, TOPVIA1, TOPMETAL1, TOPVIA2, TOPMETAL2 = (36, 0), (129, 0), (125, 0), (126, 0), (133, 0), (134, 0)
PIN, TEXT = 2, 25

# lengths in integer nm
UNIT = 2300                 # schematic's 2.3 um side
HALF = 1150                 # half unit, MIM.a and MIM.d
PLATE = UNIT + 2 * 600      # Metal5 bottom plate, MIM.c
STRIP = 2000                # top-plate strips, TopVia2 room
SHIELD = 1640               # vss shield, TM1.a
PITCH_X = 7000              # strip, shield, TM1.b gaps
PITCH_Y = 4100              # plate and 0.6 um gap
SLIT = 600                  # Metal5 cut around the array
WINDOW = 3300               # Metal4 window half-width
TRACK = 1600                # outermost Metal3 trunk offset
TRACK_PITCH = 800
PAD = 1000                  # Metal4 under four Via4
BUS_PITCH = 2000
BUS_WIDTH = 300
DUMMY_GAP = 5000            # dummy row offset, TM1.b
STRIP_END = PLATE // 2 + 600

# array and groups
COLUMNS, ROWS = 12, 17
BOTTOM_NETS = ["ca", "cf", "vbe", "tp0", "tp1", "tp2", "tp3"]
BUS_ORDER = ["vbe", "ca", "cf", "tp0", "tp1", "tp2", "tp3"]        # from the array down
TRUNK_ORDER = ["tp3", "ca", "vbe", "cf", "tp2", "tp0", "tp1"]      # centre, then alternating sides
COUNTS = {"ca": 11, "cf": 19, "vbe": 56, "tp0": 1, "tp1": 2, "tp2": 4, "tp3": 8}

# The half unit of vbe puts the zero-drift trim code near a whole step at every corner. CY's half
# unit sits at its half-turn image.
HALF_SITE = (6, 8)

# columns with x top plates
X_COLUMNS = [0, 2, 6, 7, 8, 10]

# Seeds 1 and 7 put six bottom nets into one column, one more than the trunk tracks under a plate.
# Of the seeds up to 24 with at most five nets a column, seed 19 gives the fewest trunks and the least
# wiring at the least centroid offsets.
SEED = 19
STEPS = 200000


# x and y centroids agree
def check_columns():
    y_columns = [c for c in range(COLUMNS) if c not in X_COLUMNS]
    assert sorted(COLUMNS - 1 - c for c in X_COLUMNS) == y_columns
    assert sum(X_COLUMNS) * 2 == (COLUMNS - 1) * len(X_COLUMNS)
    assert HALF_SITE[0] in X_COLUMNS
    assert len(X_COLUMNS) * ROWS == sum(COUNTS.values()) + 1 == 102


def half_sites():
    column, row = HALF_SITE
    return {HALF_SITE, (COLUMNS - 1 - column, ROWS - 1 - row)}


def weight(net):
    return COUNTS[net] + (0.5 if net == "vbe" else 0)


# common-centroid assignment

def assign_groups():
    """Bottom net of every x slot, {(column, row): net}, by annealing from a fixed seed.

    The cost is each group's centroid offset, weighted by its size, plus a small term that keeps each
    group's spread (second moments) equal to that of all slots, so that no group clusters. The half
    unit stays at its site and counts as half a unit of vbe.
    """
    # offsets and target spread
    sites = [(c, r) for c in X_COLUMNS for r in range(ROWS)]
    centre_x, centre_y = (COLUMNS - 1) / 2, (ROWS - 1) / 2
    offsets = {site: (site[0] - centre_x, site[1] - centre_y) for site in sites}
    spread_x = sum(dx * dx for dx, _ in offsets.values()) / len(sites)
    spread_y = sum(dy * dy for _, dy in offsets.values()) / len(sites)
    slots = [site for site in sites if site != HALF_SITE]

    # random start
    rng = random.Random(SEED)
    nets = [net for net in BOTTOM_NETS for _ in range(COUNTS[net])]
    rng.shuffle(nets)
    owner = dict(zip(slots, nets))

    # running moments of each group
    sums = {net: [0.0, 0.0, 0.0, 0.0] for net in BOTTOM_NETS}
    half_x, half_y = offsets[HALF_SITE]
    sums["vbe"] = [0.5 * half_x, 0.5 * half_y, 0.5 * half_x * half_x, 0.5 * half_y * half_y]
    for slot, net in owner.items():
        dx, dy = offsets[slot]
        for index, value in enumerate((dx, dy, dx * dx, dy * dy)):
            sums[net][index] += value

    def group_cost(net, moments):
        count = weight(net)
        sx, sy, qx, qy = moments
        centroid = (sx * sx + sy * sy) / count
        spread = ((qx / count - spread_x) ** 2 + (qy / count - spread_y) ** 2) * count
        return centroid + 0.001 * spread

    # annealing by swaps
    temperature = 2.0
    cooling = math.exp(math.log(1e-4 / temperature) / STEPS)
    for _ in range(STEPS):
        first, second = rng.sample(slots, 2)
        net_a, net_b = owner[first], owner[second]
        if net_a == net_b:
            temperature *= cooling
            continue
        (ax, ay), (bx, by) = offsets[first], offsets[second]
        delta = (bx - ax, by - ay, bx * bx - ax * ax, by * by - ay * ay)
        new_a = [value + change for value, change in zip(sums[net_a], delta)]
        new_b = [value - change for value, change in zip(sums[net_b], delta)]
        change = (group_cost(net_a, new_a) + group_cost(net_b, new_b)
                  - group_cost(net_a, sums[net_a]) - group_cost(net_b, sums[net_b]))
        if change <= 0 or rng.random() < math.exp(-change / temperature):
            owner[first], owner[second] = net_b, net_a
            sums[net_a], sums[net_b] = new_a, new_b
        temperature *= cooling
    owner[HALF_SITE] = "vbe"
    return owner


# geometry helpers

def um(value):
    return value / 1000


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((um(x0), um(y0)), (um(x1), um(y1)), layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, side):
    box(cell, layer, x - side // 2, y - side // 2, x + side // 2, y + side // 2)


def region(x0, y0, x1, y1):
    return gdstk.rectangle((um(x0), um(y0)), (um(x1), um(y1)))


def column_x(c):
    return c * PITCH_X


def row_y(r):
    return r * PITCH_Y


# the array

def draw(owner):
    library = gdstk.Library("cap_array", unit=1e-6, precision=1e-9)
    cell = library.new_cell("cap_array")

    # outline and buses
    top_row, bottom_row = row_y(ROWS - 1) + DUMMY_GAP, row_y(0) - DUMMY_GAP
    left, right = column_x(-1), column_x(COLUMNS)
    x_bus = (top_row + 2000, top_row + 5000)
    y_bus = (bottom_row - 5000, bottom_row - 2000)
    edge_left, edge_right = left - PLATE // 2 - 1000, right + PLATE // 2 + 1000
    edge_bottom, edge_top = y_bus[0] - 1000, x_bus[1] + 1000
    net_bus = {net: bottom_row - PLATE // 2 - 1500 - BUS_PITCH * index for index, net in enumerate(BUS_ORDER)}

    # MIM and Vmim per site
    real = [(c, r) for c in range(COLUMNS) for r in range(ROWS)]
    dummy_sites = ([(column_x(c), row_y(r)) for c in (-1, COLUMNS) for r in range(ROWS)]
                   + [(column_x(c), y) for c in range(-1, COLUMNS + 1) for y in (bottom_row, top_row)])
    halves = half_sites()
    for c, r in real:
        x, y = column_x(c), row_y(r)
        height = HALF if (c, r) in halves else UNIT
        box(cell, MIM, x - UNIT // 2, y - height // 2, x + UNIT // 2, y + height // 2)
        square(cell, VMIM, x, y, 420)
    for x, y in dummy_sites:
        square(cell, MIM, x, y, UNIT)
        square(cell, VMIM, x, y, 420)

    # Metal5 plates and vss periphery
    # No vss Metal5 runs between the columns, because its coupling to the plates loaded the bottom nets.
    plane = region(edge_left, edge_bottom, edge_right, edge_top)
    cut = region(column_x(0) - PLATE // 2 - SLIT, row_y(0) - PLATE // 2 - SLIT,
                 column_x(COLUMNS - 1) + PLATE // 2 + SLIT, row_y(ROWS - 1) + PLATE // 2 + SLIT)
    for shape in gdstk.boolean(plane, cut, "not", layer=METAL5[0], datatype=METAL5[1]):
        cell.add(shape)
    for c, r in real:
        square(cell, METAL5, column_x(c), row_y(r), PLATE)
        for dx in (-300, 300):
            for dy in (-300, 300):
                square(cell, VIA4, column_x(c) + dx, row_y(r) + dy, 190)

    # Metal4 vss plane with windows
    plane_bottom = net_bus[BUS_ORDER[0]] + 600
    channel_top = row_y(0) - PLATE // 2 - SLIT
    plane = region(edge_left, plane_bottom, edge_right, edge_top)
    openings = []
    for c in range(COLUMNS):
        x = column_x(c)
        for r in range(ROWS):
            low, high = row_y(r) - PLATE // 2, row_y(r) + PLATE // 2
            if c in X_COLUMNS:
                openings.append(region(x - WINDOW, low, x + WINDOW, high))
            else:
                openings.append(region(x - WINDOW, low, x - PLATE // 2, high))
                openings.append(region(x + PLATE // 2, low, x + WINDOW, high))
        if c in X_COLUMNS:
            openings.append(region(x - WINDOW, plane_bottom - 10, x + WINDOW, channel_top))
    for shape in gdstk.boolean(plane, openings, "not", layer=METAL4[0], datatype=METAL4[1]):
        cell.add(shape)

    # periphery Via4 to vss
    for y in (top_row + PLATE // 2 + 1500, bottom_row - PLATE // 2 - 600):
        for x in range(edge_left + 1000, edge_right - 999, 1000):
            if y < 0 and any(abs(x - column_x(c)) < WINDOW + 300 for c in X_COLUMNS):
                continue    # skip the channel
            square(cell, VIA4, x, y, 190)

    # bottom-net trunks
    # A centre trunk picks up about 0.02 fF more from x than a side one, so the centre goes to a small
    # group and vbe to a side.
    trunks = {}
    for c in X_COLUMNS:
        nets = [net for net in TRUNK_ORDER if any(owner[(c, r)] == net for r in range(ROWS))]
        if len(nets) > 1 + 2 * (TRACK // TRACK_PITCH):
            sys.exit(f"column {c} holds {len(nets)} bottom nets, more than its trunk tracks")
        trunks[(c, nets[0])] = column_x(c)
        for index, net in enumerate(nets[1:]):
            side = -1 if index % 2 == 0 else 1
            trunks[(c, net)] = column_x(c) + side * (TRACK - index // 2 * TRACK_PITCH)
    # trunks, vias and pads
    for (c, net), x in trunks.items():
        rows = [r for r in range(ROWS) if owner[(c, r)] == net]
        box(cell, METAL3, x - 100, net_bus[net] - 200, x + 100, row_y(max(rows)) + 250)
        square(cell, VIA2, x, net_bus[net], 190)
        for r in rows:
            square(cell, VIA3, x, row_y(r), 190)
            square(cell, METAL4, column_x(c), row_y(r), PAD)
            box(cell, METAL4, min(x - 150, column_x(c)), row_y(r) - 200, max(x + 150, column_x(c)), row_y(r) + 200)
    # Metal2 buses and pins
    for net, y in net_bus.items():
        end = max(x for (c, owned), x in trunks.items() if owned == net) + 400
        box(cell, METAL2, edge_left - 2000, y - BUS_WIDTH // 2, end, y + BUS_WIDTH // 2)
        box(cell, (METAL2[0], PIN), edge_left - 2000, y - BUS_WIDTH // 2, edge_left - 1500, y + BUS_WIDTH // 2)
        cell.add(gdstk.Label(net, (um(edge_left - 1750), um(y)), layer=METAL2[0], texttype=TEXT))

    # top-plate strips
    for c in range(COLUMNS):
        x = column_x(c)
        box(cell, TOPMETAL1, x - STRIP // 2, row_y(0) - STRIP_END, x + STRIP // 2, row_y(ROWS - 1) + STRIP_END)
        for r in range(ROWS):
            square(cell, TOPVIA2, x, row_y(r), 900)
        # x up, y down
        if c in X_COLUMNS:
            box(cell, TOPMETAL2, x - STRIP // 2, y_bus[1] + 2000, x + STRIP // 2, x_bus[0])
        else:
            box(cell, TOPMETAL2, x - STRIP // 2, y_bus[1], x + STRIP // 2, x_bus[0] - 2000)
    # top-plate buses and pins
    bus_left, bus_right = column_x(0) - STRIP // 2, column_x(COLUMNS - 1) + STRIP // 2
    box(cell, TOPMETAL2, bus_left, x_bus[0], bus_right, x_bus[1])
    box(cell, TOPMETAL2, bus_left, y_bus[0], bus_right, y_bus[1])
    for name, (x, y0, y1) in {"x": (bus_left, *x_bus), "y": (bus_right - 3000, *y_bus)}.items():
        box(cell, (TOPMETAL2[0], PIN), x, y0, x + 3000, y1)
        cell.add(gdstk.Label(name, (um(x + 1500), um((y0 + y1) // 2)), layer=TOPMETAL2[0], texttype=TEXT))

    # vss TopMetal1 shields and bars
    low, high = bottom_row - STRIP // 2, top_row + STRIP // 2
    for c in range(-1, COLUMNS):
        x = column_x(c) + PITCH_X // 2
        box(cell, TOPMETAL1, x - SHIELD // 2, low, x + SHIELD // 2, high)
        if c not in (-1, COLUMNS - 1):
            for y in (bottom_row, top_row):
                square(cell, TOPVIA1, x, y, 420)
        else:
            for r in range(ROWS):
                square(cell, TOPVIA1, x, row_y(r), 420)
    for c in (-1, COLUMNS):
        box(cell, TOPMETAL1, column_x(c) - STRIP // 2, low, column_x(c) + STRIP // 2, high)
    for y in (bottom_row, top_row):
        box(cell, TOPMETAL1, column_x(-1) - STRIP // 2, y - STRIP // 2, column_x(COLUMNS) + STRIP // 2, y + STRIP // 2)
    # vss pin
    box(cell, (METAL5[0], PIN), edge_left, edge_bottom, edge_left + 1000, edge_bottom + 1000)
    cell.add(gdstk.Label("vss", (um(edge_left + 500), um(edge_bottom + 500)), layer=METAL5[0], texttype=TEXT))
    return library


# plot of the array

COLOURS = {"ca": "#d62728", "cf": "#1f77b4", "vbe": "#2ca02c", "tp0": "#9467bd", "tp1": "#8c564b",
           "tp2": "#e377c2", "tp3": "#ff7f0e", "cy": "#bcbd22", "dummy": "#c7c7c7"}


def plot(owner, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Patch, Rectangle

    # units by bottom net
    figure, axes = plt.subplots(figsize=(7, 6.6), dpi=100)
    halves = half_sites()
    for c in range(-1, COLUMNS + 1):
        for r in range(-1, ROWS + 1):
            dummy = c in (-1, COLUMNS) or r in (-1, ROWS)
            kind = "dummy" if dummy else owner.get((c, r), "cy")
            y = row_y(r) if 0 <= r < ROWS else (row_y(0) - DUMMY_GAP if r < 0 else row_y(ROWS - 1) + DUMMY_GAP)
            height = HALF if (c, r) in halves else UNIT
            axes.add_patch(Rectangle((um(column_x(c) - UNIT // 2), um(y - height // 2)), um(UNIT), um(height),
                                     color=COLOURS[kind], linewidth=0))
    # top-plate lines
    for c in range(COLUMNS):
        colour = "black" if c in X_COLUMNS else "white"
        axes.add_patch(Rectangle((um(column_x(c) - 150), um(row_y(0) - STRIP_END)), 0.3,
                                 um(row_y(ROWS - 1) - row_y(0) + 2 * STRIP_END), color=colour, linewidth=0))
    # axes and legend
    axes.set_xlim(um(column_x(-1) - PITCH_X), um(column_x(COLUMNS) + PITCH_X))
    axes.set_ylim(um(row_y(0) - DUMMY_GAP - PITCH_Y), um(row_y(ROWS - 1) + DUMMY_GAP + PITCH_Y))
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title("cap_array: bottom net of every unit (black line: top plate on x, white: on y)\n"
                   "the two half units sit at the centre", fontsize=10)
    names = {"ca": "CA (ca)", "cf": "CF (cf)", "vbe": "CB0 (vbe)", "tp0": "tp0", "tp1": "tp1", "tp2": "tp2",
             "tp3": "tp3", "cy": "CY (y, vss)", "dummy": "dummy (vss)"}
    axes.legend(handles=[Patch(color=COLOURS[key], label=label) for key, label in names.items()],
                loc="upper center", bbox_to_anchor=(0.5, -0.1), ncol=5, fontsize=7, frameon=False)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: cap_array.py GDS PNG")
    check_columns()
    owner = assign_groups()

    # weighted centroid offsets
    halves = half_sites()
    groups = {net: [site for site, owned in owner.items() if owned == net] for net in BOTTOM_NETS}
    groups["x"] = list(owner)
    groups["y"] = [(c, r) for c in range(COLUMNS) if c not in X_COLUMNS for r in range(ROWS)]
    for name, sites in groups.items():
        weights = [0.5 if site in halves else 1 for site in sites]
        total = sum(weights)
        cx = sum(w * c for w, (c, _) in zip(weights, sites)) / total - (COLUMNS - 1) / 2
        cy = sum(w * r for w, (_, r) in zip(weights, sites)) / total - (ROWS - 1) / 2
        print(f"{name:4s} {total:5.1f} units, centroid offset {cx:+.4f} {cy:+.4f} pitches")
    # GDS and plot
    gds, png = Path(sys.argv[1]), Path(sys.argv[2])
    gds.parent.mkdir(parents=True, exist_ok=True)
    png.parent.mkdir(parents=True, exist_ok=True)
    draw(owner).write_gds(gds)
    plot(owner, png)


if __name__ == "__main__":
    main()
