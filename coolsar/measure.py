"""Codes from a bench record, histogram DNL and INL, and SNDR of a coherent sine."""

import re

import numpy as np

CODE_LINE = re.compile(r"^code_(\d+)\s*=\s*(\S+)\s*$")


def read_codes(text, bits=10):
    """The codes of a record of `code_N = value` lines, in the order of N.

    Any other non-empty line, a repeated or missing N, or a value that is not a code of the converter
    makes the record unreadable.
    """
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = CODE_LINE.match(line.strip())
        if not match:
            raise ValueError(f"line {number}: not a code: {line!r}")
        index, value = int(match[1]), float(match[2])
        if index in found:
            raise ValueError(f"line {number}: code_{index} twice")
        if value != int(value) or not 0 <= value < 2**bits:
            raise ValueError(f"line {number}: {value} is no {bits}-bit code")
        found[index] = int(value)
    if not found:
        raise ValueError("the record holds no code")
    if sorted(found) != list(range(1, len(found) + 1)):
        raise ValueError(f"the record skips a conversion: {sorted(found)}")
    return [found[index] for index in sorted(found)]


def histogram_linearity(codes, bits=10):
    """DNL and INL in LSB from the code histogram of a slow full-scale ramp.

    The two end codes collect the overrange and are left out. INL is the running sum of DNL,
    taken between the end points.
    """
    codes = np.asarray(codes)
    if codes.size == 0 or codes.min() < 0 or codes.max() >= 2**bits:
        raise ValueError("codes out of range or none")
    hits = np.bincount(codes, minlength=2**bits)[1:-1].astype(float)
    if hits.sum() < 4 * hits.size:
        raise ValueError(f"{int(hits.sum())} hits are too few for {hits.size} inner codes")
    dnl = hits / hits.mean() - 1
    inl = np.cumsum(dnl) - dnl / 2
    inl -= np.linspace(inl[0], inl[-1], inl.size)
    return dnl, inl


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values)
    return float(values[np.argmax(np.abs(values))])


def sndr_db(codes):
    """SNDR of a coherently sampled sine: the signal bin against every other bin but DC."""
    codes = np.asarray(codes, dtype=float)
    if codes.size < 64:
        raise ValueError("too few samples for a spectrum")
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power[0] = 0
    signal = int(np.argmax(power))
    rest = power.sum() - power[signal]
    if rest <= 0:
        raise ValueError("the record has no noise or distortion at all")
    return 10 * np.log10(power[signal] / rest)
