#!/usr/bin/env python3
"""agreement: the eight inputs of convert on the whole converter as transistors and on the
real-number model, noise off, both at this corner."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import parameters, simulate  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CODES = [1, 31, 32, 511, 512, 767, 992, 1022]


def main():
    corner = parameters.Corner()
    converter = parameters.run_deck("convert", parameters.deck_text(ROOT / "benches" / "convert.sp", corner),
                                    corner, wait=False)
    runs = parameters.start_blocks(corner)
    values, summary = parameters.collect(runs, corner)
    parameter_file = corner.folder / "parameters.txt"
    parameters.write_parameters(parameter_file, values)

    program = simulate.build(corner.folder / "model")
    model_codes = simulate.convert_points(program, corner.folder, [simulate.centre(code) for code in CODES],
                                          parameter_file)

    found, _ = converter.finish()
    (conversions,) = parameters.need(found, ["conversions"], "convert")
    if conversions != len(CODES):
        raise parameters.BlockRunError(f"convert: {conversions:g} conversions in place of {len(CODES)}")
    transistor_codes = [int(value) for value in parameters.need(found, [f"code_{n}" for n in range(1, 9)], "convert")]

    for name, value in summary.items():
        print(f"{name} = {value:.6g}")
    for index, code in enumerate(CODES):
        print(f"transistor_code_{code} = {transistor_codes[index]}")
        print(f"model_code_{code} = {model_codes[index]}")
    print(f"max_diff_lsb = {max(abs(a - b) for a, b in zip(model_codes, transistor_codes))}")


if __name__ == "__main__":
    main()
