import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import row_balance  # noqa: E402

EVEN = CASES / "row_balance_even.spice"
LEAN = CASES / "row_balance_lean.spice"


def run(capsys, path, amplifiers=2):
    code = row_balance.main([str(path), "--amplifiers", str(amplifiers)])
    captured = capsys.readouterr()
    rows = {}
    figures = {}
    for line in captured.out.splitlines():
        fields = line.split()
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
        elif fields and fields[0].isdigit():
            rows[int(fields[0])] = [float(field) for field in fields[1:]]
    return code, rows, figures, captured.err


def edited(tmp_path, source, old, new):
    text = source.read_text()
    assert old in text
    path = tmp_path / "case.spice"
    path.write_text(text.replace(old, new))
    return path


def swap_amplifiers(tmp_path, source):
    # amplifier 0 becomes 1 and 1 becomes 0
    text = re.sub(r"\b(DLB?|xsa)([01])", lambda match: match.group(1) + str(1 - int(match.group(2))),
                  source.read_text())
    path = tmp_path / "swapped.spice"
    path.write_text(text)
    return path


# known answers

def test_even_row(capsys):
    code, rows, figures, _ = run(capsys, EVEN)
    assert code == 0
    # C(DL), C(DLB), DLB-DL, VS-DL, VS-DLB, diff, ENSAI-VS, ENSAI-ENSAII, DL-DLB
    assert rows[0] == pytest.approx([9.8, 9.83, 0.03, 1.2, 1.21, 0.01, 2.0, 1.6, 4.6], abs=5e-4)
    # the second amplifier's values carry SPICE suffixes (4.01f, 3300a)
    assert rows[1] == pytest.approx([9.8, 9.79, -0.01, 1.19, 1.2, 0.01, 2.1, 1.5, 4.6], abs=5e-4)
    assert figures["worst_latch_diff_ff"] == pytest.approx(0.03, abs=5e-4)
    assert figures["worst_latch_amplifier"] == 0


def test_lean_row_fails_with_its_sign(capsys):
    code, rows, figures, error = run(capsys, LEAN)
    assert code == 1
    assert rows[0][2] == pytest.approx(0.06, abs=5e-4)
    assert figures["worst_latch_diff_ff"] == pytest.approx(-0.09, abs=5e-4)
    assert figures["worst_vs_diff_ff"] == pytest.approx(-0.025, abs=5e-4)
    assert "lean" in error


@pytest.mark.parametrize("swapped", [False, True])
def test_worst_amplifier_in_either_order(tmp_path, capsys, swapped):
    path = swap_amplifiers(tmp_path, LEAN) if swapped else LEAN
    code, _, figures, _ = run(capsys, path)
    worst = 0 if swapped else 1
    assert code == 1
    assert figures["worst_latch_amplifier"] == worst
    assert figures["worst_vs_amplifier"] == worst
    assert figures["worst_latch_diff_ff"] == pytest.approx(-0.09, abs=5e-4)


# each tolerance on its own, with a lean under twice the tolerance

def test_latch_lean_alone_fails(tmp_path, capsys):
    code, rows, _, _ = run(capsys, edited(tmp_path, EVEN, "Cw3 DLB0 VSS 4.02e-15", "Cw3 DLB0 VSS 4.08e-15"))
    assert code == 1
    assert rows[0][2] == pytest.approx(0.09, abs=5e-4)
    assert rows[0][5] == pytest.approx(0.01, abs=5e-4)


def test_vs_lean_alone_fails(tmp_path, capsys):
    text = EVEN.read_text().replace("Cw3 DLB0 VSS 4.02e-15", "Cw3 DLB0 VSS 3.995e-15")
    path = tmp_path / "source.spice"
    path.write_text(text)
    code, rows, _, _ = run(capsys, edited(tmp_path, path, "Cw4 DLB0 xsa0_vs 1.21e-15", "Cw4 DLB0 xsa0_vs 1.235e-15"))
    assert code == 1
    assert rows[0][2] == pytest.approx(0.03, abs=5e-4)
    assert rows[0][5] == pytest.approx(0.035, abs=5e-4)


# inputs that cannot be judged

def test_missing_net(tmp_path, capsys):
    lines = [line for line in EVEN.read_text().splitlines() if "xsa1_vs" not in line]
    path = tmp_path / "case.spice"
    path.write_text("\n".join(lines) + "\n")
    code, _, _, error = run(capsys, path)
    assert code == 2
    assert "xsa1_vs" in error


def test_missing_amplifier(capsys):
    code, _, _, error = run(capsys, EVEN, amplifiers=3)
    assert code == 2
    assert "amplifier 2" in error


@pytest.mark.parametrize("garbled", [
    "Cw3 DLB0 VSS 4.02e-15x",
    "Cw3 DLB0 VSS",
    "Cw3 DLB0 VSS 4.02e-15 4.02e-15",
    "DLB0 VSS 4.02e-15",
    "Cw3 DLB0 VSS -4.02e-15",
])
def test_garbled_line(tmp_path, capsys, garbled):
    code, _, _, error = run(capsys, edited(tmp_path, EVEN, "Cw3 DLB0 VSS 4.02e-15", garbled))
    assert code == 2
    assert "case.spice" in error


def test_missing_or_empty_file(tmp_path, capsys):
    code, _, _, _ = run(capsys, tmp_path / "absent.spice")
    assert code == 2
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing extracted\n")
    code, _, _, error = run(capsys, empty)
    assert code == 2
    assert "no capacitors" in error
