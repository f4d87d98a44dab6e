import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import layout_rules  # noqa: E402

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
TOPMETAL2 = (134, 0)

# a tied N+ area and a lone Metal1 square far from the cases, so that both checks have something to judge
FILLER = [
    (ACTIV, (-1000, -1000, -999, -999)),
    (ACTIV, (-1000, -997, -999, -996)),
    (PSD, (-1000.5, -997.5, -998.5, -995.5)),
    (METAL[1], (-1000, -990, -999.5, -989.5)),
]


def tie(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2)), (PSD, (x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2))]


def write(tmp_path, shapes, top="top", filler=True):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, box in shapes + (FILLER if filler else []):
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    path = tmp_path / "case.gds"
    layout.write(str(path))
    return str(path)


def run(capsys, path, top="top"):
    code = layout_rules.main([path, "--top", top])
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return code, figures


# LU.b

@pytest.mark.parametrize("distance, code, violations", [(19, 0, 0), (21, 1, 1)])
def test_tie_distance(tmp_path, capsys, distance, code, violations):
    # the far side of the N+ area sets the distance
    shapes = [(ACTIV, (0, 0, 1, 1))] + tie(distance, 0, distance + 1, 1)
    result, figures = run(capsys, write(tmp_path, shapes))
    assert result == code
    assert figures["LU.b.worst_um"] == pytest.approx(distance, abs=0.003)
    assert figures["LU.b.violations"] == violations


def test_diagonal_distance_is_euclidean(tmp_path, capsys):
    shapes = [(ACTIV, (0, 0, 1, 1))] + tie(13, 14, 14, 15)
    result, figures = run(capsys, write(tmp_path, shapes))
    assert result == 0
    assert figures["LU.b.worst_um"] == pytest.approx((13**2 + 14**2) ** 0.5, abs=0.003)


def test_every_part_of_a_long_area_counts(tmp_path, capsys):
    # the tie is close to one end only; the far end is 24 um away
    shapes = [(ACTIV, (0, 0, 25, 0.5))] + tie(-1, 0, -0.5, 0.5)
    result, figures = run(capsys, write(tmp_path, shapes))
    assert result == 1
    assert figures["LU.b.worst_um"] == pytest.approx(25.5, abs=0.003)
    assert figures["LU.b.worst_x_um"] > 20


@pytest.mark.parametrize("near_first", [True, False])
def test_worst_area_is_picked(tmp_path, capsys, near_first):
    near = (ACTIV, (0, 0, 1, 1))
    far = (ACTIV, (0, 14, 1, 15))
    shapes = ([near, far] if near_first else [far, near]) + tie(0, -5, 1, -4)
    result, figures = run(capsys, write(tmp_path, shapes))
    assert result == 0
    assert figures["LU.b.nplus_areas"] == 3
    assert figures["LU.b.worst_um"] == pytest.approx(19, abs=0.003)
    assert 14 <= figures["LU.b.worst_y_um"] <= 15


@pytest.mark.parametrize("inner, code", [(19, 0), (21, 1)])
def test_ring_around_the_area(tmp_path, capsys, inner, code):
    # the centre of the N+ square is the point farthest from the ring's inner edge
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    ring = db.DPolygon(db.DBox(-inner - 1, -inner - 1, inner + 2, inner + 2))
    ring.insert_hole(db.DBox(-inner, -inner, inner + 1, inner + 1))
    implant = db.DPolygon(db.DBox(-inner - 1.2, -inner - 1.2, inner + 2.2, inner + 2.2))
    implant.insert_hole(db.DBox(-inner + 0.2, -inner + 0.2, inner + 0.8, inner + 0.8))
    cell.shapes(layout.layer(*ACTIV)).insert(ring)
    cell.shapes(layout.layer(*PSD)).insert(implant)
    cell.shapes(layout.layer(*ACTIV)).insert(db.DBox(0, 0, 1, 1))
    cell.shapes(layout.layer(*METAL[1])).insert(db.DBox(0, 0, 1, 1))
    path = tmp_path / "ring.gds"
    layout.write(str(path))
    result, figures = run(capsys, str(path))
    assert result == code
    assert figures["LU.b.worst_um"] == pytest.approx(inner + 0.5, abs=0.003)


