"""Input-referred noise budget of the datasheet, by term, from the log of the noise bench."""

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff/sar_adc.limits.toml"
LSB_UV = 800e3 / 1024

TERMS = {
    "ktc_sampled_uv": "kT/C, sampling",
    "ktc_conversion_uv": "kT/C, conversion",
    "preamp_uv": "preamplifier",
    "latch_uv": "latch",
    "total_uv": "total",
}
FIGURES = [*TERMS, "total_lsb"]
VALUE_LINE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")


def read_log(path):
    if not path.is_file():
        raise ValueError(f"{path}: no log")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = VALUE_LINE.match(line.strip())
        if not match or match[1] not in FIGURES:
            continue
        if match[1] in found:
            raise ValueError(f"{path}: {match[1]} printed twice")
        try:
            value = float(match[2])
        except ValueError:
            raise ValueError(f"{path}: {match[1]} = {match[2]} is not a number") from None
        if not math.isfinite(value) or value < 0:
            raise ValueError(f"{path}: {match[1]} = {match[2]}")
        found[match[1]] = value

    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")

    # a bar chart that does not add up to the printed total would misstate the budget
    terms = [found[name] for name in TERMS if name != "total_uv"]
    if not math.isclose(math.hypot(*terms), found["total_uv"], rel_tol=0.005):
        raise ValueError(f"{path}: the terms do not add up to total_uv = {found['total_uv']}")
    if not math.isclose(found["total_uv"] / LSB_UV, found["total_lsb"], rel_tol=0.005):
        raise ValueError(f"{path}: total_lsb = {found['total_lsb']} is not total_uv in LSB")
    return found


def noise_limit():
    rows = tomllib.loads(LIMITS.read_text()).get("spec", [])
    for row in rows:
        if row.get("name") == "noise" and "max" in row:
            return row["max"]
    raise ValueError(f"{LIMITS}: no noise row with a max")


def run_name(path):
    folder = path.resolve().parent
    try:
        return str(folder.relative_to(ROOT))
    except ValueError:
        return str(folder)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", type=Path, help="run.log of a noise run")
    parser.add_argument("--source", default="schematic with the extracted array", help="netlist, for the title")
    parser.add_argument("--out", type=Path, default=ROOT / "doc/noise.png")
    args = parser.parse_args()

    try:
        figures = read_log(args.log)
        limit = noise_limit()
    except ValueError as error:
        sys.exit(f"plot_noise: {error}")

    labels = list(TERMS.values())
    values = [figures[name] for name in TERMS]
    colors = ["C0"] * (len(values) - 1) + ["C1"]

    figure, axes = plt.subplots(figsize=(6.5, 3.5))
    bars = axes.bar(labels, values, color=colors)
    axes.bar_label(bars, fmt="%.1f", fontsize=8)
    axes.axhline(limit * LSB_UV, color="C3", linestyle="--", linewidth=1)
    axes.text(len(values) - 0.5, limit * LSB_UV, f"limit {limit} LSB", color="C3", ha="right", va="bottom", fontsize=8)
    axes.set_ylabel("uV rms at the input")
    axes.set_ylim(0, 1.15 * max(limit * LSB_UV, max(values)))
    scale = axes.secondary_yaxis("right", functions=(lambda uv: uv / LSB_UV, lambda lsb: lsb * LSB_UV))
    scale.set_ylabel("LSB rms")
    axes.set_title(f"Input-referred noise, estimate from .noise plus kT/C, total {figures['total_lsb']:.3f} LSB rms\n"
                   f"{args.source}, run {run_name(args.log)}", fontsize=9)
    axes.tick_params(axis="x", labelsize=8)
    figure.tight_layout()
    args.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out, dpi=90)
    print(f"plot: {args.out}")


if __name__ == "__main__":
    main()
