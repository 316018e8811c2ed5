"""Draw the preamplifier into build/layout/preamp.gds.

    python3 layout/preamp.py [--out build/layout/preamp.gds]

The kit's devices come from Magic's generator without guard rings, and the wells, taps and wires are
painted around them on fixed coordinates, following the comparator floorplan in the design review.
"""

import argparse
import os
import pathlib
import subprocess
import sys
import tempfile

import gdstk

MAGICRC = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"

PFET = "sky130_fd_pr__pfet_01v8"
PFET_LVT = "sky130_fd_pr__pfet_01v8_lvt"
NFET_LVT = "sky130_fd_pr__nfet_01v8_lvt"
MIM = "sky130_fd_pr__cap_mim_m3_1"

NWELL = (64, 20)
TAP = 0.5
HALF_WIDTH = 22.6

# input pair: each half is two fingers around one drain, so the drain junction stays half the size
PAIR_W = 12.5
PAIR_L = 0.4
CHANNEL = 2.0

# crossing of the two inputs in the channel between the pair's rows
INPUT_NEAR = 0.3
INPUT_FAR = 1.0
CASCODE_X = 4.47

# tail-gate capacitor, two rows of two fingers of l 20 um
HOLD_FINGER = 20
HOLD_ROWS = 2


def snap(value):
    return round(value / 0.005) * 0.005


