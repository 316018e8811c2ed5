"""Codes from a bench record, histogram DNL and INL, and SNDR of a coherent sine."""

import re
from pathlib import Path

import numpy as np

CODE_LINE = re.compile(r"^code_([1-9]\d*)\s*=\s*(\d+)$")

# 16 hits per inner code resolve DNL to 1/16 LSB
MIN_HITS = 16


def read_codes(text, bits=10, count=None):
    """The codes of a record of `code_N = C` lines, in the order of N.

    Any other non-empty line, a repeated or missing N, a value that is not a code of the converter,
    or a last line without its newline makes the record unreadable. With `count`, the record must
    hold exactly that many conversions.
    """
    if text and not text.endswith("\n"):
        raise ValueError(f"the last line has no newline, so the record was cut: {text.splitlines()[-1]!r}")

    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = CODE_LINE.match(line.strip())
        if not match:
            raise ValueError(f"line {number}: not a code: {line!r}")
        index, value = int(match[1]), int(match[2])
        if index in found:
            raise ValueError(f"line {number}: code_{index} twice")
        if value >= 2**bits:
            raise ValueError(f"line {number}: {value} is no {bits}-bit code")
        found[index] = value

    if not found:
        raise ValueError("the record holds no code")
    missing = sorted(set(range(1, max(found) + 1)) - set(found))
    if missing:
        raise ValueError(f"the record skips {len(missing)} conversions, the first is code_{missing[0]}")
    if count is not None and len(found) != count:
        raise ValueError(f"the record holds {len(found)} conversions, not {count}")
    return [found[index] for index in range(1, len(found) + 1)]


def read_record(path, bits=10, count=None):
    """read_codes on a file, where a missing file is an unreadable record as well."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no record")
    try:
        return read_codes(path.read_text(), bits, count)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None


def histogram_linearity(codes, bits=10):
    """DNL and INL in LSB from the code histogram of a slow ramp overranged at both ends.

    Element i belongs to code i + 1, because the end codes collect the overrange and are left out.
    The LSB is the mean width of the inner codes, so the line runs through the first and the last
    transition (end-point fit). INL of a code is the error of its centre against that line.
    """
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size == 0:
        raise ValueError("no codes")
    if not np.issubdtype(codes.dtype, np.integer):
        if not np.all(np.isfinite(codes)) or np.any(codes != np.round(codes)):
            raise ValueError("codes must be whole numbers")
        codes = codes.astype(int)
    if codes.min() < 0 or codes.max() >= 2**bits:
        raise ValueError(f"codes outside 0 to {2**bits - 1}")

    hits = np.bincount(codes, minlength=2**bits).astype(float)
    if hits[0] == 0 or hits[-1] == 0:
        raise ValueError("the ramp does not reach both end codes, so the inner codes are not all covered")
    hits = hits[1:-1]
    if hits.mean() < MIN_HITS:
        raise ValueError(f"{hits.mean():.1f} hits per inner code, at least {MIN_HITS} are needed")

    dnl = hits / hits.mean() - 1
    inl = np.cumsum(dnl) - dnl / 2
    return dnl, inl


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float).ravel()
    if values.size == 0:
        raise ValueError("no values")
    if not np.all(np.isfinite(values)):
        raise ValueError("a value is not a number")
    return float(values[np.argmax(np.abs(values))])


def spectrum(codes):
    """One-sided power per FFT bin of a coherent record, DC removed.

    A sine of amplitude A (in codes) reads A**2 / 2 in its bin.
    """
    samples = np.asarray(codes, dtype=float).ravel()
    if samples.size < 64:
        raise ValueError(f"{samples.size} samples are too few for a spectrum")
    if not np.all(np.isfinite(samples)):
        raise ValueError("a sample is not a number")

    power = np.abs(np.fft.rfft(samples - samples.mean())) ** 2 / samples.size**2
    # every bin but DC and the Nyquist bin stands for a pair of frequencies
    power[1:(samples.size + 1) // 2] *= 2
    power[0] = 0
    return power


def spectrum_dbfs(codes, bits=10):
    """The spectrum in dB against a full-scale sine, whose peak-to-peak amplitude is 2**bits codes."""
    full_scale = (2**bits / 2) ** 2 / 2
    with np.errstate(divide="ignore"):
        return 10 * np.log10(spectrum(codes) / full_scale)


def sndr_db(codes):
    """SNDR of a coherently sampled sine: the signal bin against every other bin but DC."""
    power = spectrum(codes)
    signal = int(np.argmax(power))
    if signal == 0:
        raise ValueError("the record is constant")
    if np.size(codes) % 2 == 0 and signal == power.size - 1:
        raise ValueError("the largest tone sits in the Nyquist bin, where a sine has no defined phase")
    rest = power.sum() - power[signal]
    if rest <= 0:
        raise ValueError("the record has no noise or distortion at all")
    return float(10 * np.log10(power[signal] / rest))
