"""Synthesise, place and route sar_logic in the stock OpenROAD flow, and time the routed result.

    python3 flow/run.py [WORK]

WORK defaults to $SIGNOFF_DIR/flow under signoff and to build/flow otherwise. It is emptied first.
"""

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNERS = {"slow": "sky130_fd_sc_hd__ss_100C_1v60.lib", "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}
CORES = 2
PERIOD_NS = 1000 / 24


def need(path, what):
    if not Path(path).exists():
        raise SystemExit(f"flow: {what} {path} is missing")
    return Path(path)


def run(command, log, **settings):
    with open(log, "w") as out:
        status = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, **settings).returncode
    if status != 0:
        sys.stdout.write("".join(open(log).readlines()[-30:]))
        raise SystemExit(f"flow: {command[0]} failed with status {status}, see {log}")
    return Path(log).read_text()


def figure(text, name):
    values = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
    if len(values) != 1:
        raise SystemExit(f"flow: expected one line '{name} = ...', found {len(values)}")
    return float(values[0])


def route_violations(logs):
    metrics = json.loads(need(logs / "5_2_route.json", "detailed-route metrics").read_text())
    if "detailedroute__route__drc_errors" not in metrics:
        raise SystemExit("flow: the detailed router left no violation count")
    return metrics["detailedroute__route__drc_errors"]


def main(work):
    flow_home = need(os.environ.get("FLOW_HOME", "/opt/orfs/flow"), "FLOW_HOME")
    kit = need(Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / LIBRARY, "the kit's Liberty folder")
    libraries = {corner: need(kit / name, "Liberty") for corner, name in CORNERS.items()}

    work = Path(work).resolve()
    if work == flow_home or flow_home in work.parents:
        raise SystemExit("flow: the work folder must lie outside FLOW_HOME")
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    # the stock flow writes into its current folder, so it runs inside the work folder
    settings = {"DESIGN_CONFIG": ROOT / "flow/config.mk", "WORK_HOME": work, "FLOW_HOME": flow_home,
                "COOLSAR_ROOT": ROOT, "NUM_CORES": CORES}
    command = ["make", "-f", str(flow_home / "Makefile"), *(f"{key}={value}" for key, value in settings.items()),
               "finish"]
    run(command, work / "flow.log", cwd=work)

    results = need(work / "results/sky130hd/sar_logic/base", "results folder")
    reports = need(work / "reports/sky130hd/sar_logic/base", "reports folder")
    logs = need(work / "logs/sky130hd/sar_logic/base", "logs folder")
    environment = dict(os.environ, RESULTS=str(results), REPORTS=str(reports), SDC=str(ROOT / "flow/sar_logic.sdc"),
                       SLOW_LIB=str(libraries["slow"]), FAST_LIB=str(libraries["fast"]))
    text = run(["openroad", "-no_init", "-exit", "-threads", "1", str(ROOT / "flow/timing.tcl")], work / "timing.log",
               cwd=work, env=environment)
    sys.stdout.write("".join(line + "\n" for line in text.splitlines() if " = " in line))

    setup = min(figure(text, f"setup_slack_{corner}_ns") for corner in CORNERS)
    hold = min(figure(text, f"hold_slack_{corner}_ns") for corner in CORNERS)

    # OpenSTA gives a huge slack where no path is timed, as when the clock is not found
    if max(setup, hold) > PERIOD_NS:
        raise SystemExit("flow: a corner has no timed path")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"route_violations = {route_violations(logs)}")


if __name__ == "__main__":
    default = Path(os.environ["SIGNOFF_DIR"]) / "flow" if "SIGNOFF_DIR" in os.environ else ROOT / "build/flow"
    main(sys.argv[1] if len(sys.argv) > 1 else default)
