"""Compile and run an Icarus testbench, and fail unless it ends by printing its figure.

    python3 benches/icarus.py FIGURE [--library DIR] SOURCE...

A library folder holds one module a file, named after the module, for the modules that the sources
instantiate. The work folder is $SIGNOFF_DIR under signoff, else build/icarus.
"""

import os
import re
import subprocess
import sys
from pathlib import Path


def main(figure, arguments):
    folders = arguments[1:2] if arguments[:1] == ["--library"] else []
    sources = arguments[2:] if folders else arguments
    missing = [source for source in sources if not Path(source).is_file()]
    missing += [folder for folder in folders[:1] if not Path(folder).is_dir()]
    if missing or not sources:
        raise SystemExit(f"icarus: missing {' '.join(missing) or 'sources'}")
    libraries = ["-y", folders[0], "-Y", ".sv"] if folders else []

    work = Path(os.environ.get("SIGNOFF_DIR", "build/icarus"))
    work.mkdir(parents=True, exist_ok=True)
    image = work / "bench.vvp"
    image.unlink(missing_ok=True)

    built = subprocess.run(["iverilog", "-g2012", "-o", str(image), *libraries, *sources], capture_output=True, text=True)
    sys.stdout.write(built.stdout + built.stderr)
    if built.returncode != 0 or not image.is_file():
        raise SystemExit(f"icarus: iverilog failed with status {built.returncode}")

    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    sys.stdout.write(run.stdout + run.stderr)
    if run.returncode != 0:
        raise SystemExit(f"icarus: vvp failed with status {run.returncode}")

    # the bench prints its figure last, so a run that stopped early has none
    values = re.findall(rf"^{re.escape(figure)} = (\d+)$", run.stdout, re.MULTILINE)
    if len(values) != 1:
        raise SystemExit(f"icarus: expected one line '{figure} = N', found {len(values)}")


if __name__ == "__main__":
    if len(sys.argv) < 3:
        raise SystemExit(__doc__)
    main(sys.argv[1], sys.argv[2:])
