"""Type out a Yosys netlist of sar_logic as a SPICE subcircuit of the kit's sky130_fd_sc_hd cells.

    python3 rtl/gatelevel.py build/logic/sar_logic.json build/logic/sar_logic_gates.spice
    python3 rtl/gatelevel.py build/logic/sar_logic_routed.json build/logic/sar_logic_routed.spice 6_final.spef

The subcircuit has the ports of the cosim view (rtl/sar_logic.spice), so one top level serves both. With a
SPEF, each net's total wire capacitance is lumped into one capacitor to vss.
"""

import json
import os
import re
import sys
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
PORTS = ["clk", "rst_n", "start", "cmp", "trk", *(f"code{bit}" for bit in range(9, -1, -1)),
         *(f"data{bit}" for bit in range(9, -1, -1)), "eoc"]
RAILS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}


def kit_pins():
    pins = {}
    for line in KIT.read_text().splitlines():
        if line.lower().startswith(".subckt "):
            words = line.split()
            pins[words[1]] = words[2:]
    return pins


def wire_loads(spef):
    text = Path(spef).read_text()
    unit = re.search(r"^\*C_UNIT[ \t]+(\S+)[ \t]+(PF|FF)[ \t]*$", text, re.MULTILINE)
    if not unit:
        raise SystemExit(f"{spef}: no *C_UNIT in PF or FF")
    scale = float(unit.group(1)) * (1e-12 if unit.group(2) == "PF" else 1e-15)
    aliases = dict(re.findall(r"^(\*\d+)[ \t]+(\S+)[ \t]*$", text.split("*D_NET", 1)[0], re.MULTILINE))
    loads = {}
    for net, value in re.findall(r"^\*D_NET[ \t]+(\S+)[ \t]+(\S+)[ \t]*$", text, re.MULTILINE):
        if net.startswith("*") and net not in aliases:
            raise SystemExit(f"{spef}: {net} is not in the name map")
        loads[re.sub(r"\\(.)", r"\1", aliases.get(net, net))] = float(value) * scale
    if not loads or len(loads) != text.count("*D_NET"):
        raise SystemExit(f"{spef}: unreadable *D_NET lines")
    return loads


def bus_bits(module):
    bits = {}
    for name, net in module["netnames"].items():
        if len(net["bits"]) == 1:
            bits[name] = net["bits"][0]
            continue
        offset = net.get("offset", 0)
        for index, bit in enumerate(reversed(net["bits"]) if net.get("upto") else net["bits"]):
            bits[f"{name}[{offset + index}]"] = bit
    return bits


def main(source, target, spef=None):
    module = json.loads(Path(source).read_text())["modules"]["sar_logic"]
    names = {}
    for name, port in module["ports"].items():
        bits = port["bits"]
        for index, bit in enumerate(bits):
            names[bit] = name if len(bits) == 1 else f"{name}{index}"
    for name, net in module["netnames"].items():
        for index, bit in enumerate(net["bits"]):
            if isinstance(bit, int) and bit not in names and not net.get("hide_name"):
                clean = re.sub(r"\W", "_", name.lstrip("\\"))
                names[bit] = clean if len(net["bits"]) == 1 else f"{clean}_{index}"
    if sorted(set(names[bit] for bit in names if names[bit] in PORTS)) != sorted(PORTS):
        raise SystemExit(f"{source}: the ports differ from the cosim view's")

    pins = kit_pins()
    lines = [f"* sar_logic in sky130_fd_sc_hd cells, typed out by rtl/gatelevel.py from {Path(source).name}",
             ".subckt sar_logic vdd vss " + " ".join(PORTS)]
    for index, (name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in pins:
            raise SystemExit(f"{source}: {kind} is not a cell of {KIT.name}")
        nodes = []
        for pin in pins[kind]:
            if pin in RAILS:
                nodes.append(RAILS[pin])
                continue
            bits = cell["connections"].get(pin)
            if pin not in cell["connections"]:
                nodes.append(f"open{index}_{pin.lower()}")
                continue
            if not bits or len(bits) != 1 or not isinstance(bits[0], int):
                raise SystemExit(f"{source}: pin {pin} of {name} ({kind}) is unconnected or constant")
            nodes.append(names.get(bits[0], f"n{bits[0]}"))
        lines.append(f"x{index} " + " ".join(nodes) + f" {kind}")

    total = 0.0
    if spef:
        lines += ["", f"* wire capacitance of each net from {Path(spef).name}"]
        bits = bus_bits(module)
        for net, farads in sorted(wire_loads(spef).items()):
            if net not in bits:
                raise SystemExit(f"{spef}: net {net} is not in {source}")
            if isinstance(bits[net], int):
                node = names.get(bits[net], f"n{bits[net]}")
                lines.append(f"cwire_{node} {node} vss {farads:.4g}")
                total += farads
    lines.append(".ends")
    Path(target).write_text("\n".join(lines) + "\n")
    wires = f", {total * 1e15:.1f} fF of wire" if spef else ""
    print(f"gatelevel: {len(module['cells'])} cells{wires} in {target}")


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        raise SystemExit(__doc__)
    main(*sys.argv[1:])
