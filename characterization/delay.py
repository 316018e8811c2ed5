"""Delay of a static inverter against its load at every locked corner.

Writes build/characterization/delay.csv: corner, n and p widths, length, load, rising and falling delay.
"""

import csv
from concurrent.futures import ThreadPoolExecutor

import kit

SIZES = [(0.42, 1.0, 0.15), (0.42, 1.0, 0.5), (0.42, 1.0, 1.0), (1.0, 2.0, 0.15)]
LOADS_FF = [2, 5, 10, 20, 50, 100, 200]


def junctions(width):
    return f"ad={width * 0.29:.3f} as={width * 0.29:.3f} pd={2 * (width + 0.29):.3f} ps={2 * (width + 0.29):.3f}"


def measure(corner):
    vdd = corner["vdd"]
    lines = [f"inverter delay {corner['name']}", kit.header(corner), f"vdd vdd 0 {vdd}",
             f"vin in 0 pulse(0 {vdd} 1n 100p 100p 10n 20n)"]
    names = []
    for size, (wn, wp, length) in enumerate(SIZES):
        for load in LOADS_FF:
            tag = f"s{size}c{load}"
            lines += [f"xp{tag} o{tag} in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={length} {junctions(wp)}",
                      f"xn{tag} o{tag} in 0 0 sky130_fd_pr__nfet_01v8 w={wn} l={length} {junctions(wn)}",
                      f"c{tag} o{tag} 0 {load}f",
                      f".meas tran fall_{tag} trig v(in) val={vdd / 2} rise=1 targ v(o{tag}) val={vdd / 2} fall=1",
                      f".meas tran rise_{tag} trig v(in) val={vdd / 2} fall=1 targ v(o{tag}) val={vdd / 2} rise=1"]
            names.append((tag, wn, wp, length, load))
    lines += [".tran 5p 22n", ".control", "set num_threads=1", "run", ".endc", ".end"]
    text = kit.run("\n".join(lines), kit.OUT / "runs" / f"delay_{corner['name']}")
    found = {}
    for line in text.splitlines():
        words = line.replace("=", " = ").split()
        if len(words) >= 3 and words[1] == "=" and words[0].startswith(("fall_", "rise_")):
            found[words[0]] = float(words[2])
    rows = []
    for tag, wn, wp, length, load in names:
        if f"fall_{tag}" not in found or f"rise_{tag}" not in found:
            raise RuntimeError(f"delay {corner['name']}: no measure for {tag}")
        rows.append([corner["name"], wn, wp, length, load, found[f"rise_{tag}"], found[f"fall_{tag}"]])
    return rows


def main():
    kit.OUT.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(measure, kit.corners()))
    with open(kit.OUT / "delay.csv", "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["corner", "wn_um", "wp_um", "l_um", "load_ff", "rise_s", "fall_s"])
        for block in results:
            table.writerows(block)
    print(f"delay: {sum(map(len, results))} rows in {kit.OUT / 'delay.csv'}")


if __name__ == "__main__":
    main()
