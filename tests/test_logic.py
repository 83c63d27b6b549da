import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import logic  # noqa: E402


def test_known_answer():
    text = "gain trim at N = 12: code 3\nchecks = 180\nfailures = 2\n"
    assert logic.bench_figures(text, ["checks", "failures"]) == {"checks": 180, "failures": 2}


def test_last_value_wins():
    text = "failures = 0\nchecks = 5\nfailures = 3\n"
    assert logic.bench_figures(text, ["failures"]) == {"failures": 3}
    text = "failures = 3\nchecks = 5\nfailures = 0\n"
    assert logic.bench_figures(text, ["failures"]) == {"failures": 0}


def test_missing_figure_fails():
    with pytest.raises(logic.LogicError):
        logic.bench_figures("checks = 180\n", ["checks", "failures"])
    with pytest.raises(logic.LogicError):
        logic.bench_figures("", ["reset_unknown_outputs"])


def test_garbled_figure_fails():
    with pytest.raises(logic.LogicError):
        logic.bench_figures("checks = 180\nfailures = x\n", ["checks", "failures"])
