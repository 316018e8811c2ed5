"""Parameters of the real-number model from block runs of the transistors at one corner and sample."""

import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ROOT / "model" / "blocks"
LINES = [f"bot{bit}" for bit in range(10)] + ["term"]
LSB = 0.8 / 1024
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")

# ngspice goes on after many faults and still exits with 0, so its log is read for them
FAULTS = re.compile(
    r"^(error|.*\berror:|.*fatal|.*timestep too small|.*singular matrix|.*simulation\(s\) aborted"
    r"|.*no such vector|.*cannot open|.*could not find)",
    re.IGNORECASE | re.MULTILINE,
)

SPICEINIT = """set num_threads=1
set ngbehavior=hsa
set ng_nomodcheck
set norefvalue
set numdgt=10
"""


class BlockRunError(RuntimeError):
    pass


class Corner:
    """What signoff hands a command bench: the header, the netlist of the listed cells and a folder."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP")
                   if not environ.get(name)]
        if missing:
            raise BlockRunError(f"not run by signoff: {', '.join(missing)} unset")
        self.header = Path(environ["SIGNOFF_HEADER"]).resolve()
        self.netlist = Path(environ["SIGNOFF_NETLIST"]).resolve()
        self.folder = Path(environ["SIGNOFF_DIR"]).resolve()
        self.temperature = float(environ["SIGNOFF_TEMP"])
        self.name = environ.get("SIGNOFF_CORNER", "")
        self.seed = environ.get("SIGNOFF_SEED", "")
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BlockRunError(f"{path} is missing")


def flatten(path, seen=()):
    """A deck's text with every .include written out in place and $ROOT set to the project's root."""
    path = Path(path).resolve()
    if path in seen:
        raise BlockRunError(f"{path} includes itself")
    lines = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".include":
            target = Path(words[1].strip("'\"").replace("$ROOT", str(ROOT)))
            if not target.is_absolute():
                target = path.parent / target
            lines.append(f"* {line.strip()}")
            lines.extend(flatten(target, seen + (path,)).splitlines())
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(lines) + "\n"


def deck_text(template, corner):
    """A block or bench deck with the corner's header and cells after its title line."""
    title, body = flatten(template).split("\n", 1)
    return f"{title}\n.include {corner.header}\n.include {corner.netlist}\n{body}"


def run_deck(name, text, corner, wait=True):
    """Run one deck in its own folder under the corner's; returns the figures and the folder."""
    work = corner.folder / name
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text(SPICEINIT)
    (work / "deck.sp").write_text(text)
    log = open(work / "run.log", "w")
    process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=work, stdout=log, stderr=subprocess.STDOUT)
    run = DeckRun(name, work, process, log)
    return run.finish() if wait else run


class DeckRun:
    def __init__(self, name, work, process, log):
        self.name, self.work, self.process, self.log = name, work, process, log

    def finish(self):
        status = self.process.wait()
        self.log.close()
        text = (self.work / "run.log").read_text()
        fault = FAULTS.search(text)
        if status != 0 or fault:
            reason = fault.group(0).strip() if fault else f"exit status {status}"
            raise BlockRunError(f"{self.name}: {reason} (see {self.work / 'run.log'})")
        return figures(text), self.work


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                continue
    return found


def need(found, names, block):
    values = []
    for name in names:
        value = found.get(name)
        if value is None or not math.isfinite(value):
            raise BlockRunError(f"{block}: {name} missing or not a number")
        values.append(value)
    return values


# array

def array_parameters(found):
    names = ["c_top_total", "c_topl_total", "c_top_topl"]
    names += [f"c_top_{line}" for line in LINES] + [f"c_topl_{line}" for line in LINES]
    values = dict(zip(names, need(found, names, "array")))
    if min(values["c_top_total"], values["c_topl_total"], values["c_top_bot9"], values["c_topl_bot4"]) <= 0:
        raise BlockRunError("array: a main capacitance is not positive")
    return values


def weights(array):
    """Move of top for 1 V on each line, with top and topl floating (the model's charge balance)."""
    determinant = array["c_top_total"] * array["c_topl_total"] - array["c_top_topl"] ** 2
    return np.array([(array["c_topl_total"] * array[f"c_top_{line}"] + array["c_top_topl"] * array[f"c_topl_{line}"])
                     / determinant for line in LINES])


def array_figures(array):
    """Weights in LSB of bit 5, as cdac_weight states them."""
    weight = weights(array)
    lsb = weight[5] / 32
    return {
        "msb_half_lsb": weight[5:10].sum() / lsb,
        "lsb_half_error_lsb": (weight[0:5].sum() - 31 * lsb) / lsb,
        "attenuation": weight.sum(),
    }


# sampling network

