"""Type out the Yosys netlist of sar_logic as a SPICE subcircuit of the kit's sky130_fd_sc_hd cells.

    python3 rtl/gatelevel.py build/logic/sar_logic.json build/logic/sar_logic_gates.spice

The subcircuit has the ports of the cosim view (rtl/sar_logic.spice), so one top level serves both.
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


def main(source, target):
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
    lines.append(".ends")
    Path(target).write_text("\n".join(lines) + "\n")
    print(f"gatelevel: {len(module['cells'])} cells in {target}")


if __name__ == "__main__":
    main(*sys.argv[1:3])
