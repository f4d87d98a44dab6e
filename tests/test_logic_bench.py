"""Parsing and failure paths of the logic bench runner."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import logic_bench  # noqa: E402

OUTPUT = """FAIL at 115.000 ns: RESET_N 0 at the rising edge, expected 1
checks = 995
failures = 3
"""


def test_known_output():
    assert logic_bench.figures(OUTPUT, ["checks", "failures"]) == {"checks": 995, "failures": 3}


def test_missing_line():
    with pytest.raises(logic_bench.BenchError, match="no reset_unknowns"):
        logic_bench.figures(OUTPUT, ["failures", "reset_unknowns"])


@pytest.mark.parametrize("value", ["x", "3.5", "-1", "1e3"])
def test_garbled_value(value):
    with pytest.raises(logic_bench.BenchError, match="not a count"):
        logic_bench.figures(f"failures = {value}\n", ["failures"])


def test_printed_twice():
    with pytest.raises(logic_bench.BenchError, match="twice"):
        logic_bench.figures(OUTPUT + "failures = 0\n", ["failures"])


def test_missing_tool():
    with pytest.raises(logic_bench.BenchError, match="not installed"):
        logic_bench.run(["nokit-vvp"])


def test_failed_command():
    with pytest.raises(logic_bench.BenchError, match="exited with 1"):
        logic_bench.run(["false"])


def test_bench_that_cannot_build_fails(monkeypatch, capsys):
    def broken(command):
        raise logic_bench.BenchError("make -s logic-build exited with 2")

    monkeypatch.setattr(logic_bench, "run", broken)
    assert logic_bench.main([]) == 1
    assert "failures" not in capsys.readouterr().out
