"""Plot one conversion at typical from the convert bench: top against vcm, cmp and the trial bits.

Reruns the deck that `signoff sim signoff/sar_adc.toml convert --corner tt` wrote (or the run folder given
as the argument), cut to its first two conversions and with a waveform dump in place of the measures.
Writes doc/conversion.png.
"""

import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
RUN = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/signoff/sar_adc.sim.convert/spec/convert/tt"
OUT = ROOT / "build/plot"
SIGNALS = ["v(xadc.xcore.top)", "v(vcm)", "v(xadc.xcore.cmp)", "v(xadc.xcore.trk)",
           *(f"v(xadc.xcore.code{bit})" for bit in range(9, -1, -1))]


def simulate():
    deck = (RUN / "run.sp").read_text()
    if ".control" not in deck:
        sys.exit(f"{RUN / 'run.sp'} is not the convert deck")
    deck = re.sub(r"(?m)^\.tran .*$", ".tran 0.5n {trun+2*tc+tclk}", deck)
    deck = deck[:deck.index(".control")] + "\n".join(
        [".control", "set num_threads=1", "save " + " ".join(SIGNALS), "run", "set wr_singlescale",
         "wrdata waves.txt " + " ".join(SIGNALS), ".endc", ".end", ""])
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "run.sp").write_text(deck)
    (OUT / "cells.spice").write_text((RUN / "cells.spice").read_text())
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=OUT, capture_output=True, text=True)
    if done.returncode or not (OUT / "waves.txt").exists():
        sys.exit(f"ngspice failed:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return np.loadtxt(OUT / "waves.txt")


def main():
    data = simulate()
    time = data[:, 0] * 1e6
    trk = data[:, 4]
    starts = np.where((trk[1:] > 0.9) & (trk[:-1] <= 0.9))[0]
    if len(starts) < 2:
        sys.exit("fewer than two conversions in the run")
    window = (time >= time[starts[1]] - 0.05) & (time <= time[starts[1]] + 1.05)

    figure, (upper, middle, lower) = plt.subplots(3, 1, sharex=True, figsize=(7, 6), height_ratios=[3, 1, 2])
    upper.plot(time[window], data[window, 1], label="top")
    upper.plot(time[window], data[window, 2], label="vcm", linestyle="--")
    upper.set_ylabel("V")
    upper.legend(loc="upper right")
    upper.set_title("Second conversion, input at code 31, tt (array and comparator extracted)", fontsize=10)
    middle.plot(time[window], data[window, 3], label="cmp")
    middle.plot(time[window], data[window, 4], label="trk")
    middle.set_ylabel("V")
    middle.legend(loc="upper right")
    for index, bit in enumerate(range(9, -1, -1)):
        lower.plot(time[window], data[window, 5 + index] / data[:, 5 + index].max(initial=1.0) * 0.8 + bit, color="C0")
    lower.set_yticks(range(10), [f"code{bit}" for bit in range(10)])
    lower.set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(ROOT / "doc/conversion.png", dpi=90)
    print(f"plot: {ROOT / 'doc/conversion.png'}")


if __name__ == "__main__":
    main()
