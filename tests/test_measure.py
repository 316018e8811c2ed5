import numpy as np
import pytest

from coolsar.measure import histogram_linearity, read_codes, sndr_db, worst

BITS = 10


def quantise(volts, edges):
    return np.searchsorted(edges, volts, side="right")


def ideal_edges():
    return np.arange(1, 2**BITS, dtype=float)


def ramp(hits_per_code=16):
    return np.linspace(-1, 2**BITS + 1, (2**BITS + 2) * hits_per_code)


def test_ideal_ramp_is_linear():
    dnl, inl = histogram_linearity(quantise(ramp(), ideal_edges()))
    assert np.max(np.abs(dnl)) < 0.01
    assert np.max(np.abs(inl)) < 0.01


def test_wide_code_gives_its_dnl():
    edges = ideal_edges()
    edges[500:] += 0.5
    dnl, _ = histogram_linearity(quantise(ramp(64), edges))
    assert dnl[499] == pytest.approx(0.5, abs=0.03)
    assert worst(dnl) == pytest.approx(0.5, abs=0.03)


def test_missing_code_reads_minus_one():
    edges = ideal_edges()
    edges[300] = edges[299]
    dnl, _ = histogram_linearity(quantise(ramp(), edges))
    assert dnl[299] == pytest.approx(-1.0, abs=0.02)


def test_bow_gives_inl_with_sign():
    codes = np.arange(1, 2**BITS, dtype=float)
    edges = codes + 1.5 * np.sin(np.pi * codes / 2**BITS)
    _, inl = histogram_linearity(quantise(ramp(32), edges))
    assert worst(inl) == pytest.approx(1.5, abs=0.1)


def test_worst_keeps_sign_in_both_orders():
    assert worst([0.2, -0.7, 0.5]) == -0.7
    assert worst([0.7, -0.5, 0.2]) == 0.7
    assert worst([-0.5, 0.7]) == 0.7


def test_ideal_sine_sndr():
    samples, cycles = 4096, 1021
    phase = 2 * np.pi * cycles * np.arange(samples) / samples
    volts = 2**BITS / 2 + (2**BITS / 2) * 0.999 * np.sin(phase)
    codes = np.clip(np.floor(volts), 0, 2**BITS - 1)
    assert sndr_db(codes) == pytest.approx(6.02 * BITS + 1.76, abs=0.3)


def test_noise_lowers_sndr_by_the_expected_amount():
    samples, cycles = 4096, 1021
    phase = 2 * np.pi * cycles * np.arange(samples) / samples
    noise = np.random.default_rng(7).normal(0, 1.0, samples)
    volts = 512 + 511 * np.sin(phase) + noise
    expected = 10 * np.log10((511**2 / 2) / (1 / 12 + 1.0))
    assert sndr_db(np.floor(volts)) == pytest.approx(expected, abs=0.3)


def test_codes_in_order():
    assert read_codes("code_2 = 31\ncode_1 = 1\n\ncode_3 = 1022\n") == [1, 31, 1022]


@pytest.mark.parametrize("text", [
    "",
    "code_1 = 1\ncode_3 = 2\n",
    "code_1 = 1\ncode_1 = 2\n",
    "code_1 = 1024\n",
    "code_1 = 3.5\n",
    "code_1 = 1\nmax_error_lsb = 0\n",
    "code_1 = 1\ncode_2 = nan\n",
    "code_1 = 1\ncode_2 =\n",
])
def test_garbled_record_fails(text):
    with pytest.raises(ValueError):
        read_codes(text)


def test_short_ramp_fails():
    with pytest.raises(ValueError):
        histogram_linearity([1, 2, 3])


def test_out_of_range_codes_fail():
    with pytest.raises(ValueError):
        histogram_linearity(np.full(10000, 1024))
