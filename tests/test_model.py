import numpy as np
import pytest

from model import parameters, simulate

LSB = 0.8 / 1024
UNIT = 22.4e-15
CENTRES = [0, 1, 31, 32, 511, 512, 767, 992, 1022, 1023]


@pytest.fixture(scope="module")
def program(tmp_path_factory):
    return simulate.build(tmp_path_factory.mktemp("model"))


def ideal_array():
    array = {"c_top_topl": UNIT * 32 / 31}
    for line in parameters.LINES:
        array[f"c_top_{line}"] = 0.0
        array[f"c_topl_{line}"] = 0.0
    for bit in range(5, 10):
        array[f"c_top_bot{bit}"] = UNIT * 2 ** (bit - 5)
    for bit in range(5):
        array[f"c_topl_bot{bit}"] = UNIT * 2**bit
    array["c_topl_term"] = UNIT
    array["c_top_total"] = 31 * UNIT + array["c_top_topl"]
    array["c_topl_total"] = 32 * UNIT + array["c_top_topl"]
    return array


def test_ideal_model_converts_code_centres_exactly(program, tmp_path):
    codes = simulate.convert_points(program, tmp_path, [simulate.centre(code) for code in CENTRES])
    assert codes == CENTRES


def test_inputs_beyond_the_range_clip(program, tmp_path):
    assert simulate.convert_points(program, tmp_path, [0.0, 1.2]) == [0, 1023]


@pytest.mark.parametrize("offset_lsb, shift", [(1, 1), (-1, -1)])
def test_comparator_offset_moves_codes_by_its_sign(program, tmp_path, offset_lsb, shift):
    # the ideal array has an attenuation of exactly 1, so 1 LSB at top is 1 LSB at the input
    path = tmp_path / "parameters.txt"
    parameters.write_parameters(path, {"comparator_offset": offset_lsb * LSB})
    inner = [31, 32, 511, 512, 767]
    codes = simulate.convert_points(program, tmp_path, [simulate.centre(code) for code in inner], path)
    assert codes == [code + shift for code in inner]


def test_heavy_msb_widens_midscale_by_its_excess(program, tmp_path):
    array = ideal_array()
    array["c_top_bot9"] *= 1 + 1.5 / 512
    array["c_top_total"] += array["c_top_bot9"] - 16 * UNIT
    path = tmp_path / "parameters.txt"
    parameters.write_parameters(path, array)
    weight = parameters.weights(array)
    edge = 0.8 * weight[9] / weight.sum() / LSB
    assert edge == pytest.approx(512 + 0.75, abs=0.01)
    codes = simulate.convert_points(program, tmp_path, [0.1 + 512.6 * LSB, 0.1 + 512.9 * LSB], path)
    assert codes == [511, 512]


def test_unknown_parameter_fails_the_run(program, tmp_path):
    path = tmp_path / "parameters.txt"
    path.write_text("c_top_bot10 = 1e-15\n")
    with pytest.raises(simulate.ModelRunError):
        simulate.convert_points(program, tmp_path, [0.5], path)


def test_garbled_parameter_line_fails_the_run(program, tmp_path):
    path = tmp_path / "parameters.txt"
    path.write_text("c_top_total 1e-15\n")
    with pytest.raises(simulate.ModelRunError):
        simulate.convert_points(program, tmp_path, [0.5], path)


def test_ideal_weights_are_binary():
    array = ideal_array()
    weight = parameters.weights(array)
    assert weight.sum() == pytest.approx(1.0)
    assert weight * 1024 == pytest.approx([1, 2, 4, 8, 16, 32, 64, 128, 256, 512, 1])
    figures = parameters.array_figures(array)
    assert figures["msb_half_lsb"] == pytest.approx(992)
    assert figures["lsb_half_error_lsb"] == pytest.approx(0, abs=1e-9)


def synthetic_tracking(path, lag_at_centre, lag_per_x):
    time = np.arange(0, 2.6e-6, 1e-9)
    active = time >= parameters.SINE_START
    omega = 2 * np.pi / parameters.SINE_PERIOD
    source = 0.5 + np.where(active, 0.377 * np.sin(omega * (time - parameters.SINE_START)), 0)
    slope = np.where(active, 0.377 * omega * np.cos(omega * (time - parameters.SINE_START)), 0)
    lag = lag_at_centre + lag_per_x * (source - 0.5) / 0.4
    plate = source - lag * slope
    columns = [source, np.full_like(time, 0.55), np.full_like(time, 0.55)] + [plate] * 11
    table = np.column_stack([value for column in columns for value in (time, column)])
    np.savetxt(path, table)


def test_tracking_fit_recovers_a_lag_that_moves_with_the_input(tmp_path):
    path = tmp_path / "tracking.txt"
    synthetic_tracking(path, 2e-9, 0.5e-9)
    lag, summary = parameters.tracking_fit(path, ideal_array())
    assert lag["lag_0"] == pytest.approx(-2e-9, rel=0.02)
    assert lag["lag_1"] == pytest.approx(-0.5e-9, rel=0.05)
    assert summary["tracking_delay_ns"] == pytest.approx(2.0, rel=0.02)
    assert summary["tracking_distortion_lsb"] > 0.05


def test_tracking_fit_refuses_a_short_record(tmp_path):
    path = tmp_path / "tracking.txt"
    path.write_text("0 0.5 0 0.55\n")
    with pytest.raises(parameters.BlockRunError):
        parameters.tracking_fit(path, ideal_array())


def test_missing_figure_fails():
    with pytest.raises(parameters.BlockRunError):
        parameters.need(parameters.figures("c_top_total = 8e-13\n"), ["c_top_total", "c_top_topl"], "array")


def test_faulted_log_is_refused(tmp_path):
    corner = type("Corner", (), {"folder": tmp_path})()
    with pytest.raises(parameters.BlockRunError):
        parameters.run_deck("broken", "broken deck\n.control\nfoo\n.endc\n.end\n", corner)


def test_flatten_writes_includes_out(tmp_path):
    (tmp_path / "inner.spice").write_text("r1 a b 1k\n")
    (tmp_path / "outer.sp").write_text("title\n.include inner.spice\n.end\n")
    text = parameters.flatten(tmp_path / "outer.sp")
    assert "r1 a b 1k" in text
    with pytest.raises(FileNotFoundError):
        (tmp_path / "outer.sp").write_text("title\n.include missing.spice\n.end\n")
        parameters.flatten(tmp_path / "outer.sp")
