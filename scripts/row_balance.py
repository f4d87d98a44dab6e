#!/usr/bin/env python3
"""Wiring balance of each amplifier in the extracted sa_row: DL against DLB, and VS against both."""

import argparse
import math
import re
import sys
from collections import defaultdict
from pathlib import Path

AMPLIFIERS = 8
LATCH_TOLERANCE_FF = 0.05
VS_TOLERANCE_FF = 0.02

SUFFIX = {"f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([fapnum]?)$", re.IGNORECASE)
# lines other than capacitors that an extracted netlist holds
OTHER_LINE = re.compile(r"^(\*|\+|\.subckt\s|\.ends\b|\.end\b|[xmr]\S*\s)", re.IGNORECASE)


class CannotJudge(Exception):
    pass


def farads(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SUFFIX.get(match.group(2).lower(), 1.0)


def read_capacitors(path):
    """Every capacitor of the netlist as (net, net, fF), with net names in lower case."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise CannotJudge(f"cannot read {path}: {error.strerror}") from None

    capacitors = []
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or OTHER_LINE.match(text):
            continue
        fields = text.split()
        if text[0] not in "cC" or len(fields) != 4:
            raise CannotJudge(f"{path}:{number}: cannot read '{text}'")
        try:
            value = farads(fields[3]) * 1e15
        except ValueError:
            raise CannotJudge(f"{path}:{number}: no capacitance in '{text}'") from None
        if not math.isfinite(value) or value < 0:
            raise CannotJudge(f"{path}:{number}: capacitance {fields[3]} is not a real capacitance")
        capacitors.append((fields[1].lower(), fields[2].lower(), value))
    if not capacitors:
        raise CannotJudge(f"{path} holds no capacitors")
    return capacitors


def amplifier_nets(index):
    return {
        "dl": f"dl{index}",
        "dlb": f"dlb{index}",
        "vs": f"xsa{index}_vs",
        "ensai": f"xsa{index}_ensai",
        "ensaii": f"xsa{index}_ensaii",
    }


def measure(capacitors, amplifiers):
    total = defaultdict(float)
    between = defaultdict(float)
    for first, second, value in capacitors:
        total[first] += value
        if second != first:
            total[second] += value
        between[frozenset((first, second))] += value

    rows = []
    for index in range(amplifiers):
        nets = amplifier_nets(index)
        missing = [name for name in nets.values() if name not in total]
        if missing:
            raise CannotJudge(f"amplifier {index}: no capacitance on {', '.join(missing)}")

        def coupling(a, b):
            return between[frozenset((nets[a], nets[b]))]

        row = {
            "amplifier": index,
            "c_dl": total[nets["dl"]],
            "c_dlb": total[nets["dlb"]],
            "vs_dl": coupling("vs", "dl"),
            "vs_dlb": coupling("vs", "dlb"),
            "ensai_vs": coupling("ensai", "vs"),
            "ensai_ensaii": coupling("ensai", "ensaii"),
            "dl_dlb": coupling("dl", "dlb"),
        }
        row["latch_diff"] = row["c_dlb"] - row["c_dl"]
        row["vs_diff"] = row["vs_dlb"] - row["vs_dl"]
        rows.append(row)
    return rows


def worst(rows, key):
    return max(rows, key=lambda row: (abs(row[key]), -row["amplifier"]))


COLUMNS = [
    ("amplifier", "amp", "{:>3d}"),
    ("c_dl", "C(DL)", "{:8.3f}"),
    ("c_dlb", "C(DLB)", "{:8.3f}"),
    ("latch_diff", "DLB-DL", "{:+8.3f}"),
    ("vs_dl", "VS-DL", "{:8.3f}"),
    ("vs_dlb", "VS-DLB", "{:8.3f}"),
    ("vs_diff", "diff", "{:+8.3f}"),
    ("ensai_vs", "EI-VS", "{:8.3f}"),
    ("ensai_ensaii", "EI-EII", "{:8.3f}"),
    ("dl_dlb", "DL-DLB", "{:8.3f}"),
]


def report(rows):
    print(" ".join(f"{title:>{3 if key == 'amplifier' else 8}}" for key, title, _ in COLUMNS) + "   (fF)")
    for row in rows:
        print(" ".join(form.format(row[key]) for key, _, form in COLUMNS))
    latch = worst(rows, "latch_diff")
    vs = worst(rows, "vs_diff")
    print(f"worst_latch_diff_ff = {latch['latch_diff']:.3f}")
    print(f"worst_latch_amplifier = {latch['amplifier']}")
    print(f"worst_vs_diff_ff = {vs['vs_diff']:.3f}")
    print(f"worst_vs_amplifier = {vs['amplifier']}")
    return latch, vs


def main(argv=None):
    parser = argparse.ArgumentParser(description="Balance of DL, DLB and VS in an extracted sa_row.")
    parser.add_argument("netlist", help="flat netlist from signoff extract")
    parser.add_argument("--amplifiers", type=int, default=AMPLIFIERS)
    args = parser.parse_args(argv)

    try:
        if args.amplifiers < 1:
            raise CannotJudge("no amplifiers to judge")
        rows = measure(read_capacitors(args.netlist), args.amplifiers)
    except CannotJudge as error:
        print(f"row_balance: {error}", file=sys.stderr)
        return 2

    latch, vs = report(rows)
    failures = [row["amplifier"] for row in rows
                if abs(row["latch_diff"]) > LATCH_TOLERANCE_FF or abs(row["vs_diff"]) > VS_TOLERANCE_FF]
    if failures:
        print(f"row_balance: amplifiers {', '.join(map(str, failures))} lean beyond {LATCH_TOLERANCE_FF} fF "
              f"(DL, DLB) or {VS_TOLERANCE_FF} fF (VS)", file=sys.stderr)
        return 1
    print(f"row_balance: {len(rows)} amplifiers within {LATCH_TOLERANCE_FF} fF (DL, DLB) and "
          f"{VS_TOLERANCE_FF} fF (VS)", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
