"""Corners and ngspice plumbing shared by the characterisation sweeps."""

import os
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "sar_adc.limits.toml"
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
OUT = ROOT / "build" / "characterization"


def corners():
    """The locked corners, so that the tables are made where the rows are judged."""
    with open(LIMITS, "rb") as stream:
        return tomllib.load(stream)["corner"]


def run(deck, folder):
    """Run one deck in batch mode and return its standard output; a failed run raises."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "deck.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=600)
    if done.returncode or "error" in done.stdout.lower() and "no error" not in done.stdout.lower():
        raise RuntimeError(f"ngspice failed in {folder}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return done.stdout


def header(corner):
    return f".lib {LIBRARY} {corner['process']}\n.temp {corner['temp']}\n"


def wrdata(path):
    """Columns written by ngspice's wrdata with wr_singlescale and wr_vecnames, as a dict of lists."""
    lines = Path(path).read_text().split("\n")
    names = lines[0].split()
    rows = [[float(word) for word in line.split()] for line in lines[1:] if line.strip()]
    if not rows or any(len(row) != len(names) for row in rows):
        raise RuntimeError(f"{path}: no table, or a ragged one")
    return {name: [row[index] for row in rows] for index, name in enumerate(names)}
