"""Draw the latch into build/layout/latch.gds.

    python3 layout/latch.py [--out build/layout/latch.gds]

The kit's devices come from Magic's generator without guard rings, and the wells, taps and wires are
painted around them on fixed coordinates, following the comparator floorplan in the design review. The
input pair is a quad of two rows rather than the floorplan's single row, so that da and db leave it alike.
"""

import argparse
import os
import pathlib
import subprocess
import tempfile

import gdstk

ROOT = pathlib.Path(__file__).resolve().parents[1]
GRID = 0.005

# each cut with the landing pads below and above it, width and height in um
CUTS = {
    "mcon": (("li", 0.26, 0.26), ("m1", 0.32, 0.32), ("mcon", 0.17, 0.17)),
    "via1": (("m1", 0.26, 0.32), ("m2", 0.32, 0.26), ("via1", 0.26, 0.26)),
    "via2": (("m2", 0.37, 0.32), ("m3", 0.33, 0.33), ("via2", 0.28, 0.28)),
    "via3": (("m3", 0.38, 0.38), ("m4", 0.33, 0.33), ("via3", 0.32, 0.32)),
}

# rows, south to north
VSS_RAIL = (0.0, 0.8)
NMOS_TOP = 3.0
PMOS_BOTTOM = 7.9
VDD_STRIP = (PMOS_BOTTOM + 3.4, PMOS_BOTTOM + 3.81)
PRING = (-10.0, 0.2, 10.0, VDD_STRIP[1] + 0.8)
GAP_CLKN = (PRING[3] + 0.49, PRING[3] + 0.79)
TAIL_WELL_BOTTOM = GAP_CLKN[1] + 0.3

# the input pair is a quad of two rows, north "dummy, A, B, dummy" and south "dummy, B, A, dummy",
# with every gate contacted in the channel between the rows
ROW_OFFSET = 3.535
PAIR_Y = TAIL_WELL_BOTTOM + 0.18 + 3.41 + ROW_OFFSET
ROWS = {"north": PAIR_Y + ROW_OFFSET, "south": PAIR_Y - ROW_OFFSET}
TAIL_RING = (-4.01, ROWS["south"] - 3.41, 4.01, ROWS["north"] + 3.41)
TAIL_WELL = (-4.19, TAIL_RING[1] - 0.18, 4.19, TAIL_RING[3] + 0.18)
CHANNEL = {"south_stacks": PAIR_Y - 0.7, "inp": PAIR_Y, "inn": PAIR_Y + 0.7}
TOP_CLKN = (TAIL_WELL[3] + 0.43, TAIL_WELL[3] + 0.73)
XTAIL_BOTTOM = TAIL_WELL[3] + 1.78
VDD_RAIL = (XTAIL_BOTTOM + 2.95, XTAIL_BOTTOM + 3.75)
TOP = VDD_RAIL[1]

# horizontal tracks. The core's tracks run between the nmos and pmos rows, mirrored about clkn and
# fenced by vss shields, so that da and db, and lp and ln, see the same neighbours. A few aF more from
# clkn or clkl onto one of lp and ln decides a 0.1 LSB input the wrong way at ff_hot. Each pair that
# crosses the axis takes m2 in its own half and m3 across it; the output latch's tracks sit above the
# pmos row.
CLKL_Y = NMOS_TOP + 0.65
TRACK = {"shield_south": 4.1, "db": 4.55, "ln": 5.0, "clkn": 5.45, "lp": 5.9, "da": 6.35, "shield_north": 6.8,
         "buffers": PMOS_BOTTOM + 1.7, "cmp": PMOS_BOTTOM + 2.35, "cmpn": PMOS_BOTTOM + 3.0}
NAND_GATE_Y = PMOS_BOTTOM - 0.71
JUMPER_Y = (1.3, 1.6)

# columns of the lower rows, west half; the east half is their mirror image. lp, resetn and cmp
# cross the axis, so the core, its buffers and the nand sit nearest it, and da's reset outside.
COLUMNS = {"c0": 0.7, "c1": 1.9, "c2": 3.1, "c4": 4.3, "c5": 5.5, "c6": 7.1, "c3": 8.7}
PAD_OFFSET = 0.3
VIA2_X = 0.5
CAP_X = 12.15
CAP_Y = ROWS["north"] - 0.5
DROPS = {"north": 5.9, "south": 6.6}
VDD_X = 7.3
CLKN_X = 4.5
CAP_VSS_X = 15.9
INPUT_X = 3.2
PAIR_PITCH = 0.79

