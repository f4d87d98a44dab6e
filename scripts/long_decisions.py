#!/usr/bin/env python3
"""Count the wrong decisions of a long mismatch run of the decisions bench."""
import argparse
import math
import re
import sys
from pathlib import Path

AMPLIFIERS = 8
FIGURE = re.compile(r"^\s*(wrong|least_differential_mv)\s*=\s*(\S+)\s*$")


class RunError(Exception):
    pass


def read_sample(log):
    values = {}
    for line in Path(log).read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise RunError(f"{log}: unreadable {match.group(1)} '{match.group(2)}'")
    for name in ("wrong", "least_differential_mv"):
        if name not in values:
            raise RunError(f"{log}: no {name} line")
    wrong = values["wrong"]
    if not math.isfinite(wrong) or wrong != int(wrong) or not 0 <= wrong <= AMPLIFIERS:
        raise RunError(f"{log}: wrong = {wrong} is not a count of {AMPLIFIERS} amplifiers")
    return int(wrong), values["least_differential_mv"]


def summarise(run_dir):
    logs = sorted(Path(run_dir).glob("spec/decisions/*_sample_*/run.log"))
    if not logs:
        raise RunError(f"{run_dir}: no sample runs of the decisions bench")
    wrong = 0
    least = float("inf")
    for log in logs:
        sample_wrong, sample_least = read_sample(log)
        wrong += sample_wrong
        least = min(least, sample_least)
    return {"samples": len(logs), "decisions": AMPLIFIERS * len(logs), "wrong": wrong,
            "least_differential_mv": least}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", help="output folders of signoff sim")
    args = parser.parse_args(argv)
    total_decisions = total_wrong = 0
    try:
        for run in args.runs:
            result = summarise(run)
            total_decisions += result["decisions"]
            total_wrong += result["wrong"]
            print(f"{run}: samples = {result['samples']}, decisions = {result['decisions']}, "
                  f"wrong = {result['wrong']}, least latch differential = "
                  f"{result['least_differential_mv']:.1f} mV")
    except RunError as error:
        print(f"long decisions: {error}", file=sys.stderr)
        return 1
    print(f"total: decisions = {total_decisions}, wrong = {total_wrong}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
