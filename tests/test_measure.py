from pathlib import Path

import numpy as np
import pytest

from coolsar.measure import histogram_linearity, read_codes, read_record, sndr_db, spectrum_dbfs, worst

BITS = 10
LSB = 0.8 / 2**BITS
CASES = Path(__file__).parent / "cases"


# transfer curve in volts, ideal from 0.1 V, with the widths of the inner codes in LSB
def transitions(widths=None):
    if widths is None:
        widths = np.ones(2**BITS - 2)
    return 0.1 + LSB * (1 + np.concatenate([[0], np.cumsum(widths)]))


def convert(volts, edges):
    return np.searchsorted(edges, volts, side="right")


def ramp(hits_per_code=200):
    return np.linspace(0.1 - 2 * LSB, 0.9 + 2 * LSB, (2**BITS + 4) * hits_per_code)


def sine(samples, cycles, amplitude):
    return 512 + amplitude * np.sin(2 * np.pi * cycles * np.arange(samples) / samples)


FULL = 512 * 10 ** (-0.5 / 20)


# ramps
def test_ideal_curve_matches_the_code_formula():
    centres = 0.1 + (np.arange(2**BITS) + 0.5) * LSB
    assert list(convert(centres, transitions())) == list(range(2**BITS))


def test_ideal_ramp_is_linear():
    dnl, inl = histogram_linearity(convert(ramp(), transitions()))
    assert dnl.size == inl.size == 2**BITS - 2
    assert np.max(np.abs(dnl)) < 0.01
    assert np.max(np.abs(inl)) < 0.01


@pytest.mark.parametrize("wide, narrow, sign", [(300, 700, 1), (700, 300, -1)])
def test_wide_and_narrow_code(wide, narrow, sign):
    widths = np.ones(2**BITS - 2)
    widths[wide - 1] = 1.5
    widths[narrow - 1] = 0.5
    dnl, inl = histogram_linearity(convert(ramp(), transitions(widths)))

    assert dnl[wide - 1] == pytest.approx(0.5, abs=0.02)
    assert dnl[narrow - 1] == pytest.approx(-0.5, abs=0.02)
    others = np.delete(dnl, [wide - 1, narrow - 1])
    assert np.max(np.abs(others)) < 0.02

    low, high = sorted([wide, narrow])
    assert inl[low - 1] == pytest.approx(sign * 0.25, abs=0.02)
    assert inl[high - 1] == pytest.approx(sign * 0.25, abs=0.02)
    assert np.all(np.abs(inl[low:high - 1] - sign * 0.5) < 0.02)
    assert np.max(np.abs(inl[:low - 1])) < 0.02
    assert np.max(np.abs(inl[high:])) < 0.02
    assert worst(inl) == pytest.approx(sign * 0.5, abs=0.02)


@pytest.mark.parametrize("wide", [1, 100])
def test_single_wide_code_is_measured_between_the_end_points(wide):
    widths = np.ones(2**BITS - 2)
    widths[wide - 1] = 1.5
    _, inl = histogram_linearity(convert(ramp(), transitions(widths)))

    # the line through the first and last transitions is 0.5 LSB steeper than ideal
    code = np.arange(1, 2**BITS - 1)
    expected = np.where(code > wide, 0.5, 0.0) + np.where(code == wide, 0.25, 0.0) - 0.5 * (code - 0.5) / 1022
    assert np.max(np.abs(inl - expected)) < 0.02
    assert inl[wide - 1] == pytest.approx(0.25, abs=0.05)
    assert inl[wide] == pytest.approx(0.5, abs=0.05)
    assert inl[-1] == pytest.approx(0.0, abs=0.02)


def test_missing_code_reads_minus_one():
    widths = np.ones(2**BITS - 2)
    widths[299] = 0
    widths[300] = 2
    dnl, _ = histogram_linearity(convert(ramp(), transitions(widths)))
    assert dnl[299] == -1
    assert dnl[300] == pytest.approx(1.0, abs=0.02)


def test_bow_gives_inl_with_sign():
    code = np.arange(1, 2**BITS - 1)
    bow = 1.5 * np.sin(np.pi * (code - 0.5) / 1022)
    widths = 1 + np.diff(np.concatenate([[0], bow]))
    _, inl = histogram_linearity(convert(ramp(), transitions(widths)))
    assert worst(inl) == pytest.approx(1.5, abs=0.02)
    assert inl[255] == pytest.approx(1.5 * np.sin(np.pi / 4), abs=0.02)


def test_ramp_short_of_an_end_code_fails():
    edges = transitions()
    with pytest.raises(ValueError):
        histogram_linearity(convert(np.linspace(0.1 + 1.5 * LSB, 0.9 + 2 * LSB, 200000), edges))
    with pytest.raises(ValueError):
        histogram_linearity(convert(np.linspace(0.1 - 2 * LSB, 0.9 - 1.5 * LSB, 200000), edges))


def test_sparse_ramp_fails():
    with pytest.raises(ValueError):
        histogram_linearity(convert(ramp(8), transitions()))


@pytest.mark.parametrize("codes", [[], [0, 1024, 1], [0, -1, 1023], [0.0, 1.5, 1023.0], [0.0, np.nan, 1023.0]])
def test_bad_codes_fail(codes):
    with pytest.raises(ValueError):
        histogram_linearity(codes)