PFET, PFET_LVT, NFET = "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__nfet_01v8"
MIM = "sky130_fd_pr__cap_mim_m3_1"

# name: model, w per finger, l, fingers, where its gate is contacted, column or place
PMOS_ROW = {
    "xclkp_w": (PFET, 1, "c0", -1), "xclkp_e": (PFET, 1, "c0", 1), "xpa": (PFET, 1, "c1", -1), "xpb": (PFET, 1, "c1", 1),
    "xbrp": (PFET, 0.84, "c4", -1), "xbsp": (PFET, 0.84, "c4", 1),
    "xq1p": (PFET, 1.3, "c5", -1), "xb1p": (PFET, 1.3, "c5", 1),
    "xq2p": (PFET, 1.3, "c6", -1), "xb2p": (PFET, 1.3, "c6", 1),
}
NMOS_ROW = {
    "xclkn_w": (NFET, 0.5, "c0", -1), "xclkn_e": (NFET, 0.5, "c0", 1), "xna": (NFET, 1, "c1", -1), "xnb": (NFET, 1, "c1", 1),
    "xrla": (NFET, 0.5, "c2", -1), "xrlb": (NFET, 0.5, "c2", 1),
    "xrda": (NFET, 0.5, "c3", -1), "xrdb": (NFET, 0.5, "c3", 1),
    "xbrn": (NFET, 0.42, "c4", -1), "xbsn": (NFET, 0.42, "c4", 1),
    "xq1n": (NFET, 0.65, "c5", -1), "xb1n": (NFET, 0.65, "c5", 1),
    "xq2n": (NFET, 0.65, "c6", -1), "xb2n": (NFET, 0.65, "c6", 1),
}


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    def __init__(self):
        self.lines = []

    def paint(self, layer, x0, y0, x1, y1):
        box = [round(min(x0, x1) / GRID), round(min(y0, y1) / GRID), round(max(x0, x1) / GRID), round(max(y0, y1) / GRID)]
        self.lines.append("box values {} {} {} {}".format(*box))
        self.lines.append(f"paint {layer}")

    def centred(self, layer, x, y, width, height):
        self.paint(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def stack(self, kind, x, y):
        for layer, width, height in CUTS[kind]:
            self.centred(layer, x, y, width, height)

    def via1(self, x, y):
        self.stack("via1", x, y)

    def via2(self, x, y):
        self.stack("via2", x, y)

    def via3(self, x, y):
        self.stack("via3", x, y)

    def mcon(self, x, y):
        self.stack("mcon", x, y)

    def tap(self, kind, x0, y0, x1, y1):
        """A contacted tap strip 0.41 wide, horizontal or vertical."""
        diffusion, contact = ("nsd", "nsc") if kind == "n" else ("psd", "psc")
        self.paint(diffusion, x0, y0, x1, y1)
        self.paint("m1", x0, y0, x1, y1)
        if x1 - x0 > y1 - y0:
            self.paint(contact, x0 + 0.2, y0 + 0.12, x1 - 0.2, y1 - 0.12)
            self.paint("li", x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12)
            self.paint("mcon", x0 + 0.28, y0 + 0.12, x1 - 0.28, y1 - 0.12)
        else:
            self.paint(contact, x0 + 0.12, y0 + 0.2, x1 - 0.12, y1 - 0.2)
            self.paint("li", x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12)
            self.paint("mcon", x0 + 0.12, y0 + 0.28, x1 - 0.12, y1 - 0.28)

    def ring(self, kind, x0, y0, x1, y1, width=0.41):
        self.tap(kind, x0, y0, x1, y0 + width)
        self.tap(kind, x0, y1 - width, x1, y1)
        self.tap(kind, x0, y0 + width + 0.2, x0 + width, y1 - width - 0.2)
        self.tap(kind, x1 - width, y0 + width + 0.2, x1, y1 - width - 0.2)
        self.paint("m1", x0, y0, x0 + width, y1)
        self.paint("m1", x1 - width, y0, x1, y1)
        self.paint(kind + "sd", x0, y0, x0 + width, y1)
        self.paint(kind + "sd", x1 - width, y0, x1, y1)

    def label(self, name, layer, x0, y0, x1, y1):
        self.paint(layer, x0, y0, x1, y1)
        self.lines.append(f"label {name} c {layer}")
        self.lines.append("port make")


def run_magic(script, folder):
    """Run a script in Magic; a failing command leaves Magic waiting, so the script must reach its end."""
    path = pathlib.Path(folder) / "script.tcl"
    path.write_text("\n".join(script) + '\nputs "script done"\nquit -noprompt\n')
    rcfile = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/magic/sky130A.magicrc"
    try:
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(path)], cwd=folder,
                                stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300)
    except subprocess.TimeoutExpired as error:
        raise SystemExit(f"magic stopped inside the script:\n{error.stdout[-3000:] if error.stdout else ''}")
    if result.returncode != 0 or "script done" not in result.stdout:
        raise SystemExit(f"magic failed:\n{result.stdout[-3000:]}\n{result.stderr[-3000:]}")
    return result.stdout