class Mos:
    """Contact geometry of a generated device centred at (x, y); flip mirrors it about x."""

    def __init__(self, x, y, w, l, nf, pmos, flip=False):
        self.x, self.y, self.w, self.l, self.nf = x, y, w, l, nf
        self.sign = -1 if flip else 1
        # the generator stretches short fingers to 0.185 um and rounds the contact offset up to the grid
        half = max(l, 0.185 if nf > 1 else l) / 2 + 0.145
        self.pitch = 2 * (-(-round(half * 1000) // 5) * 5) / 1000
        self.gate_offset = w / 2 + (0.32 if pmos else 0.275)
        self.pad_half = max(l / 2 - 0.02, 0.145)
        self.interleaved = nf > 1 and l < 0.26

    def column(self, index):
        return snap(self.x + self.sign * (index - self.nf / 2) * self.pitch)

    def finger(self, index):
        return snap(self.x + self.sign * (index + 0.5 - self.nf / 2) * self.pitch)

    @property
    def top(self):
        return snap(self.y + self.w / 2)

    @property
    def bottom(self):
        return snap(self.y - self.w / 2)

    def gate_y(self, side):
        return snap(self.y + side * self.gate_offset)

    def pad(self, index, side):
        x, y = self.finger(index), self.gate_y(side)
        return x - self.pad_half, y - 0.115, x + self.pad_half, y + 0.115

    def bar(self, first, last, side):
        """m1 across the gate contacts of fingers first to last on one side."""
        x0 = min(self.pad(first, side)[0], self.pad(last, side)[0])
        x1 = max(self.pad(first, side)[2], self.pad(last, side)[2])
        y = self.gate_y(side)
        return x0, y - 0.115, x1, y + 0.115


class Magic:
    """Collects a Magic script of generated devices and boxes painted on fixed coordinates."""

    def __init__(self, cell):
        self.cell = cell
        self.lines = ["drc off", "snap internal", "box 0 0 0 0", f"load {cell}", "box 0 0 0 0"]

    def box(self, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.lines.append(f"box values {x0:.3f}um {y0:.3f}um {x1:.3f}um {y1:.3f}um")

    def paint(self, layer, x0, y0, x1, y1):
        self.box(x0, y0, x1, y1)
        self.lines.append(f"paint {layer}")

    def wire(self, layer, x0, y0, x1, y1, width=0.3):
        """A straight wire between two points on one axis."""
        half = width / 2
        self.paint(layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)

    def via(self, kind, x, y, width=0.0, height=0.0):
        """The kit's own contact drawing (mcon, via1, via2, via3), centred at (x, y)."""
        size = {"mcon": 0.17, "via1": 0.26, "via2": 0.28, "via3": 0.32}[kind]
        width, height = max(width, size), max(height, size)
        self.box(x - width / 2, y - height / 2, x + width / 2, y + height / 2)
        self.lines.append(f"sky130::{kind}_draw")

    def stack(self, x, y, top):
        """Vias from metal1 up to metal top at one point."""
        for kind in ("via1", "via2", "via3")[: top - 1]:
            self.via(kind, x, y)

    def tap(self, kind, x0, y0, x1, y1):
        """A tap of diffusion (x0, y0, x1, y1) with contacts, li and metal1 along its middle."""
        diffusion, contact = ("nsd", "nsc") if kind == "n" else ("psd", "psc")
        if x1 - x0 > y1 - y0:
            middle = (y0 + y1) / 2
            cx0, cy0, cx1, cy1 = x0 + 0.12, middle - 0.085, x1 - 0.12, middle + 0.085
            li = (cx0 - 0.08, cy0, cx1 + 0.08, cy1)
        else:
            middle = (x0 + x1) / 2
            cx0, cy0, cx1, cy1 = middle - 0.085, y0 + 0.12, middle + 0.085, y1 - 0.12
            li = (cx0, cy0 - 0.08, cx1, cy1 + 0.08)
        self.paint(diffusion, x0, y0, x1, y1)
        self.box(cx0, cy0, cx1, cy1)
        self.lines.append("sky130::mcon_draw")
        self.paint(contact, cx0, cy0, cx1, cy1)
        self.paint("li", *li)
        self.paint("m1", x0, y0, x1, y1)

    def device(self, name, model, x, y, w, l, nf=1, flip=False, **options):
        """Place the kit's device with its centre at (x, y) and return its contact geometry."""
        settings = {"w": w, "l": l, "nf": nf, "guard": 0, **options}
        text = " ".join(f"{key} {value}" for key, value in settings.items())
        orientation = " h" if flip else ""
        mos = Mos(x, y, w, l, nf, model.startswith("sky130_fd_pr__pfet"), flip)

        # the generator centres the device's outline, so gate contacts on one side only move the
        # diffusion away from them
        top, bottom = options.get("topc", 1), options.get("botc", 1)
        shift = 0.0
        if top != bottom and not mos.interleaved:
            shift = 0.18 if mos.gate_offset - w / 2 > 0.3 else 0.155
            shift = shift if top else -shift
        self.lines += [
            "box 0 0 0 0",
            f"magic::gencell sky130::{model} {name} {text}",
            f"set def [instance list celldef {name}]",
            f"select cell {name}",
            "delete",
            f"getcell $def{orientation} child 0 0 parent {snap(x):.3f}um {snap(y + shift):.3f}um",
            f"identify {name}",
            "select clear",
        ]
        return mos

    def capacitor(self, name, x, y, size, flip=False):
        orientation = " h" if flip else ""
        self.lines += [
            "box 0 0 0 0",
            f"magic::gencell sky130::{MIM} {name} w {size} l {size}",
            f"set def [instance list celldef {name}]",
            f"select cell {name}",
            "delete",
            f"getcell $def{orientation} child 0 0 parent {snap(x):.3f}um {snap(y):.3f}um",
            f"identify {name}",
            "select clear",
        ]

    def port(self, net, layer, x0, y0, x1, y1):
        self.box(x0, y0, x1, y1)
        self.lines += [f"label {net} c {layer}", "port make"]

    def script(self, gds):
        return "\n".join(self.lines + ["select clear", f"gds write {gds}", "quit -noprompt"]) + "\n"


def strip(magic, mos, index, y0, y1):
    """Extend the metal1 of one diffusion column from y0 to y1."""
    x = mos.column(index)
    magic.paint("m1", x - 0.115, y0, x + 0.115, y1)


def tie_dummy(magic, mos, column, side):
    """Join a one-finger dummy's gate contact to its outer diffusion column."""
    x0, y0, x1, y1 = mos.pad(0, side)
    x = mos.column(column)
    y = mos.bottom if side < 0 else mos.top
    magic.paint("m1", x - 0.115, min(y, y0), x + 0.115, max(y, y1))
    magic.paint("m1", min(x - 0.115, x0), y0, max(x + 0.115, x1), y1)


def draw(magic):
    pair_pitch = Mos(0, 0, PAIR_W, PAIR_L, 2, True).pitch
    row_pitch = 1.29

    # vss rail, split at the axis where prst enters on metal1
    ring_x = 12.4
    magic.tap("p", -HALF_WIDTH + 0.13, 0.13, -0.5, 0.13 + TAP)
    magic.tap("p", 0.5, 0.13, HALF_WIDTH - 0.13, 0.13 + TAP)
    magic.paint("m1", -HALF_WIDTH, 0, -0.5, 0.13 + TAP)
    magic.paint("m1", 0.5, 0, HALF_WIDTH, 0.13 + TAP)
    magic.paint("psd", -0.6, 0.13, 0.6, 0.13 + TAP)
    magic.paint("li", -0.6, 0.295, 0.6, 0.465)

    # load capacitors, met3 plates on vss
    cap_y = 6.0
    cap_x = 0.6 + 5.73
    magic.capacitor("xcapn", -cap_x, cap_y, 9.6)
    magic.capacitor("xcapp", cap_x, cap_y, 9.6, flip=True)
    for sign in (-1, 1):
        magic.paint("m3", sign * 12.06, cap_y - 1.0, sign * (ring_x + TAP / 2), cap_y + 1.0)
        magic.stack(sign * (ring_x + TAP / 2), cap_y, 3)

    # top plates to the output lines through an island of met3 north of each plate
    island = cap_y + 5.0 + 1.2
    for sign in (-1, 1):
        x = sign * CASCODE_X
        magic.paint("m3", x - 0.25, island, x + 0.25, island + 1.0)
        magic.via("via2", x, island + 0.25)
        magic.via("via3", x, island + 0.7)
        magic.paint("m4", x - 0.2, cap_y + 4.5, x + 0.2, island + 0.9)

    # output reset on the axis, prst from the south edge
    reset_y = island + 1.9
    reset = magic.device("xreset", NFET_LVT, 0, reset_y, 1, 0.15, 1)
    magic.paint("m1", -0.15, 0, 0.15, reset.pad(0, -1)[3])
    magic.paint("m1", -0.2, reset.gate_y(1) - 0.115, 0.2, reset.gate_y(1) + 0.115)
    for sign, index in ((-1, 0), (1, 1)):
        inner = reset.column(index) - sign * 0.115
        magic.paint("m1", inner, reset_y - 0.15, sign * (CASCODE_X + 0.18), reset_y + 0.15)
        magic.via("via1", sign * CASCODE_X, reset_y)

    # loads, each side a dummy, a diode and a cross-coupled device
    # the diodes and the cross-coupled devices differ in width, so their diffusions are kept apart
    outn_track = reset_y + 1.4
    outp_track = outn_track + 0.8
    cross_bar = outp_track + 0.6
    load_y = cross_bar + 2.1 / 2 + 0.275
    gap = 0.6
    cross = {}
    load = {}
    dummy = {}
    for sign, side in ((-1, "n"), (1, "p")):
        flip = sign > 0
        cross[side] = magic.device(f"xcross{side}", NFET_LVT, sign * row_pitch, load_y, 2.1, 1, 2, flip, topc=0)
        load_x = sign * (2 * row_pitch + gap + row_pitch)
        load[side] = magic.device(f"xload{side}", NFET_LVT, load_x, load_y, 3, 1, 2, flip, botc=0)
        dummy[side] = magic.device(f"xdummy{side}", NFET_LVT, load_x + sign * 1.5 * row_pitch, load_y, 3, 1, 1, flip, botc=0)
        tie_dummy(magic, dummy[side], 0, 1)

        # diode: drain up into the bar over its own gates
        bar = load[side].bar(0, 1, 1)
        magic.paint("m1", *bar)
        strip(magic, load[side], 1, load[side].top, bar[3])

        # drains to the output line, the cross-coupled drain by a met2 stub
        x = sign * CASCODE_X
        magic.via("via1", load[side].column(1), load_y + 1.0)
        magic.via("via1", load[side].column(1), load_y - 1.0)
        magic.via("via1", cross[side].column(1), load_y + 0.7)
        magic.wire("m2", x, load_y + 0.7, cross[side].column(1), load_y + 0.7)
        magic.wire("m2", x, load_y + 0.7, x, load_y + 1.0, 0.26)

        # vss bus through the middle of the row
        for device, columns in ((cross[side], (0, 2)), (load[side], (0, 2)), (dummy[side], (0, 1))):
            for index in columns:
                magic.via("via1", device.column(index), load_y)
        magic.via("via1", sign * (ring_x + TAP / 2), load_y)
    magic.paint("m2", -(ring_x + TAP / 2) - 0.2, load_y - 0.25, ring_x + TAP / 2 + 0.2, load_y + 0.25)

    # cross-coupled gates: each net changes layer once, outp at the higher track
    for sign, side, track in ((-1, "n", outp_track), (1, "p", outn_track)):
        bar = cross[side].bar(0, 1, -1)
        magic.paint("m1", *bar)
        x = sign * 0.9
        magic.wire("m1", x, track, x, bar[1])
        magic.wire("m1", x, track, 0.3, track)
        magic.via("via1", 0.3, track)
        end = -sign * CASCODE_X
        magic.wire("m2", 0.3, track, end, track)

    # output lines from the cascodes to the south edge
    # each line is broken where the vss bus crosses the row, and the diode's drain column carries it there
    ring_top = load_y + 1.5 + 0.275 + 0.115 + 0.5
    cascode_y = ring_top + TAP + 0.4 + 0.5 + 2.5
    for sign in (-1, 1):
        x = sign * CASCODE_X
        magic.wire("m2", x, 0.15, x, load_y - 1.0)
        magic.wire("m2", x, load_y + 1.0, x, cascode_y - 1.2)

    # ring sides and north side
    magic.tap("p", -ring_x - TAP, 0.13 + TAP, -ring_x, ring_top + TAP)
    magic.tap("p", ring_x, 0.13 + TAP, ring_x + TAP, ring_top + TAP)
    magic.tap("p", -ring_x, ring_top, ring_x, ring_top + TAP)

    # cascodes in a vdd well, gates on vss through a loop of metal1 on the outer side
    for sign, side in ((-1, "n"), (1, "p")):
        x = sign * CASCODE_X
        mos = magic.device(f"xcas{side}", PFET, x, cascode_y, 4, 0.15, 2, sign > 0)
        outer = x + sign * 0.98
        top = mos.pad(1, 1)
        bottom = mos.pad(0, -1)
        magic.wire("m1", outer, mos.gate_y(1), (top[0] + top[2]) / 2, mos.gate_y(1), 0.23)
        magic.wire("m1", outer, mos.gate_y(-1), (bottom[0] + bottom[2]) / 2, mos.gate_y(-1), 0.23)
        magic.wire("m1", outer, mos.gate_y(1), outer, ring_top + TAP / 2)

        # drain pair joined on met2, source from the pair's drain line above
        for index in (0, 2):
            magic.via("via1", mos.column(index), cascode_y - 1.2)
        magic.wire("m2", mos.column(0), cascode_y - 1.2, mos.column(2), cascode_y - 1.2)
        magic.via("via1", x, cascode_y + 1.2)

    well_bottom = cascode_y - 2.9
    cascode_tap = cascode_y + 2.5 + 0.3
    magic.tap("n", -5.8, cascode_tap, 5.8, cascode_tap + TAP)
    magic.paint("m1", -HALF_WIDTH, cascode_tap, HALF_WIDTH, cascode_tap + TAP)
    cascode_well_top = cascode_tap + TAP + 0.3
    magic.paint("nwell", -6.2, well_bottom, 6.2, cascode_well_top)

    # input pair in its own well on tail, rows "dummy A B dummy" over "dummy B A dummy"
    pair_ring = cascode_well_top + 1.3 + 0.2
    row2_y = pair_ring + TAP + 0.3 + PAIR_W / 2
    row2_pads = row2_y + PAIR_W / 2 + 0.32
    row1_pads = row2_pads + CHANNEL
    row1_y = row1_pads + PAIR_W / 2 + 0.32
    pair_top = row1_y + PAIR_W / 2 + 0.3
    outer_x = 3 * pair_pitch + 0.145 + 0.3
    magic.tap("n", -outer_x - TAP, pair_ring, outer_x + TAP, pair_ring + TAP)
    magic.tap("n", -outer_x - TAP, pair_top, outer_x + TAP, pair_top + TAP)
    magic.tap("n", -outer_x - TAP, pair_ring + TAP, -outer_x, pair_top)
    magic.tap("n", outer_x, pair_ring + TAP, outer_x + TAP, pair_top)
    pair_well = (-outer_x - TAP - 0.18, pair_ring - 0.18, outer_x + TAP + 0.18, pair_top + TAP + 0.18)
    magic.paint("nwell", *pair_well)
    magic.port("tail", "m1", outer_x, pair_ring + 2.0, outer_x + TAP, pair_ring + 2.5)

    rows = {}
    for row, y, side in ((1, row1_y, -1), (2, row2_y, 1)):
        contacts = {"botc": 1, "topc": 0} if side < 0 else {"topc": 1, "botc": 0}
        west = magic.device(f"xpair{row}a", PFET, -pair_pitch, y, PAIR_W, PAIR_L, 2, **contacts)
        east = magic.device(f"xpair{row}b", PFET, pair_pitch, y, PAIR_W, PAIR_L, 2, **contacts)
        ends = []
        for sign, name in ((-1, "w"), (1, "e")):
            mos = magic.device(f"xpair{row}{name}", PFET, sign * 2.5 * pair_pitch, y, PAIR_W, PAIR_L, 1, sign > 0, **contacts)
            tie_dummy(magic, mos, 0, side)
            ends.append(mos)
        rows[row] = (west, east)

        # tail columns to the ring on the side away from the channel
        edge = pair_top + TAP / 2 if row == 1 else pair_ring + TAP / 2
        far = west.top if row == 1 else west.bottom
        for mos, index in ((ends[0], 0), (west, 0), (west, 2), (east, 2), (ends[1], 0)):
            strip(magic, mos, index, far, edge)

        # gate bars in the channel
        magic.paint("m1", *west.bar(0, 1, side))
        magic.paint("m1", *east.bar(0, 1, side))

    # drain stubs, those of the lower row 1.2 um apart where they pass each other
    stubs = [
        (rows[1][0], row1_y, -1),
        (rows[1][1], row1_y, 1),
        (rows[2][0], row2_y + 0.6, 1),
        (rows[2][1], row2_y - 0.6, -1),
    ]
    for mos, y, sign in stubs:
        x = mos.column(1)
        magic.via("via1", x, y)
        magic.wire("m2", x, y, sign * CASCODE_X, y, 0.26)
    for sign in (-1, 1):
        x = sign * CASCODE_X
        magic.wire("m2", x, cascode_y + 1.2, x, row1_y, 0.26)

    # inputs cross in the channel, each changing from met2 to met3 once
    inp_high = row1_pads
    inn_low = row2_pads
    magic.via("via1", -INPUT_NEAR, inp_high)
    magic.wire("m2", -INPUT_NEAR, inp_high, -INPUT_NEAR, inp_high - 0.6, 0.26)
    magic.via("via2", -INPUT_NEAR, inp_high - 0.6)
    magic.wire("m3", -INPUT_NEAR, inp_high - 0.6, INPUT_FAR, inp_high - 0.6, 0.38)
    magic.wire("m3", INPUT_FAR, inp_high - 0.6, INPUT_FAR, inn_low, 0.38)
    magic.via("via1", INPUT_FAR, inn_low)
    magic.via("via2", INPUT_FAR, inn_low)

    magic.via("via1", INPUT_NEAR, inp_high)
    magic.wire("m2", INPUT_NEAR, inp_high, INPUT_NEAR, inn_low + 0.6, 0.26)
    magic.via("via2", INPUT_NEAR, inn_low + 0.6)
    magic.wire("m3", INPUT_NEAR, inn_low + 0.6, -INPUT_FAR, inn_low + 0.6, 0.38)
    magic.wire("m3", -INPUT_FAR, inn_low + 0.6, -INPUT_FAR, inn_low, 0.38)
    magic.via("via1", -INPUT_FAR, inn_low)
    magic.via("via2", -INPUT_FAR, inn_low)

    # inputs and their vss shield from the west edge, over the drain line on met3
    shield = (inp_high + inn_low) / 2
    hop = (-CASCODE_X - 0.75, -CASCODE_X + 0.75)
    for y, end in ((inp_high, -INPUT_NEAR), (shield, -1.6), (inn_low, -INPUT_FAR)):
        magic.wire("m2", -HALF_WIDTH + 0.15, y, hop[0], y)
        magic.wire("m2", hop[1], y, end, y)
        magic.via("via2", hop[0], y)
        magic.via("via2", hop[1], y)
        magic.wire("m3", hop[0], y, hop[1], y)
    magic.port("inp", "m2", -HALF_WIDTH, inp_high - 0.15, -HALF_WIDTH + 0.5, inp_high + 0.15)
    magic.port("inn", "m2", -HALF_WIDTH, inn_low - 0.15, -HALF_WIDTH + 0.5, inn_low + 0.15)

    # shield to the vss rail on met3
    riser = -HALF_WIDTH + 1.6
    magic.via("via2", riser, shield)
    magic.wire("m3", riser, shield, riser, TAP / 2)
    magic.stack(riser, TAP / 2, 3)

    # tail source and mirror: dummy, twelve tail fingers, four mirror fingers, twelve tail fingers, dummy
    pair_well_top = pair_well[3]
    mirror_y = pair_well_top + 1.3 + 6.8
    # the tail's drains are contacted over a fifth of their width, the generator's least, because the
    # contacts' fringe to the gate kicks the held tail gate and slows the settling of top
    tail = {}
    for sign, side in ((-1, "w"), (1, "e")):
        tail[side] = magic.device(f"xtail{side}", PFET_LVT, sign * 8 * row_pitch, mirror_y, 12, 1, 12, topc=0, diffcov=20, viasrc=20)
    bias = magic.device("xbias", PFET_LVT, 0, mirror_y, 12, 1, 4, topc=0)
    ends = []
    for sign, side in ((-1, "w"), (1, "e")):
        mos = magic.device(f"xmirror{side}", PFET_LVT, sign * 14.5 * row_pitch, mirror_y, 12, 1, 1, sign > 0, topc=0)
        tie_dummy(magic, mos, 0, -1)
        ends.append(mos)

    # ibias gate bar along the bottom, the mirror's drains down into it
    first = tail["w"].pad(0, -1)
    last = tail["e"].pad(11, -1)
    magic.paint("m1", first[0], first[1], last[2], first[3])
    for index in (1, 3):
        strip(magic, bias, index, first[1], bias.bottom)

    # vdd columns up to the tap strip
    strap_tap = mirror_y + 6 + 0.4
    for mos, columns in ((tail["w"], range(0, 13, 2)), (tail["e"], range(0, 13, 2)), (bias, (0, 2, 4))):
        for index in columns:
            strip(magic, mos, index, mos.top, strap_tap + TAP / 2)
    for mos in ends:
        strip(magic, mos, 0, mos.top, strap_tap + TAP / 2)
    magic.tap("n", -21.7, strap_tap, 21.7, strap_tap + TAP)
    magic.paint("m1", -HALF_WIDTH, strap_tap, HALF_WIDTH, strap_tap + TAP)

    # tail drains on a narrow met2 bus across the middle of the row, down the axis to the pair's ring
    for mos in (tail["w"], tail["e"]):
        for index in range(1, 12, 2):
            magic.via("via1", mos.column(index), mirror_y)
    magic.paint("m2", tail["w"].column(1) - 0.2, mirror_y - 0.18, tail["e"].column(11) + 0.2, mirror_y + 0.18)
    magic.paint("m2", -0.2, pair_top, 0.2, mirror_y)
    magic.via("via1", 0, pair_top + TAP / 2, 0.4, 0.26)

    # tail-gate capacitor above the tap strip in two rows with an n-tap strip between them, so that no
    # diffusion lies more than 15 um from a tap; each row's gates along its top
    holds = []
    tap_y = strap_tap
    for row in range(HOLD_ROWS):
        hold_y = tap_y + TAP + 0.3 + HOLD_FINGER / 2
        hold = magic.device(f"xhold{row}", PFET, 0, hold_y, HOLD_FINGER, 20, 2, botc=0)
        for index in range(3):
            strip(magic, hold, index, tap_y + TAP / 2, hold.bottom)
        magic.paint("m1", *hold.bar(0, 1, 1))
        holds.append(hold)
        tap_y = hold_y + HOLD_FINGER / 2 + 0.8
        if row < HOLD_ROWS - 1:
            magic.tap("n", -21.7, tap_y, 21.7, tap_y + TAP)
            magic.paint("m1", -HALF_WIDTH, tap_y, HALF_WIDTH, tap_y + TAP)

    # vdd rail on an n-tap, side straps down to the cascodes' tap
    rail = tap_y
    magic.tap("n", -22.3, rail, 22.3, rail + TAP)
    magic.paint("m1", -HALF_WIDTH, rail, HALF_WIDTH, rail + TAP + 0.1)
    top = rail + TAP + 0.1
    for sign in (-1, 1):
        magic.paint("m1", sign * HALF_WIDTH, cascode_tap, sign * (HALF_WIDTH - 0.6), top)
    magic.paint("nwell", -HALF_WIDTH, mirror_y - 6.8, HALF_WIDTH, rail + TAP + 0.18)
    magic.port("vdd", "m1", -0.5, rail, 0.5, top)

    # ibias from the north edge on met2 to both gate bars and the mirror's drains
    magic.paint("m2", -0.3, mirror_y + 1.5, 0.3, top)
    for hold in holds:
        magic.via("via1", 0, hold.gate_y(1))
    magic.paint("m2", bias.column(1) - 0.2, mirror_y + 1.5, bias.column(3) + 0.2, mirror_y + 5.8)
    for index in (1, 3):
        magic.via("via1", bias.column(index), mirror_y + 3.6, 0.26, 4.0)
    magic.port("ibias", "m2", -0.3, top - 0.5, 0.3, top)

    # ports at the south edge
    magic.port("vss", "m1", -HALF_WIDTH, 0, -HALF_WIDTH + 1.0, TAP)
    magic.port("prst", "m1", -0.15, 0, 0.15, 0.3)
    magic.port("outn", "m2", -CASCODE_X - 0.15, 0, -CASCODE_X + 0.15, 0.3)
    magic.port("outp", "m2", CASCODE_X - 0.15, 0, CASCODE_X + 0.15, 0.3)
    return pair_well


def run_magic(script, out):
    out.parent.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory() as folder:
        path = pathlib.Path(folder) / "preamp.tcl"
        path.write_text(script)
        result = subprocess.run(
            ["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(path)],
            cwd=folder, capture_output=True, text=True, timeout=600,
        )
    log = result.stdout + result.stderr
    errors = [line for line in log.splitlines() if "rror" in line or "must be at least" in line]
    if result.returncode != 0 or errors or not out.exists():
        sys.stderr.write("\n".join(errors) or log[-4000:])
        sys.exit("preamp: magic failed")


def wells(gds, cell):
    """Area and perimeter of each separate n-well region of the drawn cell."""
    library = gdstk.read_gds(str(gds))
    top = next(item for item in library.top_level() if item.name == cell)
    flat = top.copy(cell + "_flat").flatten()
    shapes = [polygon for polygon in flat.polygons if (polygon.layer, polygon.datatype) == NWELL]
    found = []
    for polygon in gdstk.boolean(shapes, [], "or", layer=NWELL[0], datatype=NWELL[1]):
        points = polygon.points
        perimeter = sum(
            ((points[i][0] - points[i - 1][0]) ** 2 + (points[i][1] - points[i - 1][1]) ** 2) ** 0.5
            for i in range(len(points))
        )
        found.append((polygon.bounding_box(), polygon.area(), perimeter))
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/layout/preamp.gds")
    args = parser.parse_args()
    out = pathlib.Path(args.out).resolve()
    magic = Magic("preamp")
    pair_well = draw(magic)
    if out.exists():
        out.unlink()
    run_magic(magic.script(out), out)

    library = gdstk.read_gds(str(out))
    (x0, y0), (x1, y1) = next(item for item in library.top_level() if item.name == "preamp").bounding_box()
    print(f"preamp: {x1 - x0:.2f} um by {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um2")

    # every well but the input pair's is on vdd
    for box, area, perimeter in wells(out, "preamp"):
        corners = (box[0][0], box[0][1], box[1][0], box[1][1])
        if all(abs(a - b) < 0.01 for a, b in zip(corners, pair_well)):
            print(f"preamp: floating well on tail, area {area:.2f} um2, perimeter {perimeter:.2f} um")
    print(f"preamp: {out}")


if __name__ == "__main__":
    main()
