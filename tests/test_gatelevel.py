import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests/cases/two_nets.spef"

spec = importlib.util.spec_from_file_location("gatelevel", ROOT / "rtl/gatelevel.py")
gatelevel = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gatelevel)


def test_loads_are_named_and_scaled():
    loads = gatelevel.wire_loads(CASE)
    assert loads == pytest.approx({"_000_": 2e-15, "state[1]": 0.5e-15, "code[3]": 10e-15})


def test_femtofarad_unit(tmp_path):
    spef = tmp_path / "ff.spef"
    spef.write_text(CASE.read_text().replace("*C_UNIT 1 PF", "*C_UNIT 1 FF"))
    assert gatelevel.wire_loads(spef)["_000_"] == pytest.approx(2e-18)


@pytest.mark.parametrize("old, new", [("*C_UNIT 1 PF\n", ""), ("*1 _000_\n", ""), ("*D_NET *2 0.0005", "*D_NET *2")])
def test_garbled_spef_fails(tmp_path, old, new):
    spef = tmp_path / "garbled.spef"
    spef.write_text(CASE.read_text().replace(old, new))
    with pytest.raises(SystemExit):
        gatelevel.wire_loads(spef)


def test_missing_spef_fails(tmp_path):
    with pytest.raises(OSError):
        gatelevel.wire_loads(tmp_path / "none.spef")


def test_bus_bits_follow_the_offset():
    module = {"netnames": {"code": {"bits": [8, 9, 10], "offset": 2}, "state[1]": {"bits": [4]}}}
    assert gatelevel.bus_bits(module) == {"code[2]": 8, "code[3]": 9, "code[4]": 10, "state[1]": 4}
