#!/usr/bin/env python3
"""Print the slack and violations of a finished rom_ctrl flow as figures for the flow bench."""
import argparse
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ("slow", "fast")
RUN = os.path.join("ihp-sg13g2", "rom_ctrl", "base")
NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


class ReportError(Exception):
    pass


def read(path):
    if not os.path.isfile(path):
        raise ReportError(f"no report {path}")
    with open(path) as handle:
        return handle.read()


def one(text, pattern, path, last=False):
    found = re.findall(pattern, text, re.MULTILINE)
    if not found:
        raise ReportError(f"{path}: no line matches {pattern!r}")
    if len(found) > 1 and not last:
        raise ReportError(f"{path}: {len(found)} lines match {pattern!r}")
    return found[-1]


# timing, one corner per log

def corner_figures(path, corner):
    text = read(path)
    if one(text, r"^corner (\S+)$", path) != corner:
        raise ReportError(f"{path}: not the {corner} corner")

    # check_setup prints nothing when every endpoint is constrained and every input has a delay
    setup = re.search(r"^== check_setup\n(.*?)^== paths$", text, re.MULTILINE | re.DOTALL)
    if setup is None:
        raise ReportError(f"{path}: no check_setup section")
    if setup.group(1).strip():
        raise ReportError(f"{path}: check_setup reports: {setup.group(1).strip()[:200]}")

    figures = {
        "setup": float(one(text, rf"^worst slack max {NUMBER}$", path)),
        "hold": float(one(text, rf"^worst slack min {NUMBER}$", path)),
        "electrical": sum(int(one(text, rf"^{kind}_violations (\d+)$", path))
                          for kind in ("slew", "capacitance", "fanout")),
        "cells": int(one(text, r"^cells (\d+)$", path)),
        "area": float(one(text, rf"^cell_area_um2 {NUMBER}$", path)),
    }
    return figures


# detailed routing

def route_figures(work):
    log_path = os.path.join(work, "logs", RUN, "5_2_route.log")
    log = read(log_path)
    drc_path = os.path.join(work, "reports", RUN, "5_route_drc.rpt")
    listed = len(re.findall(r"^\s*violation type:", read(drc_path), re.MULTILINE))
    final = int(one(log, r"Number of violations = (\d+)\.", log_path, last=True))
    if listed != final:
        raise ReportError(f"{drc_path} lists {listed} violations, the router's log ends with {final}")
    antenna = int(one(log, r"\[INFO ANT-0002\] Found (\d+) net violations\.", log_path, last=True))
    return {"drc": final, "antenna": antenna}


# KLayout rules on the merged GDS
# Global density and coverage rules are for the assembled chip with its metal fill, which a block of
# this size without fill cannot meet, so they are counted apart.

def klayout_figures(work):
    path = os.path.join(work, "reports", RUN, "6_drc.lyrdb")
    if not os.path.isfile(path):
        raise ReportError(f"no report {path}")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise ReportError(f"{path}: {error}")
    rules = {}
    for category in root.iter("category"):
        name = category.findtext("name")
        if name is not None:
            rules[name] = category.findtext("description") or ""
    if not rules:
        raise ReportError(f"{path}: no rules")
    counts = {"drc": 0, "density": 0}
    for item in root.iter("item"):
        rule = (item.findtext("category") or "").strip("'")
        if rule not in rules:
            raise ReportError(f"{path}: marker of unknown rule {rule!r}")
        markers = max(1, len(item.findall("values/value")))
        density = re.search(r"density|coverage ratio", rules[rule], re.IGNORECASE)
        counts["density" if density else "drc"] += markers
    return counts


# the routed run against its sources

def check_current(root, targets):
    """Fail unless make holds every target up to date, so the reports belong to the sources as they are."""
    for target in targets:
        try:
            result = subprocess.run(["make", "-s", "-q", "-C", root, target], capture_output=True, text=True,
                                    stdin=subprocess.DEVNULL)
        except OSError as error:
            raise ReportError(f"make could not run: {error}")
        if result.returncode == 1:
            raise ReportError(f"{target} is older than its sources; run make netlists first")
        if result.returncode != 0:
            raise ReportError(f"make cannot tell whether {target} is current: "
                              f"{(result.stderr or result.stdout).strip()[:200]}")


def figures(work):
    corners = {corner: corner_figures(os.path.join(work, f"sta_{corner}.log"), corner) for corner in CORNERS}
    route = route_figures(work)
    klayout = klayout_figures(work)
    if corners["slow"]["cells"] != corners["fast"]["cells"]:
        raise ReportError("the two corners read different netlists")
    electrical = sum(corner["electrical"] for corner in corners.values())
    return {
        "setup_slack_ns": min(corner["setup"] for corner in corners.values()),
        "hold_slack_ns": min(corner["hold"] for corner in corners.values()),
        "route_violations": route["drc"] + route["antenna"] + electrical + klayout["drc"],
        "setup_slack_slow_ns": corners["slow"]["setup"],
        "setup_slack_fast_ns": corners["fast"]["setup"],
        "hold_slack_slow_ns": corners["slow"]["hold"],
        "hold_slack_fast_ns": corners["fast"]["hold"],
        "drc_violations": route["drc"],
        "antenna_violations": route["antenna"],
        "electrical_violations": electrical,
        "klayout_violations": klayout["drc"],
        "density_findings": klayout["density"],
        "cells": corners["slow"]["cells"],
        "cell_area_um2": corners["slow"]["area"],
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", help="work folder of scripts/flow.sh")
    parser.add_argument("--current", action="append", default=[], metavar="TARGET",
                        help="a make target built from this run, which must be up to date")
    args = parser.parse_args()
    try:
        check_current(ROOT, args.current)
        result = figures(args.work)
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
