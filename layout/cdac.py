"""Draw the split MIM array cdac into build/layout/cdac.gds.

    python3 layout/cdac.py [--out build/layout/cdac.gds]

The placement, the bit lines and the straps follow the array floorplan in the design review.
"""

import argparse
import pathlib
import sys

import gdstk

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "cells"))
import cdac as schematic  # noqa: E402

MET1, VIA1, MET2, VIA2, MET3, VIA3, MET4, CAPM = (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20), (89, 44)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}
PIN = {MET1: (68, 16), MET2: (69, 16), MET3: (70, 16), MET4: (71, 16)}

UNIT = 3.2
ENCLOSURE = 0.3
PLATE = UNIT + 2 * ENCLOSURE
ROW_GAP = 1.2
CHANNEL = 3.0
PITCH_Y = PLATE + ROW_GAP

# space west of each column: msb channels, a wider boundary channel that keeps the lsb lines 1.2 um
# from the bridge plate, then the lsb half with plate spacing around a channel for bot4
SPACE = [0.0, CHANNEL, CHANNEL, CHANNEL, CHANNEL, 3.8, ROW_GAP, 2.8, ROW_GAP, CHANNEL]
COLUMN_X = [sum(SPACE[: column + 1]) + PLATE * column for column in range(10)]

# bit lines in a channel, counted from the plate edge
LINE_WIDTH = 0.28
LINE_FIRST = 0.22
LINE_PITCH = 0.46
TAB_WIDTH = 0.4
STRAP = 0.34
VIA = 0.2

# bars under the ring, one per bottom net
BAR_WIDTH = 0.3
BAR_PITCH = 0.6
BAR_TOP = -1.0
BOTTOM_NETS = ["bot9", "bot8", "bot7", "bot6", "bot5", "bot4", "bot3", "bot2", "bot1", "bot0", "term"]

# msb half in local (column, row), column 3 against the boundary and row 0 to the south
MSB_SLOTS = {
    "bot7": [(0, 2), (3, 2), (0, 5), (3, 5)],
    "bot6": [(1, 3), (2, 4)],
    "bot5": [(0, 4)],
    "bridge": [(3, 3)],
    "bot8": [(2, 3), (1, 4), (0, 3), (3, 4), (0, 0), (3, 7), (3, 1), (0, 6)],
}
MSB_SLOTS["bot9"] = sorted({(i, j) for i in range(4) for j in range(8)} - {slot for slots in MSB_SLOTS.values() for slot in slots})

# lsb half by column, rows 1 to 8 from the south. Units of one bit that follow each other in a column
# share one met3 plate, so the topl strap crosses no bare gap there. Columns 5 and 8 are point images
# of each other about the centre of the half, so every bit keeps its centroid there, and bit 4 fills
# the two middle columns. term faces the bridge, because a bit line or plate there would couple to top.
LSB_COLUMNS = {
    5: ["bot3", "bot3", "bot1", "term", "bot2", "bot2", "bot3", "bot3"],
    6: ["bot4"] * 8,
    7: ["bot4"] * 8,
    8: ["bot3", "bot3", "bot2", "bot2", "bot0", "bot1", "bot3", "bot3"],
}

# the side of each column's tabs; bot4 runs down the middle of the channel between columns 6 and 7
TAB_SIDE = {1: -1, 2: -1, 3: -1, 4: -1, 5: -1, 6: 1, 7: -1, 8: 1}
MIDDLE_LINE = 1.4

def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)), layer=layer[0], datatype=layer[1]))


def via(cell, layer, x, y):
    size = 0.15 if layer == VIA1 else VIA
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(cell, layer, text, x, y, x0, y0, x1, y1):
    rect(cell, PIN[layer], x0, y0, x1, y1)
    cell.add(gdstk.Label(text, (x, y), layer=LABEL[layer][0], texttype=LABEL[layer][1]))


def plate_origin(column, row):
    return COLUMN_X[column], row * PITCH_Y


def placement():
    """Map each core slot (column, row) to the net on its bottom plate, or to 'bridge'."""
    slots = {}
    for net, positions in MSB_SLOTS.items():
        for i, j in positions:
            slots[(1 + i, 1 + j)] = net
    for column, nets in LSB_COLUMNS.items():
        for row, net in enumerate(nets, start=1):
            slots[(column, row)] = net
    assert len(slots) == 64
    return slots