def devices():
    """Every device as (name, model, parameters, diffusion centre x, diffusion edge y, anchor)."""
    table = []
    for name, (model, width, column, side) in PMOS_ROW.items():
        parameters = {"w": width, "l": 0.15, "nf": 1, "topc": 0, "botc": 1, "viagate": 0}
        table.append((name, model, parameters, side * COLUMNS[column], PMOS_BOTTOM, "bottom"))
    for name, (model, width, column, side) in NMOS_ROW.items():
        parameters = {"w": width, "l": 0.15, "nf": 1, "topc": 1, "botc": 0, "viagate": 0}
        table.append((name, model, parameters, side * COLUMNS[column], NMOS_TOP, "top"))
    for row, towards in (("north", {"topc": 0, "botc": 1}), ("south", {"topc": 1, "botc": 0})):
        half = dict({"w": 4, "l": 0.5, "nf": 2, "viagate": 100}, **towards)
        dummy = dict(half, nf=1)
        west, east = ("xinp", "xinn") if row == "north" else ("xinn", "xinp")
        for name, x in ((west, -PAIR_PITCH), (east, PAIR_PITCH)):
            table.append((f"{name}_{row}", PFET_LVT, half, x, ROWS[row], "centre"))
        for side in (-1, 1):
            table.append((f"xdummy_{row}_{side + 1}", PFET_LVT, dummy, side * 2.5 * PAIR_PITCH, ROWS[row], "centre"))
    table.append(("xtail", PFET, {"w": 2.5, "l": 0.5, "nf": 2, "topc": 0, "botc": 1, "viagate": 100}, 0.0, XTAIL_BOTTOM, "bottom"))
    return table


def gencell(name, model, parameters):
    words = " ".join(f"{key} {value}" for key, value in parameters.items())
    return ["box 0 0 0 0", f"magic::gencell sky130::{model} {name} guard 0 {words}",
            f"set def_{name} [instance list celldef {name}]", f"select cell {name}", "delete"]


def diffusion_boxes(gds_path):
    """Diffusion box of each generated device cell, in the cell's own coordinates."""
    library = gdstk.read_gds(str(gds_path))
    boxes = {}
    for cell in library.cells:
        shapes = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == (65, 20)]
        if shapes:
            boxes[cell.name] = (min(s[0][0] for s in shapes), min(s[0][1] for s in shapes),
                                max(s[1][0] for s in shapes), max(s[1][1] for s in shapes))
    return boxes


def generate(table):
    """One generator call for each distinct device, its instance removed so that copies can be placed."""
    kinds = {}
    for name, model, parameters, *_ in table:
        kinds.setdefault((model, tuple(parameters.items())), f"kind{len(kinds)}")
    lines = []
    for (model, parameters), kind in kinds.items():
        lines += gencell(kind, model, dict(parameters))
    return kinds, lines


