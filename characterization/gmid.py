"""Sweep gm/ID, gm/gds, ft and current density of the kit's core devices at every locked corner.

Writes build/characterization/gmid.csv with one row for each device, corner, length, |vds| and |vgs|.
"""

import csv
import math
from concurrent.futures import ThreadPoolExecutor

import kit

DEVICES = {
    "nfet_01v8": +1,
    "pfet_01v8": -1,
    "nfet_01v8_lvt": +1,
    "pfet_01v8_lvt": -1,
}
LENGTHS = {"nfet_01v8": [0.15, 0.25, 0.5, 1.0, 2.0], "pfet_01v8": [0.15, 0.25, 0.5, 1.0, 2.0],
           "nfet_01v8_lvt": [0.15, 0.25, 0.5, 1.0, 2.0], "pfet_01v8_lvt": [0.35, 0.5, 1.0, 2.0]}
DRAINS = [0.2, 0.6, 1.0]
WIDTH = 5.0


def deck(device, corner, folder):
    sign = DEVICES[device]
    lines = [f"gmid {device} {corner['name']}", kit.header(corner), f"vg g 0 {sign * 0.0}"]
    saves = []
    for index, length in enumerate(LENGTHS[device]):
        for drain in DRAINS:
            name = f"l{index}d{int(drain * 10)}"
            bulk = "0"
            lines.append(f"v{name} d{name} 0 {sign * drain}")
            lines.append(f"x{name} d{name} g 0 {bulk} sky130_fd_pr__{device} w={WIDTH} l={length} "
                         f"ad={WIDTH * 0.29:.3f} as={WIDTH * 0.29:.3f} pd={2 * (WIDTH + 0.29):.3f} ps={2 * (WIDTH + 0.29):.3f}")
            inner = f"@m.x{name}.msky130_fd_pr__{device}"
            saves += [f"i(v{name})", f"{inner}[gm]", f"{inner}[gds]", f"{inner}[cgg]"]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(saves), f"dc vg 0 {sign * 1.8} {sign * 0.01}",
              "wrdata sweep.txt " + " ".join(saves), ".endc", ".end"]
    kit.run("\n".join(lines), folder)
    return kit.wrdata(folder / "sweep.txt")


def rows(device, corner):
    folder = kit.OUT / "runs" / f"gmid_{device}_{corner['name']}"
    data = deck(device, corner, folder)
    gates = data[list(data)[0]]
    found = []
    for index, length in enumerate(LENGTHS[device]):
        for drain in DRAINS:
            name = f"l{index}d{int(drain * 10)}"
            inner = f"@m.x{name}.msky130_fd_pr__{device}"
            for step, gate in enumerate(gates):
                current = abs(data[f"i(v{name})"][step])
                gm, gds, cgg = data[f"{inner}[gm]"][step], data[f"{inner}[gds]"][step], data[f"{inner}[cgg]"][step]
                if current < 1e-12 or gm <= 0:
                    continue
                found.append([device, corner["name"], length, drain, round(abs(gate), 4), current / WIDTH,
                              gm / current, gm / gds if gds > 0 else math.inf, gm / (2 * math.pi * cgg) if cgg > 0 else 0.0])
    return found


def main():
    kit.OUT.mkdir(parents=True, exist_ok=True)
    jobs = [(device, corner) for device in DEVICES for corner in kit.corners()]
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda job: rows(*job), jobs))
    with open(kit.OUT / "gmid.csv", "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["device", "corner", "l_um", "vds_v", "vgs_v", "id_per_w_a_um", "gm_id", "gm_gds", "ft_hz"])
        for block in results:
            table.writerows(block)
    print(f"gmid: {sum(map(len, results))} rows in {kit.OUT / 'gmid.csv'}")


if __name__ == "__main__":
    main()