# worst value
@pytest.mark.parametrize("values, expected", [
    ([0.3, -0.8], -0.8),
    ([-0.8, 0.3], -0.8),
    ([-0.3, 0.8], 0.8),
    ([0.8, -0.3], 0.8),
    ([0.1, -0.6, 0.5], -0.6),
    ([0.5, -0.6, 0.1], -0.6),
])
def test_worst_keeps_sign_in_both_orders(values, expected):
    assert worst(values) == expected


@pytest.mark.parametrize("wide, narrow, expected", [(1.6, 0.2, -0.8), (1.8, 0.4, 0.8)])
@pytest.mark.parametrize("first", ["wide", "narrow"])
def test_worst_dnl_in_both_orders(wide, narrow, expected, first):
    widths = np.ones(2**BITS - 2)
    places = (200, 800) if first == "wide" else (800, 200)
    widths[places[0]] = wide
    widths[places[1]] = narrow
    widths[500] += 2 - wide - narrow
    dnl, _ = histogram_linearity(convert(ramp(), transitions(widths)))
    assert worst(dnl) == pytest.approx(expected, abs=0.02)


@pytest.mark.parametrize("values", [[], [0.1, np.nan], [np.inf, 0.1]])
def test_worst_of_nothing_fails(values):
    with pytest.raises(ValueError):
        worst(values)


# sines
def test_harmonic_sets_sndr():
    samples, cycles = 1024, 479
    values = sine(samples, cycles, FULL) + FULL * 1e-3 * np.sin(2 * np.pi * 3 * cycles * np.arange(samples) / samples)
    assert sndr_db(values) == pytest.approx(60.0, abs=0.01)


def test_tone_in_the_nyquist_bin_counts_once():
    samples, cycles = 1024, 479
    values = sine(samples, cycles, FULL) + FULL * 1e-3 * (-1.0) ** np.arange(samples)
    assert sndr_db(values) == pytest.approx(60.0 - 10 * np.log10(2), abs=0.01)


def test_ideal_quantiser_sndr():
    codes = np.floor(sine(8192, 4093, FULL))
    assert sndr_db(codes) == pytest.approx(6.02 * BITS + 1.76 - 0.5, abs=0.1)


@pytest.mark.parametrize("scale, loss", [(1.0, 0.0), (0.5, 20 * np.log10(2))])
def test_noise_sets_sndr(scale, loss):
    samples, sigma = 8192, 1.0
    noise = np.random.default_rng(7).normal(0, sigma, samples)
    codes = np.floor(sine(samples, 4093, scale * FULL) + noise)
    expected = 10 * np.log10((FULL**2 / 2) / (1 / 12 + sigma**2))
    assert sndr_db(codes) == pytest.approx(expected - loss, abs=0.2)
    if scale != 1:
        assert sndr_db(codes) != pytest.approx(expected, abs=1)


@pytest.mark.parametrize("scale, level", [(1.0, -0.5), (0.5, -0.5 - 20 * np.log10(2))])
def test_signal_level_in_dbfs(scale, level):
    power = spectrum_dbfs(np.floor(sine(1024, 479, scale * FULL)))
    assert power[479] == pytest.approx(level, abs=0.02)
    assert np.argmax(power) == 479


def test_sine_without_a_tone_fails():
    with pytest.raises(ValueError):
        sndr_db(np.full(1024, 512))
    with pytest.raises(ValueError):
        sndr_db(512 + 100 * (-1.0) ** np.arange(1024))
    with pytest.raises(ValueError):
        sndr_db(sine(32, 5, FULL))


# records
def test_good_record():
    assert read_record(CASES / "record_good.txt") == [0, 1023, 31, 160, 512, 864, 992, 511]
    assert read_record(CASES / "record_good.txt", count=8)[-1] == 511


def test_codes_in_the_order_of_n():
    assert read_codes("code_2 = 31\ncode_1 = 1\n\ncode_3 = 1022\n") == [1, 31, 1022]


@pytest.mark.parametrize("name", ["record_garbled.txt", "record_truncated.txt", "record_gap.txt",
                                  "record_empty.txt", "record_missing.txt"])
def test_bad_record_fails(name):
    with pytest.raises(ValueError):
        read_record(CASES / name)


def test_record_cut_at_a_line_fails_on_its_count():
    with pytest.raises(ValueError):
        read_record(CASES / "record_good.txt", count=9)


@pytest.mark.parametrize("text", [
    "",
    "\n\n",
    "code_1 = 1\ncode_3 = 2\n",
    "code_2 = 1\ncode_3 = 2\n",
    "code_0 = 5\ncode_1 = 1\n",
    "code_1 = 1\ncode_1 = 2\n",
    "code_1 = 1024\n",
    "code_1 = -1\n",
    "code_1 = 3.5\n",
    "code_1 = 3.0\n",
    "code_1 = 1e2\n",
    "code_1 = 1\nmax_error_lsb = 0\n",
    "code_1 = 1\ncode_2 = nan\n",
    "code_1 = 1\ncode_2 = inf\n",
    "code_1 = 1\ncode_2 =\n",
    "code_1 = 1\ncode_2 = 1023",
])
def test_garbled_text_fails(text):
    with pytest.raises(ValueError):
        read_codes(text)


def test_narrower_code_width_fails():
    with pytest.raises(ValueError):
        read_codes("code_1 = 300\n", bits=8)
