"""Type out cells/cdac.spice: one MIM instance a unit, the bridge and the dummy ring.

    python3 cells/cdac.py > cells/cdac.spice
"""

UNIT = "sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2"
BRIDGE_W = 3.80
BRIDGE_L = 2.8
TRIM_W = 0.36
BRIDGE_PASS = {'cu_msb': '23.08 fF', 'cu_lsb': '23.13 fF', 'cp_l': '5.79 fF', 'c(top, topl)': '0.59 fF', 'c(top, lsb)': '0.08 fF', 'cb': '23.32 fF', 'fringe bit 9': '0.631 fF', 'fringe bits 8 to 5': '0.632 fF'}
DUMMIES = 36


def group(prefix, plate, bottom, count):
    digits = len(str(count - 1))
    return [f"x{prefix}_{index:0{digits}d} {plate} {bottom} {UNIT}" for index in range(count)]


def main():
    lines = ["* typed out by cells/cdac.py", ".subckt cdac top topl bot9 bot8 bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0 term vss", ""]
    for bit, count in zip(range(9, 4, -1), (16, 8, 4, 2, 1)):
        lines.append(f"* msb bit {bit}")
        if bit == 9:
            lines.append("* unit 3.2 x 3.2: 22.4 fF, sigma 0.14 %, midscale dnl sigma 0.25 lsb")
        lines += [line for line in group(f"msb{bit}", "top", f"bot{bit}", count)] if count > 1 else [f"xmsb{bit}_0 top bot{bit} {UNIT}"]
        lines.append("")
    for bit, count in zip(range(4, -1, -1), (16, 8, 4, 2, 1)):
        lines.append(f"* lsb bit {bit}")
        lines += group(f"lsb{bit}", "topl", f"bot{bit}", count) if count > 1 else [f"xlsb{bit}_0 topl bot{bit} {UNIT}"]
        lines.append("")
    lines += ["* termination", f"xterm topl term {UNIT}", "",
              "* bridge, capm on topl and met3 plate on top",
              "* cb = (cu_msb - d) (32 cu_lsb + cp_l) / (32 cu_lsb - cu_msb + d) - c(top, topl), with the units' own",
              "* fringe in cu, the outer wire estimates of array_wires in cp_l and c(top, topl), and d = 32/31 of",
              "* the coupling from bot4 to bot0 straight onto top, c(top, lsb).",
              "* last pass of layout/bridge.py on the extracted array at tt: " + ", ".join(f"{key} {value}" for key, value in BRIDGE_PASS.items()),
              f"xbridge topl top sky130_fd_pr__cap_mim_m3_1 w={BRIDGE_W:.2f} l={BRIDGE_L:.2f}",
              f"* the met4 strap is {TRIM_W:.2f} um wide over each bit 9 unit, as sized by the same pass", "",
              "* dummy ring around the 8 x 8 core"]
    lines += group("dummy", "vss", "vss", DUMMIES)
    lines += ["", ".ends"]
    print("\n".join(lines))


if __name__ == "__main__":
    main()