def tracking_fit(path, array):
    """Tracking error of the sampled input against the source, fitted as a function of level and slope.

    The error is what the plates and top hold at each instant beyond the source's own value,
    weighted as in the conversion: sum(w_i (v_i - vin)) / sum(w) - (top - vcm) / sum(w). It is fitted
    over one period of the sine as slope * b(x) + slope^2 * c(x), cubic in x = (vin - 0.5) / 0.4, so
    that a still input has no error.
    """
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * 14 or data.shape[0] < 1000:
        raise BlockRunError(f"tracking: {path} is not the expected table")
    time = data[:, 0]
    columns = data[:, 1::2]
    source, top, vcm, plates = columns[:, 0], columns[:, 1], columns[:, 2], columns[:, 3:]
    weight = weights(array)
    plate_order = [9, 8, 7, 6, 5, 4, 3, 2, 1, 0, 10]
    plate_weight = weight[plate_order]
    total = weight.sum()
    error = (plates - source[:, None]) @ plate_weight / total - (top - vcm) / total
    slope = np.gradient(source, time)

    # one period after the start-up of the sine
    window = (time >= SINE_START + 50e-9) & (time <= SINE_START + 50e-9 + SINE_PERIOD)
    if window.sum() < 1000:
        raise BlockRunError("tracking: the record does not cover one period of the sine")
    x = (source[window] - 0.5) / 0.4
    s = slope[window]
    basis = np.column_stack([s * x**k for k in range(4)] + [s**2 * x**k for k in range(4)])
    coefficients, *_ = np.linalg.lstsq(basis, error[window], rcond=None)
    residual = error[window] - basis @ coefficients

    # distortion: what is left once a delay and a gain are taken out, in lsb rms
    linear = np.column_stack([np.ones(window.sum()), s, source[window]])
    fitted = basis @ coefficients
    linear_part, *_ = np.linalg.lstsq(linear, fitted, rcond=None)
    distortion = fitted - linear @ linear_part
    result = {f"lag_{k}": coefficients[k] for k in range(4)}
    result.update({f"lag2_{k}": coefficients[4 + k] for k in range(4)})
    summary = {
        "tracking_delay_ns": -coefficients[0] * 1e9,
        "tracking_distortion_lsb": distortion.std() / LSB,
        "tracking_fit_residual_lsb": np.abs(residual).max() / LSB,
    }
    return result, summary


# where the sampling deck starts its sine, and its period
SINE_START = 500e-9
SINE_PERIOD = 1024 / 511 * 1e-6


def start_blocks(corner):
    """Start the sampling network, the longest block run, and run the others meanwhile."""
    runs = {"sampling": run_deck("sampling", deck_text(BLOCKS / "sampling.sp", corner), corner, wait=False)}
    for name in ("array", "noise", "comparator"):
        runs[name] = run_deck(name, deck_text(BLOCKS / f"{name}.sp", corner), corner)
    return runs


def collect(runs, corner):
    """Wait for the block runs and turn their figures into the model's parameters."""
    results = {name: run.finish() if isinstance(run, DeckRun) else run for name, run in runs.items()}
    array = array_parameters(results["array"][0])
    (comparator_offset,) = need(results["comparator"][0], ["comparator_offset_v"], "comparator")
    if "comparator_undecided" in results["comparator"][0]:
        raise BlockRunError("comparator: the latch left a decision open during the search")
    if abs(comparator_offset) > 0.0199:
        raise BlockRunError(f"comparator: the trip point {comparator_offset * 1e3:.2f} mV is at the end of the search")
    (comparator_noise,) = need(results["noise"][0], ["comparator_noise_v"], "noise")
    (sampled_offset,) = need(results["sampling"][0], ["sampled_offset_v"], "sampling")
    lag, tracking = tracking_fit(results["sampling"][1] / "tracking.txt", array)

    parameters = dict(array)
    parameters.update(lag)
    parameters.update({
        "sampled_offset": sampled_offset,
        "comparator_offset": comparator_offset,
        "comparator_noise": comparator_noise,
        "temperature": corner.temperature,
    })
    summary = array_figures(array)
    summary.update(tracking)
    summary.update(noise_figures(parameters))
    summary["comparator_offset_mv"] = comparator_offset * 1e3
    summary["sampled_offset_lsb"] = sampled_offset / summary["attenuation"] / LSB
    return parameters, summary


def noise_figures(parameters):
    """The model's noise referred to the input, in LSB rms, as the noise bench adds it up."""
    c_sampled = parameters["c_top_total"] - parameters["c_top_topl"] ** 2 / parameters["c_topl_total"]
    ktc = math.sqrt(1.380649e-23 * (parameters["temperature"] + 273.15) / c_sampled)
    attenuation = weights(parameters).sum()
    total = math.sqrt(2 * ktc**2 + parameters["comparator_noise"] ** 2) / attenuation
    return {"model_noise_lsb": total / LSB}


def write_parameters(path, parameters):
    with open(path, "w") as file:
        for name, value in parameters.items():
            file.write(f"{name} = {value:.9e}\n")
