"""Type out cells/cdac.spice: one MIM instance a unit, the bridge and the dummy ring.

    python3 cells/cdac.py > cells/cdac.spice
"""

UNIT = "sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2"
BRIDGE_W = 3.30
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
              "* bridge",
              "* cb = (32 cu + cp_l) / 31 - c(top, topl) = (718.2 + 2.06) / 31 - 0.10 = 23.14 fF,",
              f"* drawn 23.12 fF at w {BRIDGE_W:.2f}, the nearest 0.01 um step",
              "* cp_l 2.06 fF (wire 1.5, top_switch topl leg 0.56) and c(top, topl) 0.10 fF from cdac_weight at tt",
              "* met3 plate on top, so that its substrate capacitance stays out of cp_l",
              f"xbridge topl top sky130_fd_pr__cap_mim_m3_1 w={BRIDGE_W:.2f} l=3.2", "",
              "* dummy ring around the 8 x 8 core"]
    lines += group("dummy", "vss", "vss", DUMMIES)
    lines += ["", ".ends"]
    print("\n".join(lines))


if __name__ == "__main__":
    main()
