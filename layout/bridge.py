"""Size the bridge and the bit 9 strap from the extracted array, redraw and extract again until both settle.

    python3 layout/bridge.py

Each pass runs layout/cdac.py and `signoff extract signoff/cdac.toml cdac`, reads the parasitic
capacitors of build/extracted/cdac.spice, and writes the new widths into cells/cdac.py, which
types out cells/cdac.spice. Capacitances are typical (tt, the kit's 2 fF/um^2 on (w + 0.15)(l + 0.15)).
"""

import collections
import importlib.util
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "cells"))
import cdac as schematic  # noqa: E402

# the drawing script shares its module name with the schematic's, so it is loaded by path
spec = importlib.util.spec_from_file_location("drawing", ROOT / "layout" / "cdac.py")
drawing = importlib.util.module_from_spec(spec)
spec.loader.exec_module(drawing)

AREA_CAP = 2.0e-15
STEP = 0.01
PASSES = 8

# fringe from top to bot9 that one unit gains for each um of strap width over it, extracted
TRIM_SLOPE = 0.285e-15

# top_switch's topl leg, topl_leg_ff of cp_topl at tt (`signoff run signoff/cdac.toml`)
TOPL_LEG = 0.832e-15

MSB_NETS = {"bot9", "bot8", "bot7", "bot6", "bot5"}
LSB_NETS = {"bot4", "bot3", "bot2", "bot1", "bot0", "term"}


def mim(width, length):
    return AREA_CAP * (width + 0.15) * (length + 0.15)


def outer(name):
    """One capacitor of cells/array_wires.spice at wire = 1, such as ctopl {0.4f * wire}."""
    text = (ROOT / "cells" / "array_wires.spice").read_text()
    value = re.search(rf"^{name} \S+ \S+ {{([0-9.]+)f \* wire}}", text, flags=re.M)
    if not value:
        sys.exit(f"bridge: no {name} in cells/array_wires.spice")
    return float(value.group(1)) * 1e-15


def parasitics(netlist):
    pairs = collections.defaultdict(float)
    for line in netlist.read_text().splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[0].lower().startswith("c"):
            pairs[frozenset(fields[1:3])] += float(fields[3])
    return pairs


def size(pairs, trim):
    unit = mim(3.2, 3.2)
    to_top = {net: value for pair, value in pairs.items() if "top" in pair and len(pair) == 2 for net in pair - {"top"}}
    to_topl = {net: value for pair, value in pairs.items() if "topl" in pair and len(pair) == 2 for net in pair - {"topl"}}
    cu_msb = unit + sum(to_top.get(net, 0.0) for net in MSB_NETS) / 31
    cu_lsb = unit + sum(to_topl.get(net, 0.0) for net in LSB_NETS) / 32
    cp_l = sum(value for net, value in to_topl.items() if net not in LSB_NETS | {"top"}) + TOPL_LEG + outer("ctopl")
    coupling = to_topl.get("top", 0.0) + outer("ccouple")

    # an lsb line's own coupling to top counts about 32 times its share on topl, so the lsb lines'
    # fringe to top is taken off the msb unit that the half must match
    direct = 32 / 31 * sum(to_top.get(net, 0.0) for net in LSB_NETS - {"term"})
    bridge = (cu_msb - direct) * (32 * cu_lsb + cp_l) / (32 * cu_lsb - cu_msb + direct) - coupling
    width = round(bridge / (AREA_CAP * (schematic.BRIDGE_L + 0.15)) - 0.15, 2)

    # bit 9 trimmed to the fringe per unit of bits 8 to 5
    fringe_9 = to_top.get("bot9", 0.0) / 16
    fringe_rest = sum(to_top.get(net, 0.0) for net in MSB_NETS - {"bot9"}) / 15
    trim = max(drawing.STRAP, round(trim + (fringe_rest - fringe_9) / TRIM_SLOPE, 2))
    numbers = {"cu_msb": cu_msb, "cu_lsb": cu_lsb, "cp_l": cp_l, "c(top, topl)": coupling, "c(top, lsb)": direct, "cb": bridge}
    numbers = {key: f"{value * 1e15:.2f} fF" for key, value in numbers.items()}
    numbers.update({"fringe bit 9": f"{fringe_9 * 1e15:.3f} fF", "fringe bits 8 to 5": f"{fringe_rest * 1e15:.3f} fF"})
    return width, trim, numbers


def run(*command):
    subprocess.run(command, cwd=ROOT, check=True, stdout=subprocess.DEVNULL)


def write(width, trim, numbers):
    path = ROOT / "cells" / "cdac.py"
    text = path.read_text()
    text = re.sub(r"^BRIDGE_W = .*$", f"BRIDGE_W = {width:.2f}", text, flags=re.M)
    text = re.sub(r"^TRIM_W = .*$", f"TRIM_W = {trim:.2f}", text, flags=re.M)
    text = re.sub(r"^BRIDGE_PASS = .*$", f"BRIDGE_PASS = {numbers!r}", text, flags=re.M)
    path.write_text(text)
    spice = subprocess.run([sys.executable, "cells/cdac.py"], cwd=ROOT, check=True, capture_output=True, text=True).stdout
    (ROOT / "cells" / "cdac.spice").write_text(spice)


def main():
    width, trim = schematic.BRIDGE_W, schematic.TRIM_W
    seen = []
    for number in range(PASSES):
        run(sys.executable, "layout/cdac.py", "--bridge-width", f"{width:.2f}", "--trim-width", f"{trim:.2f}")
        write(width, trim, {})
        run("signoff", "extract", "signoff/cdac.toml", "cdac")
        new_width, new_trim, numbers = size(parasitics(ROOT / "build" / "extracted" / "cdac.spice"), trim)
        print(f"pass {number + 1}: drawn w {width:.2f} and trim {trim:.2f}, wanted w {new_width:.2f} and trim {new_trim:.2f}, "
              + ", ".join(f"{k} {v}" for k, v in numbers.items()))
        residual = max(abs(new_width - width), abs(new_trim - trim))
        seen.append((residual, width, trim, numbers))
        if residual <= STEP + 1e-9:
            break
        width, trim = new_width, new_trim
    else:
        print(f"bridge: not settled after {PASSES} passes, keeping the pass with the smallest residual")
    _, width, trim, numbers = min(seen, key=lambda entry: entry[0])
    run(sys.executable, "layout/cdac.py", "--bridge-width", f"{width:.2f}", "--trim-width", f"{trim:.2f}")
    write(width, trim, numbers)
    print(f"bridge: w {width:.2f} um, l {schematic.BRIDGE_L:.2f} um, bit 9 strap {trim:.2f} um")


if __name__ == "__main__":
    main()