def place(folder):
    """Generate each device once to learn where its diffusion sits, then place it by that."""
    table = devices()
    kinds, lines = generate(table)
    script = ["drc off", "snap internal", "load generated -force"] + lines
    for kind in kinds.values():
        script.append(f'puts "CELL {kind} $def_{kind}"')
        script.append(f"getcell $def_{kind} child 0 0 parent 0 0")
    script.append("gds write generated.gds")
    output = run_magic(script, folder)
    celldef = dict(line.split()[1:3] for line in output.splitlines() if line.startswith("CELL "))
    boxes = diffusion_boxes(pathlib.Path(folder) / "generated.gds")

    for name, model, parameters, x, y, anchor in table:
        kind = kinds[(model, tuple(parameters.items()))]
        x0, y0, x1, y1 = boxes[celldef[kind]]
        dy = {"bottom": y0, "top": y1, "centre": (y0 + y1) / 2}[anchor]
        origin_x = snap(x - (x0 + x1) / 2)
        origin_y = snap(y - dy)
        lines += [f"getcell $def_{kind} child 0 0 parent {round(origin_x / GRID)} {round(origin_y / GRID)}",
                  f"identify {name}"]

    # the capacitors face the pair with their top plates; xcapa is the mirror image of xcapb
    lines += gencell("capacitor", MIM, {"w": 6.3, "l": 6.3})
    for name, x, orientation in (("xcapa", -CAP_X, "h "), ("xcapb", CAP_X, "")):
        lines += [f"getcell $def_capacitor {orientation}child 0 0 parent {round(x / GRID)} {round(CAP_Y / GRID)}",
                  f"identify {name}"]
    return lines


