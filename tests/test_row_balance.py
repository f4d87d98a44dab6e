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
MIRROR = CASES / "row_balance_mirror.spice"


class Result:
    def __init__(self, code, out, error):
        self.code = code
        self.error = error
        self.rows = {}
        self.figures = {}
        self.mirrors = {}
        self.worst_pair = None
        lines = out.splitlines()
        for line in lines:
            fields = line.split()
            if " = " in line:
                name, value = line.split(" = ")
                self.figures[name] = float(value)
            elif line.startswith("worst_mirror_pair: "):
                self.worst_pair = line.split(": ", 1)[1].split(",")[0]
            elif fields and fields[0].isdigit():
                self.rows[int(fields[0])] = [float(field) for field in fields[1:]]

        # mirror table: pair names in 20 columns, then 9 per amplifier
        heads = [number for number, line in enumerate(lines) if line.startswith("DL side / DLB side")]
        if heads:
            amplifiers = [int(field) for field in lines[heads[0]][20:].split()]
            for line in lines[heads[0] + 1:]:
                if line.startswith("worst_mirror"):
                    break
                for column, index in enumerate(amplifiers):
                    cell = line[20 + 9 * column:29 + 9 * column].strip()
                    if cell:
                        self.mirrors[(line[:20].strip(), index)] = float(cell.rstrip("*"))


def run(capsys, path, amplifiers=2):
    code = row_balance.main([str(path), "--amplifiers", str(amplifiers)])
    captured = capsys.readouterr()
    return Result(code, captured.out, captured.err)


def edited(tmp_path, source, *changes):
    text = source.read_text()
    for old, new in zip(changes[::2], changes[1::2]):
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / "case.spice"
    path.write_text(text)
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
    result = run(capsys, EVEN)
    assert result.code == 0
    # C(DL), C(DLB), DLB-DL, VS-DL, VS-DLB, diff, ENSAI-VS, ENSAI-ENSAII, DL-DLB
    assert result.rows[0] == pytest.approx([9.8, 9.83, 0.03, 1.2, 1.21, 0.01, 2.0, 1.6, 4.6], abs=5e-4)
    # the second amplifier's values carry SPICE suffixes (3.01f, 3300a)
    assert result.rows[1] == pytest.approx([9.8, 9.79, -0.01, 1.19, 1.2, 0.01, 2.1, 1.5, 4.6], abs=5e-4)
    assert result.figures["worst_latch_diff_ff"] == pytest.approx(0.03, abs=5e-4)
    assert result.figures["worst_latch_amplifier"] == 0


def test_lean_row_fails_with_its_sign(capsys):
    result = run(capsys, LEAN)
    assert result.code == 1
    assert result.rows[0][2] == pytest.approx(0.06, abs=5e-4)
    assert result.figures["worst_latch_diff_ff"] == pytest.approx(-0.09, abs=5e-4)
    assert result.figures["worst_vs_diff_ff"] == pytest.approx(-0.025, abs=5e-4)
    assert "lean" in result.error


@pytest.mark.parametrize("swapped", [False, True])
def test_worst_amplifier_in_either_order(tmp_path, capsys, swapped):
    path = swap_amplifiers(tmp_path, LEAN) if swapped else LEAN
    result = run(capsys, path)
    worst = 0 if swapped else 1
    assert result.code == 1
    assert result.figures["worst_latch_amplifier"] == worst
    assert result.figures["worst_vs_amplifier"] == worst
    assert result.figures["worst_latch_diff_ff"] == pytest.approx(-0.09, abs=5e-4)


def test_mirror_row(capsys):
    result = run(capsys, MIRROR, amplifiers=3)
    assert result.code == 0
    expected = {
        ("ENSAII", 1): -0.010, ("VSS", 1): -0.010, ("VDD", 1): 0.005, ("BL / BLB", 1): 0.010,
        ("BLB / BL", 1): 0.0, ("VS", 1): 0.0,
        # neighbours: amplifier 1 has both, the ends compare with a missing net
        ("DL+1 / DLB-1", 1): 0.006, ("DL-1 / DLB+1", 1): 0.006, ("DLB-1 / DL+1", 1): 0.0,
        ("DL+1 / DLB-1", 0): -0.010, ("DL-1 / DLB+1", 0): 0.016, ("DLB-1 / DL+1", 0): 0.012,
        ("DL+1 / DLB-1", 2): 0.016, ("DL-1 / DLB+1", 2): -0.010, ("DLB-1 / DL+1", 2): -0.012,
        ("ENSAI-1 / ENSAI+1", 0): 0.002, ("ENSAI-1 / ENSAI+1", 2): -0.002,
    }
    for key, value in expected.items():
        assert result.mirrors[key] == pytest.approx(value, abs=5e-4), key
    assert result.figures["worst_mirror_diff_ff"] == pytest.approx(0.016, abs=5e-4)
    assert result.figures["worst_mirror_amplifier"] == 0
    assert result.worst_pair == "DL-1 / DLB+1"


