"""Tests of the minimum-period bisection with a stand-in for the read runs."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import min_period  # noqa: E402


@pytest.mark.parametrize("figures, passed", [
    ({"bit_errors": 0, "split_mv": 80.0}, True),
    ({"bit_errors": 0, "split_mv": 79.9}, False),
    ({"bit_errors": 8, "split_mv": 150.0}, False),
    ({"bit_errors": 0}, False),
    ({}, False),
])
def test_judge(figures, passed):
    assert min_period.judge(figures) is passed


def test_figures_are_read_from_the_post(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("read  0  word  0  row  0  DOUT 0x55  expected 0x55  wrong bits 0\n"
                    "bit_errors = 0\naccess_ns = 3.06\nsplit_mv = 163.2\nenergy_pj = 2.4\n")
    assert min_period.read_figures(path) == {"bit_errors": 0, "access_ns": 3.06, "split_mv": 163.2}


def test_garbled_figure_fails(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("bit_errors = none\n")
    with pytest.raises(ValueError):
        min_period.read_figures(path)


@pytest.mark.parametrize("speed, least", [(1, 5.3), (0, 13.1)])
def test_bisection_closes_on_the_least_period(monkeypatch, speed, least):
    def fake_run(corner, mode, temp, period, root):
        passed = period >= least
        figures = {"bit_errors": 0 if passed else 8, "split_mv": 150.0}
        return {"period": period, "figures": figures, "passed": passed, "log": "", "note": ""}

    monkeypatch.setattr(min_period, "run", fake_run)
    result = min_period.bisect("ss_cold", speed, -40, 5, "unused")
    low, high = min_period.BOUNDS[speed]
    step = (high - low) / 2 ** 5
    assert result["failing"] < least <= result["period"]
    assert result["period"] - result["failing"] == pytest.approx(step, abs=0.02)
    assert len(result["runs"]) == 5


def test_a_run_with_no_figures_fails(monkeypatch):
    def fake_run(corner, mode, temp, period, root):
        return {"period": period, "figures": {}, "passed": min_period.judge({}), "log": "", "note": "failed"}

    monkeypatch.setattr(min_period, "run", fake_run)
    result = min_period.bisect("sf_cold", 1, -40, 3, "unused")
    assert result["period"] == min_period.BOUNDS[1][1]


def test_main_fails_when_a_run_leaves_no_figures(monkeypatch, tmp_path, capsys):
    def fake_run(corner, mode, temp, period, root):
        return {"period": period, "figures": {}, "passed": False, "log": "run.log", "note": "no figures"}

    monkeypatch.setattr(min_period, "run", fake_run)
    assert min_period.main(["--steps", "2", "-j", "1", "--out", str(tmp_path)]) != 0
    assert "no figures" in capsys.readouterr().out


def test_main_passes_when_every_run_has_figures(monkeypatch, tmp_path):
    def fake_run(corner, mode, temp, period, root):
        figures = {"bit_errors": 0, "split_mv": 150.0, "access_ns": 3.0}
        return {"period": period, "figures": figures, "passed": True, "log": "run.log", "note": ""}

    monkeypatch.setattr(min_period, "run", fake_run)
    assert min_period.main(["--steps", "2", "-j", "1", "--out", str(tmp_path)]) == 0


def test_one_case_runs_alone(monkeypatch, tmp_path, capsys):
    seen = []

    def fake_run(corner, mode, temp, period, root):
        seen.append((corner, mode, temp))
        figures = {"bit_errors": 0, "split_mv": 150.0, "access_ns": 3.0}
        return {"period": period, "figures": figures, "passed": True, "log": "run.log", "note": ""}

    monkeypatch.setattr(min_period, "run", fake_run)
    assert min_period.main(["--steps", "2", "--case", "ss_cold,1,125", "--out", str(tmp_path)]) == 0
    assert set(seen) == {("ss_cold", 1, 125)}
    assert "ss_cold at 125 C, fast mode" in capsys.readouterr().out


@pytest.mark.parametrize("text", ["ss_cold,2,125", "ss_cold,1", "ss_cold,1,hot", ""])
def test_a_garbled_case_fails(text):
    with pytest.raises(SystemExit):
        min_period.main(["--case", text])