def unit(cell, x, y):
    """One MIM unit with its met3 plate at (x, y); returns the centre of its capm."""
    rect(cell, MET3, x, y, x + PLATE, y + PLATE)
    rect(cell, CAPM, x + ENCLOSURE, y + ENCLOSURE, x + ENCLOSURE + UNIT, y + ENCLOSURE + UNIT)
    return x + PLATE / 2, y + PLATE / 2


def draw(bridge_width, bridge_length, trim_width):
    cell = gdstk.Cell("cdac")
    slots = placement()
    lines = {}

    # core units, their bit-line tabs and the straps' vias
    straps = {column: [] for column in range(1, 9)}
    for (column, row), net in sorted(slots.items()):
        x, y = plate_origin(column, row)
        if net == "bridge":
            continue
        centre = unit(cell, x, y)
        via(cell, VIA3, *centre)
        straps[column].append(centre[1])

        # the strap widens over the plate of each bit 9 unit by the trim that layout/bridge.py sizes, so
        # that bit 9 gets as much fringe to top per unit as bits 8 to 5
        if net == "bot9" and trim_width > STRAP:
            rect(cell, MET4, centre[0] - trim_width / 2, y, centre[0] + trim_width / 2, y + PLATE)

        order = lines.setdefault(column, [])
        if net not in order:
            order.append(net)

    # one met3 plate for each run of one bit in an lsb column, with one tab
    tabs = []
    for (column, row), net in sorted(slots.items()):
        if net == "bridge":
            continue
        if column <= 4:
            tabs.append((column, row, net))
            continue
        if row > 1 and slots[(column, row - 1)] == net:
            x, y = plate_origin(column, row)
            rect(cell, MET3, x, y - ROW_GAP, x + PLATE, y)
        # column 7 takes its tab at the northern end, so it never faces the tab of column 6
        if column == 7:
            if row == 8 or slots[(column, row + 1)] != net:
                tabs.append((column, row, net))
        elif row == 1 or slots[(column, row - 1)] != net:
            tabs.append((column, row, net))

    # bit lines: msb columns and column 5 feed the channel to their west, column 8 the one to its east,
    # and columns 6 and 7 share the bot4 line between them
    line_x = {}
    for column, nets in lines.items():
        x, _ = plate_origin(column, 0)
        if column <= 4:
            nets.sort(key=BOTTOM_NETS.index)
            for index, net in enumerate(nets):
                line_x[(column, net)] = x - LINE_FIRST - LINE_PITCH * index
        elif column in (5, 8):
            nets.sort(key=BOTTOM_NETS.index)
            for index, net in enumerate(nets):
                offset = LINE_FIRST + LINE_PITCH * index
                line_x[(column, net)] = x - offset if column == 5 else x + PLATE + offset
        else:
            line_x[(column, "bot4")] = plate_origin(6, 0)[0] + PLATE + MIDDLE_LINE
    tab_rows = {}
    for column, row, net in tabs:
        x, y = plate_origin(column, row)
        tab_y = y + PLATE / 2
        xl = line_x[(column, net)]
        side = TAB_SIDE[column]
        edge = x if side < 0 else x + PLATE
        rect(cell, MET3, edge, tab_y - TAB_WIDTH / 2, xl + side * (VIA / 2 + 0.065), tab_y + TAB_WIDTH / 2)
        via(cell, VIA2, xl, tab_y)
        tab_rows[(column, net)] = max(tab_rows.get((column, net), 0), row)

    bar_y = {net: BAR_TOP - BAR_PITCH * index for index, net in enumerate(BOTTOM_NETS)}
    bar_span = {}
    for (column, net), xl in line_x.items():
        _, y = plate_origin(column, tab_rows[(column, net)])
        rect(cell, MET2, xl - LINE_WIDTH / 2, y + PLATE / 2 + TAB_WIDTH / 2, xl + LINE_WIDTH / 2, bar_y[net] - 0.15)
        via(cell, VIA1, xl, bar_y[net])
        rect(cell, MET2, xl - 0.16, bar_y[net] - 0.16, xl + 0.16, bar_y[net] + 0.16)
        low, high = bar_span.get(net, (xl, xl))
        bar_span[net] = (min(low, xl), max(high, xl))
    for net, (low, high) in bar_span.items():
        yb = bar_y[net]
        rect(cell, MET1, low - 0.2, yb - BAR_WIDTH / 2, high + 0.2, yb + BAR_WIDTH / 2)
        label(cell, MET1, net, low, yb, low - 0.2, yb - BAR_WIDTH / 2, high + 0.2, yb + BAR_WIDTH / 2)

    # bridge in the msb boundary column: capm on topl, met3 plate on top. The capm is shorter than a
    # unit and centred, so that the met3 plate has room for a via3 at each end; the column's top strap
    # stops on these vias and never runs over the bridge's capm
    bridge_column, bridge_row = [slot for slot, net in slots.items() if net == "bridge"][0]
    x, y = plate_origin(bridge_column, bridge_row)
    margin = (PLATE - bridge_length) / 2
    rect(cell, MET3, x, y, x + bridge_width + 2 * ENCLOSURE, y + PLATE)
    rect(cell, CAPM, x + ENCLOSURE, y + margin, x + ENCLOSURE + bridge_width, y + margin + bridge_length)
    strap_x = x + PLATE / 2
    bridge_south, bridge_north = y + 0.2, y + PLATE - 0.2
    for yv in (bridge_south, bridge_north):
        via(cell, VIA3, strap_x, yv)
    bridge_via_x = x + ENCLOSURE + bridge_width - 0.14 - VIA / 2 - 0.02
    bridge_via_y = y + PLATE / 2
    via(cell, VIA3, bridge_via_x, bridge_via_y)
    lsb_strap = plate_origin(bridge_column + 1, 0)[0] + PLATE / 2
    rect(cell, MET4, bridge_via_x - 0.165, bridge_via_y - STRAP / 2, lsb_strap, bridge_via_y + STRAP / 2)

    # straps: msb columns up to the top bar in the row gap north of the core, lsb columns to the
    # topl bar over the northern core row, so that topl metal sits over its own capm plates
    north_gap = plate_origin(0, 8)[1] + PLATE + ROW_GAP / 2
    north_row = plate_origin(0, 8)[1] + PLATE / 2
    north_edge = plate_origin(0, 9)[1] + PLATE + 1.0
    south_gap = plate_origin(0, 1)[1] - ROW_GAP / 2

    # an msb strap that began on its southern unit left that unit 0.33 fF of fringe to top against
    # about 0.58 fF on the others, so every msb strap starts in the middle of the southern row gap, as
    # it ends in the middle of the northern one
    for column, ys in straps.items():
        xs = plate_origin(column, 0)[0] + PLATE / 2
        y_start = south_gap if column <= 4 else min(ys) - STRAP / 2
        y_end = north_gap if column <= 4 else north_row
        if column == bridge_column:
            rect(cell, MET4, xs - STRAP / 2, y_start, xs + STRAP / 2, bridge_south + 0.165)
            rect(cell, MET4, xs - STRAP / 2, bridge_north - 0.165, xs + STRAP / 2, y_end + STRAP / 2)
        else:
            rect(cell, MET4, xs - STRAP / 2, y_start, xs + STRAP / 2, y_end + STRAP / 2)

    # both pins on the northern edge, top through the channel west of the msb boundary column and
    # topl through the boundary channel, with the dummy above the boundary column between them
    msb_west = plate_origin(1, 0)[0] + PLATE / 2
    msb_east = plate_origin(4, 0)[0] + PLATE / 2
    top_exit = plate_origin(4, 0)[0] - CHANNEL / 2
    rect(cell, MET4, msb_west - STRAP / 2, north_gap - STRAP / 2, msb_east + STRAP / 2, north_gap + STRAP / 2)
    rect(cell, MET4, top_exit - STRAP / 2, north_gap - STRAP / 2, top_exit + STRAP / 2, north_edge)
    label(cell, MET4, "top", top_exit, north_edge - 0.15, top_exit - STRAP / 2, north_edge - 0.3, top_exit + STRAP / 2, north_edge)
    lsb_west = plate_origin(5, 0)[0] + PLATE / 2
    lsb_east = plate_origin(8, 0)[0] + PLATE / 2
    topl_exit = plate_origin(5, 0)[0] - 0.6
    rect(cell, MET4, topl_exit - STRAP / 2, north_row - STRAP / 2, lsb_east + STRAP / 2, north_row + STRAP / 2)
    rect(cell, MET4, topl_exit - STRAP / 2, north_row - STRAP / 2, topl_exit + STRAP / 2, north_edge)
    label(cell, MET4, "topl", topl_exit, north_edge - 0.15, topl_exit - STRAP / 2, north_edge - 0.3, topl_exit + STRAP / 2, north_edge)

    # dummy ring, both plates on vss: an outward met3 tab carries the via3 of each capm tie
    ring = [(c, 0) for c in range(10)] + [(c, 9) for c in range(10)] + [(0, r) for r in range(1, 9)] + [(9, r) for r in range(1, 9)]
    for column, row in ring:
        x, y = plate_origin(column, row)
        centre = unit(cell, x, y)
        via(cell, VIA3, *centre)
        if row == 0:
            tab = (x + PLATE / 2, y - 0.45)
            rect(cell, MET3, x + PLATE / 2 - 0.3, y - 0.7, x + PLATE / 2 + 0.3, y)
        elif row == 9:
            tab = (x + PLATE / 2, y + PLATE + 0.45)
            rect(cell, MET3, x + PLATE / 2 - 0.3, y + PLATE, x + PLATE / 2 + 0.3, y + PLATE + 0.7)
        elif column == 0:
            tab = (x - 0.45, y + PLATE / 2)
            rect(cell, MET3, x - 0.7, y + PLATE / 2 - 0.3, x, y + PLATE / 2 + 0.3)
        else:
            tab = (x + PLATE + 0.45, y + PLATE / 2)
            rect(cell, MET3, x + PLATE, y + PLATE / 2 - 0.3, x + PLATE + 0.7, y + PLATE / 2 + 0.3)
        via(cell, VIA3, *tab)
        rect(cell, MET4, min(centre[0], tab[0]) - 0.165, min(centre[1], tab[1]) - 0.165, max(centre[0], tab[0]) + 0.165, max(centre[1], tab[1]) + 0.165)

    # ring links on met3 through the gaps, none under the topl wire
    for column, row in ring:
        x, y = plate_origin(column, row)
        if row in (0, 9) and column < 9 and (row, column) != (9, 4):
            ym = y + PLATE / 2
            rect(cell, MET3, x + PLATE, ym - 0.3, COLUMN_X[column + 1], ym + 0.3)
        if column in (0, 9) and row < 9:
            xm = x + PLATE / 2
            rect(cell, MET3, xm - 0.3, y + PLATE, xm + 0.3, y + PITCH_Y)

    # vss line down the west side of the boundary channel, between the bridge and the lsb half,
    # joined to the ring at the south
    shield_x = plate_origin(4, 0)[0] + PLATE + 0.9
    south = PLATE / 2
    north = plate_origin(0, 9)[1]
    rect(cell, MET2, shield_x - 0.15, south - 0.15, shield_x + 0.15, north)
    via(cell, VIA2, shield_x, south)
    rect(cell, MET2, shield_x - 0.2, south - 0.2, shield_x + 0.2, south + 0.2)
    label(cell, MET3, "vss", shield_x, south, shield_x - 0.3, south - 0.3, shield_x + 0.3, south + 0.3)
    return cell


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/layout/cdac.gds")
    parser.add_argument("--bridge-width", type=float, default=schematic.BRIDGE_W)
    parser.add_argument("--trim-width", type=float, default=schematic.TRIM_W)
    args = parser.parse_args()
    library = gdstk.Library("coolsar", unit=1e-6, precision=1e-9)
    library.add(draw(args.bridge_width, schematic.BRIDGE_L, args.trim_width))
    out = pathlib.Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out))
    print(f"cdac: {out}")


if __name__ == "__main__":
    main()