def test_mirror_pairs_keep_their_sides():
    _, mirrors = row_balance.measure(row_balance.read_capacitors(MIRROR), 3)
    entry = next(entry for entry in mirrors if entry["amplifier"] == 1 and entry["pair"] == "BL / BLB")
    assert (entry["dl_side"], entry["dlb_side"]) == ("bl1", "blb1")
    assert (entry["to_dl"], entry["to_dlb"]) == pytest.approx((0.40, 0.41), abs=5e-4)
    entry = next(entry for entry in mirrors if entry["amplifier"] == 0 and entry["pair"] == "DL-1 / DLB+1")
    assert (entry["dl_side"], entry["dlb_side"]) == ("none", "dlb1")
    assert entry["to_dlb"] == pytest.approx(0.016, abs=5e-4)


# a real lean fails, leaning either way

@pytest.mark.parametrize("old, new, diff", [
    ("C11 BL0 DL0 0.4e-15", "C11 BL0 DL0 0.38e-15", 0.030),
    ("C12 BLB0 DLB0 0.41e-15", "C12 BLB0 DLB0 0.37e-15", -0.030),
])
def test_mirror_pair_leans_either_way(tmp_path, capsys, old, new, diff):
    result = run(capsys, edited(tmp_path, MIRROR, old, new), amplifiers=3)
    assert result.code == 1
    assert result.mirrors[("BL / BLB", 0)] == pytest.approx(diff, abs=5e-4)
    assert result.figures["worst_mirror_diff_ff"] == pytest.approx(diff, abs=5e-4)
    assert result.figures["worst_mirror_amplifier"] == 0
    assert result.worst_pair == "BL / BLB"
    assert "amplifier 0: BL / BLB" in result.error


@pytest.mark.parametrize("swapped", [False, True])
def test_worst_mirror_amplifier_in_either_order(tmp_path, capsys, swapped):
    # ENSAII leans 0.03 fF in one end amplifier and 0.05 fF in the other
    leans = ["0.08e-15", "0.1e-15"]
    if swapped:
        leans.reverse()
    path = edited(tmp_path, MIRROR, "C9 DL0 xsa0_ensaii 0.06e-15", f"C9 DL0 xsa0_ensaii {leans[0]}",
                  "C51 DL2 xsa2_ensaii 0.06e-15", f"C51 DL2 xsa2_ensaii {leans[1]}")
    result = run(capsys, path, amplifiers=3)
    assert result.code == 1
    assert result.figures["worst_mirror_amplifier"] == (0 if swapped else 2)
    assert result.figures["worst_mirror_diff_ff"] == pytest.approx(-0.05, abs=5e-4)
    assert result.mirrors[("ENSAII", 0 if swapped else 2)] == pytest.approx(-0.05, abs=5e-4)
    assert result.mirrors[("ENSAII", 2 if swapped else 0)] == pytest.approx(-0.03, abs=5e-4)


@pytest.mark.parametrize("swapped", [False, True])
def test_worst_mirror_pair_in_either_order(tmp_path, capsys, swapped):
    # in amplifier 1, VDD leans 0.03 fF towards DLB and VSS 0.04 fF towards DL, or the other way round
    vdd, vss = ("2.03e-15", "1.23e-15") if swapped else ("2.04e-15", "1.22e-15")
    path = edited(tmp_path, MIRROR, "C23 DLB1 VDD 2.005e-15", f"C23 DLB1 VDD {vdd}",
                  "C24 DL1 VSS 1.2e-15", f"C24 DL1 VSS {vss}")
    result = run(capsys, path, amplifiers=3)
    assert result.code == 1
    assert result.figures["worst_mirror_amplifier"] == 1
    assert result.worst_pair == ("VSS" if swapped else "VDD")
    assert result.figures["worst_mirror_diff_ff"] == pytest.approx(-0.04 if swapped else 0.04, abs=5e-4)


# each tolerance on its own

def test_latch_lean_alone_fails(tmp_path, capsys):
    # 0.054 fF in all, spread so that no net leans beyond the mirror tolerance
    path = edited(tmp_path, EVEN, "Cw19 DLB0 VDD 1.01e-15", "Cw19 DLB0 VDD 1.019e-15\nCw26 DLB0 SAE_N 0.015e-15")
    result = run(capsys, path)
    assert result.code == 1
    assert result.rows[0][2] == pytest.approx(0.054, abs=5e-4)
    assert result.rows[0][5] == pytest.approx(0.01, abs=5e-4)
    assert abs(result.figures["worst_mirror_diff_ff"]) < row_balance.MIRROR_TOLERANCE_FF
    assert "DLB carries +0.054 fF more than DL" in result.error


