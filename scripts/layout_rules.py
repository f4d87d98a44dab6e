#!/usr/bin/env python3
"""Our own measure of the SG13G2 latch-up rule LU.b and the wide-metal spacing rules."""

import argparse
import math
import sys

import klayout.db as db

# GDS layer and datatype, as in the kit's layer map
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
IND = (27, 0)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

LU_B_REACH = 20.0

# rule name, layer, wider than, parallel run above, least space (um)
WIDE_RULES = [("M1.e", "Metal1", 0.30, 1.0, 0.22), ("M1.f", "Metal1", 10.0, 10.0, 0.60)]
for number in range(2, 6):
    WIDE_RULES.append((f"M{number}.e", f"Metal{number}", 0.39, 1.0, 0.24))
    WIDE_RULES.append((f"M{number}.f", f"Metal{number}", 10.0, 10.0, 0.60))
WIDE_RULES.append(("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))

# neighbours up to this many times the rule's space are measured for the least space
SEARCH_FACTOR = 3

# The reach of a tie is its Minkowski sum with a polygon inscribed in a circle, so it falls short of
# the true circle by at most r (1 - cos(pi / n)), 1.5 nm at 20 um with 256 vertices. That errs on the
# side of a violation.
CIRCLE_VERTICES = 256


class CannotJudge(Exception):
    pass


def load(path, top_name):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise CannotJudge(f"cannot read {path}: {error}") from None
    if layout.cells() == 0:
        raise CannotJudge(f"{path} holds no cells")
    if not layout.has_cell(top_name):
        raise CannotJudge(f"{path} has no cell named {top_name}")
    return layout, layout.cell(top_name)


def flat_region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


def um(layout, value):
    return value * layout.dbu


def dbu(layout, value):
    return int(round(value / layout.dbu))


def circle(radius):
    points = [
        db.Point(
            round(radius * math.cos(2 * math.pi * k / CIRCLE_VERTICES)),
            round(radius * math.sin(2 * math.pi * k / CIRCLE_VERTICES)),
        )
        for k in range(CIRCLE_VERTICES)
    ]
    return db.Polygon(points)


def reach(ties, edges, radius):
    # Each edge is swept with the circle separately. Region.minkowski_sum gives the same area but took
    # seconds on a single guard ring with its hole.
    grown = ties.dup()
    disk = circle(radius)
    for edge in edges:
        grown.insert(disk.minkowski_sum(edge, False))
    grown.merge()
    return grown


def centre(layout, box):
    return um(layout, (box.left + box.right) / 2), um(layout, (box.bottom + box.top) / 2)


def judge_latchup(layout, top):
    # N+ and ties, derived as the kit's deck derives nact_fet and ptap: Activ not covered by pSD
    # (or an nSD block) is N+, Activ under pSD is P+, and substrate is everything outside NWell
    # and outside a PWell block. A tie needs no contact in that derivation, and none here.
    activ = flat_region(layout, top, ACTIV)
    psd = flat_region(layout, top, PSD)
    nwell = flat_region(layout, top, NWELL)
    not_substrate = nwell + flat_region(layout, top, PWELL_BLOCK)

    nplus = (activ - (psd + flat_region(layout, top, NSD_BLOCK))) - not_substrate
    ties = (activ & psd) - not_substrate
    nplus.merge()
    ties.merge()

    figures = {"LU.b.nplus_areas": nplus.count(), "LU.b.ties": ties.count()}
    if nplus.is_empty():
        return figures, 0

    if ties.is_empty():
        figures["LU.b.worst_um"] = math.inf
        figures["LU.b.violations"] = nplus.count()
        return figures, nplus.count()

    # worst distance by bisection on the reach, to one database unit
    edges = list(ties.edges().each())
    span = (nplus + ties).bbox()
    low = 0
    high = int(1.01 * math.hypot(span.width(), span.height())) + 2
    last_left = nplus
    while high - low > 1:
        middle = (low + high) // 2
        left = nplus - reach(ties, edges, middle)
        if left.is_empty():
            high = middle
        else:
            low = middle
            last_left = left
    x, y = centre(layout, last_left.bbox())
    figures["LU.b.worst_um"] = um(layout, high)
    figures["LU.b.worst_x_um"] = x
    figures["LU.b.worst_y_um"] = y

    beyond = nplus - reach(ties, edges, dbu(layout, LU_B_REACH))
    violations = nplus.overlapping(beyond).count()
    figures["LU.b.violations"] = violations
    return figures, violations


def wide_part(metal, half_width):
    return metal.sized(-half_width).sized(half_width)


def judge_wide_rule(layout, metal, rule, inductor):
    name, layer_name, wider_than, run_above, space = rule

    # the kit leaves TopMetal2 under an inductor marker out of the wide lines
    source = metal - inductor if layer_name == "TopMetal2" else metal
    wide = wide_part(source, dbu(layout, wider_than / 2))
    figures = {f"{name}.wide_lines": wide.count()}

    # Pairs come from the kit's check (metal against the wide part, Euclidean, projection at least one
    # database unit above the run), taken out to a wider distance to find the least space and then cut
    # at the rule's space. Shielding is off because with it a wide line hides its own edges from the
    # check, and two wide lines facing each other would never be flagged.
    min_projection = dbu(layout, run_above) + 1
    window = dbu(layout, SEARCH_FACTOR * space)
    pairs = metal.separation_check(
        wide, window, False, db.Metrics.Euclidian, None, min_projection, None, False
    )
    limit = dbu(layout, space)
    found = sorted(
        ((pair.distance(), pair.bbox().left, pair.bbox().bottom, pair) for pair in pairs.each()),
        key=lambda item: item[:3],
    )
    figures[f"{name}.pairs"] = len(found)

    close = db.EdgePairs()
    for distance, _, _, pair in found:
        if distance < limit:
            close.insert(pair)
    markers = close.polygons(1)
    markers.merge()
    violations = markers.count()
    figures[f"{name}.violations"] = violations

    if found:
        distance, _, _, pair = found[0]
        x, y = centre(layout, pair.bbox())
        figures[f"{name}.least_space_um"] = um(layout, distance)
        figures[f"{name}.least_x_um"] = x
        figures[f"{name}.least_y_um"] = y
    return figures, violations


def judge_metal(layout, top):
    inductor = flat_region(layout, top, IND)
    metals = {name: flat_region(layout, top, layer) for name, layer in METALS.items()}
    figures = {}
    violations = 0
    for rule in WIDE_RULES:
        rule_figures, rule_violations = judge_wide_rule(layout, metals[rule[1]], rule, inductor)
        figures.update(rule_figures)
        violations += rule_violations
    shapes = sum(region.count() for region in metals.values())
    return figures, violations, shapes


def figure_text(value):
    if isinstance(value, int):
        return str(value)
    if math.isinf(value):
        return "inf"
    return f"{value:.3f}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-metal spacing rules on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("--top", required=True, help="top cell")
    args = parser.parse_args(argv)

    try:
        layout, top = load(args.gds, args.top)
    except CannotJudge as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 2

    latchup, latchup_violations = judge_latchup(layout, top)
    metal, metal_violations, metal_shapes = judge_metal(layout, top)
    for name, value in {**latchup, **metal}.items():
        print(f"{name} = {figure_text(value)}")

    # a check with nothing to judge fails
    problems = []
    if latchup["LU.b.nplus_areas"] == 0:
        problems.append("no N+ active outside NWell, so LU.b cannot be judged")
    if metal_shapes == 0:
        problems.append("no shapes on Metal1 to Metal5 or TopMetal2, so the wide-metal rules cannot be judged")
    for problem in problems:
        print(f"layout_rules: {problem}", file=sys.stderr)
    if problems:
        return 2

    total = latchup_violations + metal_violations
    print(f"layout_rules: {total} violations in {args.top}", file=sys.stderr)
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
