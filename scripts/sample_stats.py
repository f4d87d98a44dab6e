#!/usr/bin/env python3
"""Figures of a signoff sim run of one bench, point by point, with mean and sigma over mismatch samples."""
import argparse
import re
import statistics
import sys
from pathlib import Path

import model_params

SAMPLE = re.compile(r"^(?P<point>.+)_sample_(?P<seed>\d+)$")


class RunError(Exception):
    pass


def read_figures(log, names):
    """The named figures of one run log; every name must be printed exactly once, as a finite number."""
    # A bench echoes its figures once but may print other name = value lines many times (the meas
    # lines of a bisection), so only the named lines are handed to the parser.
    wanted = "\n".join(line for line in Path(log).read_text().splitlines()
                       if line.split("=", 1)[0].strip() in names)
    try:
        return model_params.parse_figures(wanted, required=names)
    except model_params.ParameterError as error:
        raise RunError(f"{log}: {error}")


def collect(run_dir, bench, names):
    """Figures of every run of the bench, grouped by point: {point: [{name: value}, ...]}."""
    folders = sorted(path for path in (Path(run_dir) / "spec" / bench).glob("*") if path.is_dir())
    if not folders:
        raise RunError(f"{run_dir}: no runs of bench {bench}")
    points = {}
    for folder in folders:
        log = folder / "run.log"
        if not log.is_file():
            raise RunError(f"{folder}: no run.log")
        match = SAMPLE.match(folder.name)
        point = match.group("point") if match else folder.name
        points.setdefault(point, []).append(read_figures(log, names))
    return points


def summarise(points, names):
    """One line of text per point: the value of a single run, or n, mean and sigma over samples."""
    lines = []
    for point, runs in sorted(points.items()):
        parts = []
        for name in names:
            values = [run[name] for run in runs]
            if len(values) == 1:
                parts.append(f"{name} = {values[0]:.4g}")
            else:
                parts.append(f"{name} mean = {statistics.fmean(values):.3f}, "
                             f"sigma = {statistics.stdev(values):.3f}")
        count = f"{len(runs)} samples" if len(runs) > 1 else "1 run"
        lines.append(f"{point} ({count}): " + "; ".join(parts))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="output folder of signoff sim")
    parser.add_argument("--bench", required=True)
    parser.add_argument("--figure", action="append", required=True, help="figure to report, repeatable")
    parser.add_argument("--label", default="", help="text printed ahead of each line")
    args = parser.parse_args(argv)
    try:
        points = collect(args.run, args.bench, args.figure)
    except RunError as error:
        print(f"sample stats: {error}", file=sys.stderr)
        return 1
    for line in summarise(points, args.figure):
        print(f"{args.label}{line}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