def test_vs_lean_fails(tmp_path, capsys):
    path = edited(tmp_path, EVEN, "Cw3 DLB0 VSS 3.01e-15", "Cw3 DLB0 VSS 2.985e-15",
                  "Cw4 DLB0 xsa0_vs 1.21e-15", "Cw4 DLB0 xsa0_vs 1.235e-15")
    result = run(capsys, path)
    assert result.code == 1
    assert result.rows[0][2] == pytest.approx(0.03, abs=5e-4)
    assert result.rows[0][5] == pytest.approx(0.035, abs=5e-4)
    assert "VS couples +0.035 fF more to DLB" in result.error


def test_mirror_lean_alone_fails(tmp_path, capsys):
    # ENSAII leans 0.03 fF towards DL, and VDD and VSS take the total back
    path = edited(tmp_path, MIRROR, "C51 DL2 xsa2_ensaii 0.06e-15", "C51 DL2 xsa2_ensaii 0.08e-15",
                  "C44 DLB2 VDD 2.005e-15", "C44 DLB2 VDD 2.015e-15",
                  "C46 DLB2 VSS 1.19e-15", "C46 DLB2 VSS 1.2e-15")
    result = run(capsys, path, amplifiers=3)
    assert result.code == 1
    assert result.rows[2][2] == pytest.approx(-0.013, abs=5e-4)
    assert result.mirrors[("ENSAII", 2)] == pytest.approx(-0.03, abs=5e-4)
    assert "amplifier 2: ENSAII, xsa2_ensaii 0.080 fF to DL, xsa2_ensaii 0.050 fF to DLB" in result.error
    assert "amplifier 2: DLB carries" not in result.error


# inputs that cannot be judged

def test_missing_net(tmp_path, capsys):
    lines = [line for line in EVEN.read_text().splitlines() if "xsa1_vs" not in line]
    path = tmp_path / "case.spice"
    path.write_text("\n".join(lines) + "\n")
    result = run(capsys, path)
    assert result.code == 2
    assert "xsa1_vs" in result.error


def test_missing_bitline(tmp_path, capsys):
    lines = [line for line in MIRROR.read_text().splitlines() if " BLB1 " not in line]
    path = tmp_path / "case.spice"
    path.write_text("\n".join(lines) + "\n")
    result = run(capsys, path, amplifiers=3)
    assert result.code == 2
    assert "blb1" in result.error


def test_missing_mirror_inside_the_row(tmp_path, capsys):
    # xsa0_ensaib reaches DL1, and its mirror xsa2_ensaib is nowhere in the netlist
    path = edited(tmp_path, MIRROR, ".ends sa_row", "C90 DL1 xsa0_ensaib 0.003e-15\n.ends sa_row")
    result = run(capsys, path, amplifiers=3)
    assert result.code == 2
    assert "xsa2_ensaib" in result.error


def test_missing_amplifier(capsys):
    result = run(capsys, EVEN, amplifiers=3)
    assert result.code == 2
    assert "amplifier 2" in result.error


@pytest.mark.parametrize("garbled", [
    "Cw3 DLB0 VSS 3.01e-15x",
    "Cw3 DLB0 VSS",
    "Cw3 DLB0 VSS 3.01e-15 3.01e-15",
    "DLB0 VSS 3.01e-15",
    "Cw3 DLB0 VSS -3.01e-15",
])
def test_garbled_line(tmp_path, capsys, garbled):
    result = run(capsys, edited(tmp_path, EVEN, "Cw3 DLB0 VSS 3.01e-15", garbled))
    assert result.code == 2
    assert "case.spice" in result.error


@pytest.mark.parametrize("garbled", ["C9 DL0 xsa0_ensaii 0,06e-15", "C9 DL0 xsa0_ensaii 0.06e-15 C10"])
def test_garbled_line_in_mirror_case(tmp_path, capsys, garbled):
    result = run(capsys, edited(tmp_path, MIRROR, "C9 DL0 xsa0_ensaii 0.06e-15", garbled), amplifiers=3)
    assert result.code == 2
    assert "case.spice:14" in result.error


def test_missing_or_empty_file(tmp_path, capsys):
    result = run(capsys, tmp_path / "absent.spice")
    assert result.code == 2
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing extracted\n")
    result = run(capsys, empty)
    assert result.code == 2
    assert "no capacitors" in result.error
