import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import sim  # noqa: E402


@pytest.fixture(autouse=True)
def kit_root(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))


def lib_lines(text):
    return [line.split()[-1] for line in text.splitlines() if line.startswith(".lib")]


def test_corner_keeps_its_own_passives():
    assert lib_lines(sim.hand_header("slow")) == ["mos_ss", "res_wcs", "cap_wcs"]
    assert lib_lines(sim.hand_header("fast")) == ["mos_ff", "res_bcs", "cap_bcs"]


def test_passives_crossed_against_transistors():
    assert lib_lines(sim.hand_header("slow", res="bcs", cap="bcs")) == ["mos_ss", "res_bcs", "cap_bcs"]
    assert lib_lines(sim.hand_header("fast", res="wcs", cap="typ")) == ["mos_ff", "res_wcs", "cap_typ"]


def test_supply_and_temperature_override():
    text = sim.hand_header("fast", vdd=1.14, temp=125)
    assert ".temp 125" in text
    assert ".param vdd=1.14" in text


def test_unknown_passive_corner_fails():
    with pytest.raises(sim.SimError):
        sim.hand_header("tt", res="nokit")
    with pytest.raises(sim.SimError):
        sim.hand_header("tt", cap="")