def lower_rows(d):
    """Rows L3 and L4: columns of a pmos over an nmos, their tracks, rails and taps."""
    t = TRACK
    pmos_pad = PMOS_BOTTOM - 0.235

    def inner(side, key):
        return side * (COLUMNS[key] - 0.22)

    def outer(side, key):
        return side * (COLUMNS[key] + 0.22)

    def strip(x, y0, y1):
        d.paint("m1", x - 0.115, y0, x + 0.115, y1)

    def jogged(x_device, x_run, nmos_width, pmos_width, y_top=None):
        """An output from the nmos drain to the pmos drain, moved 0.6 um from the gate's li between
        the rows, because the gate (lp or ln) beside its own output couples it like a miller capacitor."""
        strip(x_device, NMOS_TOP - nmos_width, NMOS_TOP)
        d.paint("m1", x_device, NMOS_TOP - 0.3, x_run, NMOS_TOP)
        strip(x_run, NMOS_TOP - 0.3, PMOS_BOTTOM + 0.3)
        d.paint("m1", x_device, PMOS_BOTTOM, x_run, PMOS_BOTTOM + 0.3)
        strip(x_device, PMOS_BOTTOM, y_top or PMOS_BOTTOM + pmos_width)

    def gate(side, key, y, top, offset=PAD_OFFSET):
        """li from the nmos gate contact up to top, and a stack to m2 at y beside the column."""
        x = side * COLUMNS[key]
        pad = x + side * offset
        d.paint("li", x - 0.085, NMOS_TOP + 0.19, x + 0.085, top)
        d.paint("li", min(pad, x) - 0.13, y - 0.13, max(pad, x) + 0.13, y + 0.13)
        d.mcon(pad, y)
        d.via1(pad, y)
        return pad

    def own(side, track, x):
        """The own half of a crossing pair: m2 from x to beside the axis, then up to m3."""
        d.paint("m2", x, t[track] - 0.1, side * VIA2_X, t[track] + 0.1)
        d.via2(side * VIA2_X, t[track])

    def far(side, track, pad, y):
        """The far half: m3 from beside the axis on the other side to a gate's stack at y."""
        d.paint("m3", -side * VIA2_X, t[track] - 0.15, pad, t[track] + 0.15)
        d.via2(pad, t[track])
        if y != t[track]:
            d.paint("m2", pad - 0.13, min(y, t[track]), pad + 0.13, max(y, t[track]))

    # clock inverter, drawn as two halves mirrored about the axis so that clkn and clkl load lp and ln
    # alike: clkl from the south pin, clkn out to the resets and up to the tail device
    d.paint("li", -COLUMNS["c0"] - 0.165, CLKL_Y - 0.13, COLUMNS["c0"] + 0.165, CLKL_Y + 0.13)
    d.mcon(0, CLKL_Y)
    d.via1(0, CLKL_Y)
    d.paint("m2", -0.13, VSS_RAIL[0], 0.13, CLKL_Y + 0.16)
    top = PMOS_BOTTOM + 0.75
    for side in (-1, 1):
        d.paint("li", side * COLUMNS["c0"] - 0.165, NMOS_TOP + 0.19, side * COLUMNS["c0"] + 0.165, pmos_pad)
        strip(inner(side, "c0"), NMOS_TOP - 0.5, PMOS_BOTTOM + 1)
        d.via1(inner(side, "c0"), t["clkn"])
        d.via1(inner(side, "c0"), top)
        strip(outer(side, "c0"), VSS_RAIL[1] - 0.1, NMOS_TOP - 0.5)
        strip(outer(side, "c0"), PMOS_BOTTOM + 1, VDD_STRIP[0] + 0.1)
    d.paint("m2", inner(-1, "c0"), top - 0.13, inner(1, "c0"), top + 0.13)
    d.paint("m2", -0.13, top, 0.13, sum(GAP_CLKN) / 2)
    reach = COLUMNS["c3"] + PAD_OFFSET + 0.16
    d.paint("m2", -reach, t["clkn"] - 0.1, reach, t["clkn"] + 0.1)

    # vss shields outside the core's tracks
    for track in ("shield_south", "shield_north"):
        d.paint("m2", PRING[0] + 0.2, t[track] - 0.1, PRING[2] - 0.2, t[track] + 0.1)
        for side in (-1, 1):
            d.via1(side * (PRING[2] - 0.205), t[track])

    for side in (-1, 1):
        s = side
        latch_own, latch_far = ("lp", "ln") if side < 0 else ("ln", "lp")
        nand_own, nand_far = ("cmpn", "cmp") if side < 0 else ("cmp", "cmpn")

        # da or db from its reset and xpa or xpb to its drops from the quad, one in each half. The
        # strips and drops of both reach both tracks, so that each meets clkn's track alike.
        drain = "da" if side < 0 else "db"
        d.paint("m2", inner(s, "c3"), t[drain] - 0.1, -side * (DROPS["south"] + 0.14), t[drain] + 0.1)

        # c1: xpa over xna (or xpb over xnb), output on the outer strip, gate from the far half
        x_out = outer(s, "c1")
        x_run = side * (COLUMNS["c1"] + 0.6)
        jogged(x_out, x_run, 1, 1)
        strip(x_out, JUMPER_Y[0], NMOS_TOP - 1)
        d.via1(x_run, t[latch_own])
        own(s, latch_own, side * (COLUMNS["c4"] + PAD_OFFSET))
        strip(inner(s, "c1"), VSS_RAIL[1] - 0.1, NMOS_TOP - 1)
        strip(inner(s, "c1"), min(t["da"], t["db"]) - 0.16, PMOS_BOTTOM + 0.1)
        d.via1(inner(s, "c1"), t[drain])
        far(s, latch_far, gate(s, "c1", t[latch_far], pmos_pad, offset=-0.7), t[latch_far])

        # c2: the reset of lp or ln, its drain joined to c1's under the nmos row
        strip(inner(s, "c2"), JUMPER_Y[0], NMOS_TOP - 0.5)
        d.paint("m1", x_out, JUMPER_Y[0], inner(s, "c2"), JUMPER_Y[1])
        strip(outer(s, "c2"), VSS_RAIL[1] - 0.1, NMOS_TOP - 0.5)
        gate(s, "c2", t["clkn"], t["clkn"] + 0.13, offset=0)

        # c3: the reset of da or db
        strip(inner(s, "c3"), NMOS_TOP - 0.5, max(t["da"], t["db"]) + 0.16)
        d.via1(inner(s, "c3"), t[drain])
        strip(outer(s, "c3"), VSS_RAIL[1] - 0.1, NMOS_TOP - 0.5)
        gate(s, "c3", t["clkn"], t["clkn"] + 0.13)

        # c4: buffer from lp (west) or ln (east) to resetn or setn, which runs above the pmos row to
        # the nand input beside it
        gate(s, "c4", t[latch_own], pmos_pad)
        x_out = inner(s, "c4")
        jogged(x_out, side * (COLUMNS["c4"] - 0.6), 0.42, 0.84, t["buffers"] + 0.16)
        d.via1(x_out, t["buffers"])
        nand_pad = side * (COLUMNS["c5"] + PAD_OFFSET)
        d.paint("m2", x_out, t["buffers"] - 0.1, nand_pad, t["buffers"] + 0.1)
        d.paint("m2", nand_pad - 0.13, NAND_GATE_Y, nand_pad + 0.13, t["buffers"])
        strip(outer(s, "c4"), VSS_RAIL[1] - 0.1, NMOS_TOP - 0.42)
        strip(outer(s, "c4"), PMOS_BOTTOM + 0.84, VDD_STRIP[0] + 0.1)

        # c5 and c6: the nand of the output latch, cmpn's west and cmp's east so that each takes its
        # buffer from its own half; its nmos pair is joined under the row (b1 or q1)
        gate(s, "c5", NAND_GATE_Y, pmos_pad)
        x_out = inner(s, "c5")
        strip(x_out, NMOS_TOP - 0.65, t[nand_own] + 0.16)
        d.via1(x_out, t[nand_own])
        strip(outer(s, "c5"), PMOS_BOTTOM + 1.3, VDD_STRIP[0] + 0.1)
        strip(outer(s, "c5"), JUMPER_Y[0], NMOS_TOP - 0.65)
        gate(s, "c6", NAND_GATE_Y, pmos_pad)
        far(s, nand_far, side * (COLUMNS["c6"] + PAD_OFFSET), NAND_GATE_Y)
        x_out = inner(s, "c6")
        strip(x_out, PMOS_BOTTOM + 1.3, t[nand_own] + 0.16)
        d.via1(x_out, t[nand_own])
        strip(x_out, JUMPER_Y[0], NMOS_TOP - 0.65)
        strip(outer(s, "c6"), PMOS_BOTTOM + 1.3, VDD_STRIP[0] + 0.1)
        strip(outer(s, "c6"), VSS_RAIL[1] - 0.1, NMOS_TOP - 0.65)
        d.paint("m1", outer(s, "c5"), JUMPER_Y[0], x_out, JUMPER_Y[1])

        # the nand output across the axis; cmp's pin is on the west and cmpn's on the east, where each
        # reaches the other nand's gate, down on m4
        own(s, nand_own, x_out)
        pin = side * (COLUMNS["c6"] + PAD_OFFSET)
        d.via3(pin, t[nand_far])
        d.paint("m3", pin - 0.19, t[nand_far] - 0.2, pin + 0.19, t[nand_far] + 0.2)
        d.paint("m4", pin - 0.165, VSS_RAIL[0], pin + 0.165, t[nand_far])

    # taps and supplies
    edge = COLUMNS["c6"] + 0.6
    d.tap("n", -edge, VDD_STRIP[0], edge, VDD_STRIP[1])
    d.paint("nwell", -edge - 0.3, PMOS_BOTTOM - 0.5, edge + 0.3, VDD_STRIP[1] + 0.19)
    d.ring("p", *PRING)
    d.paint("m1", PRING[0], VSS_RAIL[0], PRING[2], VSS_RAIL[1])