def test_nplus_in_nwell_is_not_counted(tmp_path, capsys):
    shapes = [(ACTIV, (0, 0, 1, 1)), (ACTIV, (40, 0, 41, 1)), (NWELL, (39, -1, 42, 2))] + tie(4, 0, 5, 1)
    result, figures = run(capsys, write(tmp_path, shapes))
    assert result == 0
    assert figures["LU.b.nplus_areas"] == 2
    assert figures["LU.b.worst_um"] == pytest.approx(4, abs=0.003)


def test_pplus_in_nwell_is_no_tie(tmp_path, capsys):
    shapes = [(ACTIV, (0, 0, 1, 1)), (NWELL, (2, -1, 6, 2))] + tie(3, 0, 4, 1) + tie(21, 0, 22, 1)
    result, figures = run(capsys, write(tmp_path, shapes))
    assert result == 1
    assert figures["LU.b.worst_um"] == pytest.approx(21, abs=0.003)


def test_no_tie_at_all(tmp_path, capsys):
    shapes = [(ACTIV, (0, 0, 1, 1)), (METAL[1], (0, 0, 1, 1))]
    result, figures = run(capsys, write(tmp_path, shapes, filler=False))
    assert result == 1
    assert figures["LU.b.worst_um"] == float("inf")
    assert figures["LU.b.violations"] == 1


# wide-metal spacing

def pair(level, width, gap, run, length=3.0, neighbour_width=0.2):
    """A wide line along x from 0 to length and a neighbour above it."""
    layer = METAL[level] if level else TOPMETAL2
    return [
        (layer, (0, 0, length, width)),
        (layer, (0, width + gap, run, width + gap + neighbour_width)),
    ]


@pytest.mark.parametrize("gap, code", [(0.21, 1), (0.23, 0)])
def test_metal1_wide(tmp_path, capsys, gap, code):
    result, figures = run(capsys, write(tmp_path, pair(1, 0.5, gap, 2.0)))
    assert result == code
    assert figures["M1.e.violations"] == code
    assert figures["M1.e.least_space_um"] == pytest.approx(gap, abs=0.0005)


@pytest.mark.parametrize("width, code", [(0.28, 0), (0.30, 0), (0.32, 1)])
def test_only_wide_lines_get_the_rule(tmp_path, capsys, width, code):
    result, figures = run(capsys, write(tmp_path, pair(1, width, 0.21, 2.0, neighbour_width=width)))
    assert result == code
    assert figures["M1.e.violations"] == code


@pytest.mark.parametrize("run_length, code", [(0.9, 0), (1.0, 0), (1.1, 1)])
def test_short_run_not_flagged(tmp_path, capsys, run_length, code):
    result, figures = run(capsys, write(tmp_path, pair(1, 0.5, 0.21, run_length)))
    assert result == code
    assert figures["M1.e.violations"] == code


@pytest.mark.parametrize("level", [2, 3, 4, 5])
@pytest.mark.parametrize("gap, code", [(0.23, 1), (0.25, 0)])
def test_upper_metal_wide(tmp_path, capsys, level, gap, code):
    result, figures = run(capsys, write(tmp_path, pair(level, 0.5, gap, 2.0)))
    assert result == code
    assert figures[f"M{level}.e.violations"] == code
    assert figures[f"M{level}.e.least_space_um"] == pytest.approx(gap, abs=0.0005)


def test_upper_metal_narrow_line(tmp_path, capsys):
    result, figures = run(capsys, write(tmp_path, pair(2, 0.38, 0.23, 2.0, neighbour_width=0.38)))
    assert result == 0
    assert figures["M2.e.wide_lines"] == 0


