"""Runs of the real-number model in Icarus."""

import subprocess
from pathlib import Path

from coolsar.measure import read_codes

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / "sar_adc_model.sv", ROOT / "rtl" / "sar_logic.sv", ROOT / "model" / "model_tb.sv"]
LSB = 0.8 / 1024


class ModelRunError(RuntimeError):
    pass


def build(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    program = folder.resolve() / "model.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(program)] + [str(path) for path in SOURCES],
                            capture_output=True, text=True)
    if result.returncode != 0 or not program.is_file():
        raise ModelRunError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return program


def run(program, codes, parameters=None, noise=False, seed=1, **stimulus):
    """Convert one stimulus and return its codes; `codes` is the record that the run leaves."""
    program, codes = Path(program).resolve(), Path(codes).resolve()
    codes.unlink(missing_ok=True)
    arguments = ["vvp", "-n", str(program), f"+codes={codes}", f"+noise={int(noise)}", f"+seed={seed}"]
    if parameters is not None:
        arguments.append(f"+params={Path(parameters).resolve()}")
    arguments += [f"+{name}={value}" for name, value in stimulus.items()]
    result = subprocess.run(arguments, capture_output=True, text=True, cwd=codes.parent)
    log = result.stdout + result.stderr
    (codes.parent / f"{codes.stem}.log").write_text(log)
    if result.returncode != 0 or "FATAL" in log.upper() or not codes.is_file():
        raise ModelRunError(f"model run for {codes.name} failed:\n{log}")
    return read_codes(codes.read_text())


def centre(code):
    return 0.1 + (code + 0.5) * LSB


def convert_points(program, folder, levels, parameters=None):
    folder = Path(folder)
    inputs = folder / "inputs.txt"
    inputs.write_text("".join(f"{level:.12f}\n" for level in levels))
    codes = run(program, folder / "point_codes.txt", parameters, wave="points", inputs=inputs)
    if len(codes) != len(levels):
        raise ModelRunError(f"{len(codes)} codes for {len(levels)} inputs")
    return codes