def pair(d):
    """Row L2: the input pair's quad in its own well on tail, the capacitors beside it."""
    north, south = ROWS["north"], ROWS["south"]
    d.paint("nwell", *TAIL_WELL)
    d.ring("n", *TAIL_RING)

    # sources on tail, outward to the ring; the dummies' gates to the ring's sides
    for x in (-3, -2, 0, 2, 3):
        x *= PAIR_PITCH
        d.paint("m1", x - 0.115, north + 2.0 - 0.05, x + 0.115, TAIL_RING[3] - 0.2)
        d.paint("m1", x - 0.115, TAIL_RING[1] + 0.2, x + 0.115, south - 2.0 + 0.05)
    for row, pad in (("north", (north - 2.435, north - 2.205)), ("south", (south + 2.205, south + 2.435))):
        for side in (-1, 1):
            d.paint("m1", side * (2.5 * PAIR_PITCH - 0.23), pad[0], side * (TAIL_RING[2] - 0.2), pad[1])

    # drains: each leaves its row on m2 toward its own side, north of the north row and south of the
    # south row, where m4 takes it down to the lower rows
    drains = {("north", -1): "da", ("north", 1): "db", ("south", -1): "db", ("south", 1): "da"}
    for (row, side), net in drains.items():
        y = north + 2.5 if row == "north" else south - 2.5
        column = side * PAIR_PITCH
        d.paint("m1", column - 0.115, min(y, north + 2.0 if row == "north" else south - 2.0), column + 0.115,
                max(y, north + 2.0 if row == "north" else south - 2.0))
        d.via1(column, y)
        drop = side * DROPS[row]
        d.paint("m2", column, y - 0.14, drop + side * 0.14, y + 0.14)
        d.via2(drop, y)
        d.via3(drop, y)
        d.paint("m3", drop - 0.2, y - 0.3, drop + 0.2, y + 0.3)
        d.paint("m4", drop - 0.15, min(TRACK["da"], TRACK["db"]) - 0.165, drop + 0.15, y + 0.165)
        d.via2(drop, TRACK[net])
        d.via3(drop, TRACK[net])
        d.paint("m3", drop - 0.2, TRACK[net] - 0.3, drop + 0.2, TRACK[net] + 0.3)
        if row == "north":
            d.paint("m4", drop, y - 0.25, side * (CAP_X - 3.45), y + 0.25)

    # gates: the two halves of each input on the west and east of the channel. Each input comes down
    # beside the quad on m3, reaches its south half on m3 and its north half on an m4 bar across the
    # channel; the north stacks both reach down to the inp bar so that the two inputs match.
    inputs = {("north", -1): "inp", ("north", 1): "inn", ("south", -1): "inn", ("south", 1): "inp"}
    for (row, side), net in inputs.items():
        x = side * PAIR_PITCH
        if row == "north":
            pad = (north - 2.435, north - 2.205)
            level = CHANNEL[net]
            d.paint("m1", x - 0.625, pad[0], x + 0.625, pad[1])
            d.paint("m1", x - 0.16, CHANNEL["inp"] - 0.16, x + 0.16, pad[1])
            d.via1(x, level)
            d.via2(x, level)
            d.via3(x, level)
            d.paint("m3", x - 0.35, level - 0.19, x + 0.35, level + 0.19)
        else:
            pad = (south + 2.205, south + 2.435)
            level = CHANNEL["south_stacks"]
            d.paint("m1", x - 0.625, pad[0], x + 0.625, pad[1])
            d.paint("m1", x - 0.16, pad[0], x + 0.16, level + 0.16)
            d.via1(x, level)
            d.via2(x, level)
            d.paint("m3", x, level - 0.165, side * INPUT_X, level + 0.165)
    for net, side in (("inp", 1), ("inn", -1)):
        x = side * INPUT_X
        d.paint("m3", x - 0.15, CHANNEL["south_stacks"] - 0.165, x + 0.15, TOP)
        d.via3(x, CHANNEL[net])
        d.paint("m4", x + side * 0.165, CHANNEL[net] - 0.165, -side * (PAIR_PITCH + 0.165), CHANNEL[net] + 0.165)

    # bottom plates to the p-tap ring's north side
    for side in (-1, 1):
        for plate_y in (CAP_Y - 3.0, CAP_Y, CAP_Y + 3.0):
            d.via2(side * CAP_VSS_X, plate_y)
        d.paint("m2", side * CAP_VSS_X - 0.14, PRING[3] - 0.205, side * CAP_VSS_X + 0.14, CAP_Y + 3.16)
        d.via1(side * CAP_VSS_X, PRING[3] - 0.205)
        d.paint("m1", side * (CAP_VSS_X + 0.25), PRING[3] - 0.41, side * PRING[2], PRING[3])


