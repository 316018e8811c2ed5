"""DNL, INL and output spectrum of the datasheet, from the code records of the linearity bench."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from coolsar.measure import histogram_linearity, read_record, sndr_db, spectrum_dbfs, worst  # noqa: E402

RATE = 1e6
SINE_POINTS = 1024


def run_name(path):
    folder = Path(path).resolve().parent
    try:
        return str(folder.relative_to(ROOT))
    except ValueError:
        return str(folder)


def plot_linearity(codes, title, out):
    dnl, inl = histogram_linearity(codes)
    code = np.arange(1, dnl.size + 1)

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5))
    upper.plot(code, dnl, linewidth=0.6)
    upper.set_ylabel("DNL (LSB)")
    upper.set_title(f"{title}\nworst DNL {worst(dnl):+.3f} LSB, worst INL {worst(inl):+.3f} LSB", fontsize=9)
    lower.plot(code, inl, linewidth=0.8, color="C1")
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    lower.set_xlim(0, 2**10 - 1)
    for axes in (upper, lower):
        axes.axhline(0, color="grey", linewidth=0.5)
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    plt.close(figure)
    print(f"plot: {out}")


def plot_spectrum(codes, title, out):
    sndr = sndr_db(codes)
    level = spectrum_dbfs(codes)
    frequency = np.arange(level.size) * RATE / len(codes) / 1e3

    # empty bins of an ideal record have no level, so they are drawn at the bottom of the plot
    floor = -140
    shown = np.maximum(level[1:], floor)

    figure, axes = plt.subplots(figsize=(7, 3.5))
    axes.plot(frequency[1:], shown, linewidth=0.6)
    axes.set_ylim(floor, 5)
    axes.set_xlim(0, RATE / 2e3)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("dBFS")
    axes.set_title(f"{title}\n{len(codes)} points, signal {level.max():.2f} dBFS, SNDR {sndr:.2f} dB", fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    plt.close(figure)
    print(f"plot: {out}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("ramp", help="ramp_codes.txt of a linearity run")
    parser.add_argument("sine", help="sine_codes.txt of a linearity run")
    parser.add_argument("--source", default="model", help="what made the records, for the titles")
    parser.add_argument("--out", type=Path, default=ROOT / "doc", help="folder for linearity.png and spectrum.png")
    args = parser.parse_args()

    args.out.mkdir(parents=True, exist_ok=True)
    try:
        ramp = read_record(args.ramp)
        sine = read_record(args.sine, count=SINE_POINTS)
        plot_linearity(ramp, f"Histogram DNL and INL, slow ramp ({args.source})\nrun {run_name(args.ramp)}",
                       args.out / "linearity.png")
        plot_spectrum(sine, f"Output spectrum, sine near Nyquist ({args.source})\nrun {run_name(args.sine)}",
                      args.out / "spectrum.png")
    except ValueError as error:
        sys.exit(f"plot_linearity: {error}")


if __name__ == "__main__":
    main()
