import functools
import re
from pathlib import Path

import klayout.db as db
import pytest

LAYOUTS = Path(__file__).resolve().parent.parent / "build" / "layout"
METAL4 = (50, 0)
METAL4_LABEL = (50, 25)
BITLINE = re.compile(r"BLB?\d")
NAMES = {f"{line}{bit}" for line in ("BL", "BLB") for bit in range(8)}


@functools.cache
def bitline_pins(name):
    """The cell's box and, for each bitline label, the Metal4 shape under it, in um."""
    path = LAYOUTS / f"{name}.gds"
    assert path.is_file(), f"{path} is missing; make layout draws it"
    layout = db.Layout()
    layout.read(str(path))
    assert layout.has_cell(name), f"{path} has no cell {name}"
    cell = layout.cell(name)
    metal = db.Region(cell.begin_shapes_rec(layout.find_layer(*METAL4))).merged()
    pins = {}
    for shape in cell.shapes(layout.find_layer(*METAL4_LABEL)).each():
        if shape.is_text() and BITLINE.fullmatch(shape.text_string):
            point = db.Point(shape.text.x, shape.text.y)
            under = [polygon.bbox() for polygon in metal.each() if polygon.inside(point)]
            assert len(under) == 1, f"{name}: label {shape.text_string} is not on one Metal4 shape"
            pins[shape.text_string] = under[0].to_dtype(layout.dbu)
    return cell.dbbox(), pins


def test_every_bitline_has_one_pin_on_each_side():
    (_, row), (_, array) = bitline_pins("sa_row"), bitline_pins("rom_array")
    assert set(row) == NAMES
    assert set(array) == NAMES


def test_array_pins_sit_over_the_row_pins():
    (row_box, row), (array_box, array) = bitline_pins("sa_row"), bitline_pins("rom_array")
    for name in sorted(NAMES):
        below, above = row[name], array[name]
        assert above.center().x == pytest.approx(below.center().x, abs=1e-3), name
        assert above.width() == pytest.approx(below.width(), abs=1e-3), name
        assert above.bottom == pytest.approx(array_box.bottom, abs=1e-3), f"{name} stops short of the array's edge"
        assert below.top == pytest.approx(row_box.top, abs=1e-3), f"{name} stops short of the row's edge"