def clock_and_tail(d):
    """clkn around the pair's well to the tail device, tail down to the ring, and the supplies."""
    # clkn reaches the tail device by two branches around the pair's well, so that it passes da and
    # db, and inp and inn, alike
    d.via1(0, sum(GAP_CLKN) / 2)
    d.paint("m1", -CLKN_X - 0.15, GAP_CLKN[0], CLKN_X + 0.15, GAP_CLKN[1])
    d.paint("m1", -CLKN_X - 0.15, TOP_CLKN[0], CLKN_X + 0.15, TOP_CLKN[1])
    for side in (-1, 1):
        d.paint("m1", side * CLKN_X - 0.15, GAP_CLKN[0], side * CLKN_X + 0.15, TOP_CLKN[1])
    d.paint("m1", -0.625, TOP_CLKN[1] - 0.1, 0.625, XTAIL_BOTTOM - 0.205)

    # tail: the outer drains of xtail down to the ring's north side, which joins the pair's sources;
    # the shared source in the middle goes up to vdd
    for x in (-PAIR_PITCH, PAIR_PITCH):
        d.via1(x, XTAIL_BOTTOM + 0.35)
        d.paint("m2", x - 0.14, TAIL_RING[3] - 0.205, x + 0.14, XTAIL_BOTTOM + 0.35)
        d.via1(x, TAIL_RING[3] - 0.205)
    d.paint("m1", -0.115, XTAIL_BOTTOM + 2.4, 0.115, VDD_RAIL[0] + 0.1)

    # vdd: the rail with the tail device's well tap under it, and the lower rows' strip
    d.paint("m1", -VDD_X - 0.25, VDD_RAIL[0], VDD_X + 0.25, VDD_RAIL[1])
    d.tap("n", -1.8, VDD_RAIL[0] + 0.195, 1.8, VDD_RAIL[0] + 0.605)
    d.paint("nwell", -2.3, XTAIL_BOTTOM - 0.51, 2.3, VDD_RAIL[1])
    for side in (-1, 1):
        x = side * VDD_X
        d.paint("m2", x - 0.15, sum(VDD_STRIP) / 2, x + 0.15, sum(VDD_RAIL) / 2)
        d.via1(x, sum(VDD_STRIP) / 2)
        d.via1(x, sum(VDD_RAIL) / 2)


