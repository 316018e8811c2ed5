"""Read the gm/ID table at one gm/ID: current density, intrinsic gain, ft and vgs.

    python3 characterization/lookup.py nfet_01v8 tt 0.5 0.6 12
"""

import csv
import sys

import kit


def lookup(device, corner, length, drain, target):
    """Interpolate the sweep of one device, corner, length and |vds| at gm/ID = target."""
    rows = []
    with open(kit.OUT / "gmid.csv") as stream:
        for row in csv.DictReader(stream):
            if (row["device"], row["corner"]) == (device, corner) and float(row["l_um"]) == length and float(row["vds_v"]) == drain:
                rows.append({key: float(value) for key, value in row.items() if key not in ("device", "corner")})
    if not rows:
        raise SystemExit(f"no sweep of {device} at {corner}, l {length}, vds {drain}")
    rows = [row for row in rows if row["vgs_v"] > 0.05]
    rows.sort(key=lambda row: row["vgs_v"])
    for low, high in zip(rows, rows[1:]):
        if low["gm_id"] >= target >= high["gm_id"]:
            share = (low["gm_id"] - target) / (low["gm_id"] - high["gm_id"])
            return {key: low[key] + share * (high[key] - low[key]) for key in low}
    raise SystemExit(f"gm/ID {target} is outside the sweep of {device} at {corner}")


if __name__ == "__main__":
    device, corner, length, drain, target = sys.argv[1], sys.argv[2], *map(float, sys.argv[3:6])
    found = lookup(device, corner, length, drain, target)
    for key in ("vgs_v", "id_per_w_a_um", "gm_gds", "ft_hz"):
        print(f"{key} = {found[key]:.4g}")
