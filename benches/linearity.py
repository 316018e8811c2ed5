#!/usr/bin/env python3
"""linearity: ramp histogram and coherent sine of the real-number model, its parameters from block
runs of the transistors at this corner and mismatch sample."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from coolsar.measure import histogram_linearity, sndr_db, worst  # noqa: E402
from model import parameters, simulate  # noqa: E402

# one more than the 16 that coolsar.measure needs, because a converter LSB even slightly wider than
# the ramp's leaves the inner codes a hit or two short of 16 each
HITS_PER_CODE = 17
OVERRANGE_LSB = 16
SINE_POINTS = 1024
SINE_CYCLES = 511
SINE_AMPLITUDE = 0.4 * 10 ** (-0.5 / 20)


def main():
    corner = parameters.Corner()
    runs = parameters.start_blocks(corner)
    values, summary = parameters.collect(runs, corner)
    parameter_file = corner.folder / "parameters.txt"
    parameters.write_parameters(parameter_file, values)
    program = simulate.build(corner.folder / "model")

    # static linearity, noise off
    span = 1024 + 2 * OVERRANGE_LSB
    ramp = simulate.run(program, corner.folder / "ramp_codes.txt", parameter_file, noise=False,
                        wave="ramp", conversions=span * HITS_PER_CODE,
                        **{"from": 0.1 - OVERRANGE_LSB * simulate.LSB, "to": 0.9 + OVERRANGE_LSB * simulate.LSB})
    if min(ramp) != 0 or max(ramp) != 1023:
        raise RuntimeError(f"the ramp reached codes {min(ramp)} to {max(ramp)} only")
    dnl, inl = histogram_linearity(ramp)

    # sine near Nyquist, noise on; the model's own seed follows the mismatch sample
    seed = 1 + int(corner.seed or 0)
    sine = simulate.run(program, corner.folder / "sine_codes.txt", parameter_file, noise=True, seed=seed,
                        wave="sine", conversions=SINE_POINTS, cycles=SINE_CYCLES, amplitude=SINE_AMPLITUDE)
    if min(sine) == 0 or max(sine) == 1023:
        raise RuntimeError("the sine clipped")

    for name, value in summary.items():
        print(f"{name} = {value:.6g}")
    print(f"dnl_lsb = {abs(worst(dnl)):.4f}")
    print(f"inl_lsb = {abs(worst(inl)):.4f}")
    print(f"sndr_db = {sndr_db(sine):.3f}")


if __name__ == "__main__":
    main()