def ports(d):
    d.label("vdd", "m1", -1.0, VDD_RAIL[0], 1.0, VDD_RAIL[1])
    d.label("vss", "m1", -1.0, VSS_RAIL[0], 1.0, VSS_RAIL[1])
    d.label("inp", "m3", INPUT_X - 0.15, TOP - 0.3, INPUT_X + 0.15, TOP)
    d.label("inn", "m3", -INPUT_X - 0.15, TOP - 0.3, -INPUT_X + 0.15, TOP)
    d.label("clkl", "m2", -0.13, 0.0, 0.13, 0.3)
    pin = COLUMNS["c6"] + PAD_OFFSET
    d.label("cmp", "m4", -pin - 0.165, 0.0, -pin + 0.165, 0.3)
    d.label("cmpn", "m4", pin - 0.165, 0.0, pin + 0.165, 0.3)
    d.label("tail", "m1", -3.0, TAIL_RING[3] - 0.41, -2.0, TAIL_RING[3])


def floating_wells(gds_path):
    """Area and perimeter of each n-well that holds no vdd tap, from the written GDS."""
    library = gdstk.read_gds(str(gds_path))
    top = library.top_level()[0].copy("flat").flatten()
    wells = gdstk.boolean([p for p in top.polygons if (p.layer, p.datatype) == (64, 20)], [], "or")
    return [(well.area(), well.perimeter()) for well in wells if well.contain((0.0, PAIR_Y))]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/layout/latch.gds")
    args = parser.parse_args()
    out = (ROOT / args.out).resolve()
    out.parent.mkdir(parents=True, exist_ok=True)

    with tempfile.TemporaryDirectory() as folder:
        d = Drawing()
        d.lines = ["drc off", "snap internal", "load latch -force"] + place(folder)
        lower_rows(d)
        pair(d)
        clock_and_tail(d)
        ports(d)
        d.lines += ["select top cell", f"gds write {out}"]
        run_magic(d.lines, folder)

    for area, perimeter in floating_wells(out):
        print(f"latch: tail well {area:.2f} um2, perimeter {perimeter:.2f} um")
    library = gdstk.read_gds(str(out))
    (x0, y0), (x1, y1) = library.top_level()[0].bounding_box()
    print(f"latch: {x1 - x0:.2f} um x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.1f} um2 -> {os.path.relpath(out, ROOT)}")


if __name__ == "__main__":
    main()