@pytest.mark.parametrize("gap, run_length, code", [(0.5, 12, 1), (0.65, 12, 0), (0.5, 9, 0)])
def test_very_wide_metal1(tmp_path, capsys, gap, run_length, code):
    shapes = pair(1, 12, gap, run_length, length=12, neighbour_width=0.3)
    result, figures = run(capsys, write(tmp_path, shapes))
    assert result == code
    assert figures["M1.f.violations"] == code
    assert figures["M1.e.violations"] == 0


def test_very_wide_metal3(tmp_path, capsys):
    result, figures = run(capsys, write(tmp_path, pair(3, 12, 0.5, 12, length=12, neighbour_width=0.3)))
    assert result == 1
    assert figures["M3.f.violations"] == 1
    assert figures["M3.e.violations"] == 0


@pytest.mark.parametrize("gap, code", [(4.9, 1), (5.0, 0)])
def test_topmetal2(tmp_path, capsys, gap, code):
    shapes = pair(0, 6, gap, 55, length=60, neighbour_width=2)
    result, figures = run(capsys, write(tmp_path, shapes))
    assert result == code
    assert figures["TM2.bR.violations"] == code
    assert figures["TM2.bR.least_space_um"] == pytest.approx(gap, abs=0.0005)


def test_topmetal2_short_run(tmp_path, capsys):
    result, figures = run(capsys, write(tmp_path, pair(0, 6, 4.0, 45, length=60, neighbour_width=2)))
    assert result == 0
    assert figures["TM2.bR.violations"] == 0


@pytest.mark.parametrize("closer_first", [True, False])
def test_least_space_is_picked(tmp_path, capsys, closer_first):
    above = (METAL[1], (0, 0.5 + 0.25, 2, 0.95))
    below = (METAL[1], (0, -0.19 - 0.2, 2, -0.19))
    wide = (METAL[1], (0, 0, 3, 0.5))
    shapes = [below, wide, above] if closer_first else [above, wide, below]
    result, figures = run(capsys, write(tmp_path, shapes))
    assert result == 1
    assert figures["M1.e.violations"] == 1
    assert figures["M1.e.least_space_um"] == pytest.approx(0.19, abs=0.0005)
    assert figures["M1.e.least_y_um"] < 0


def test_two_wide_lines_one_violation(tmp_path, capsys):
    result, figures = run(capsys, write(tmp_path, pair(1, 0.5, 0.21, 3.0, neighbour_width=0.5)))
    assert result == 1
    assert figures["M1.e.violations"] == 1


# inputs that cannot be judged

def test_missing_file(tmp_path, capsys):
    assert layout_rules.main([str(tmp_path / "none.gds"), "--top", "top"]) == 2


@pytest.mark.parametrize("content", [b"\x00\x06\x00\x02\x02\x58" + b"not a layout" * 20, b""])
def test_garbled_file(tmp_path, capsys, content):
    path = tmp_path / "garbled.gds"
    path.write_bytes(content)
    assert layout_rules.main([str(path), "--top", "top"]) == 2


def test_wrong_top_cell(tmp_path, capsys):
    path = write(tmp_path, pair(1, 0.5, 0.23, 2.0))
    assert layout_rules.main([path, "--top", "sa_row"]) == 2


def test_no_nplus(tmp_path, capsys):
    path = write(tmp_path, [(METAL[1], (0, 0, 1, 1))], filler=False)
    assert layout_rules.main([path, "--top", "top"]) == 2


def test_no_metal(tmp_path, capsys):
    path = write(tmp_path, [(ACTIV, (0, 0, 1, 1))] + tie(2, 0, 3, 1), filler=False)
    assert layout_rules.main([path, "--top", "top"]) == 2


def test_command_line(tmp_path):
    path = write(tmp_path, pair(1, 0.5, 0.21, 2.0))
    script = ROOT / "scripts" / "layout_rules.py"
    result = subprocess.run([sys.executable, str(script), path, "--top", "top"], capture_output=True, text=True)
    assert result.returncode == 1
    assert "M1.e.violations = 1" in result.stdout
