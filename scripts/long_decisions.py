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


def model_p_wrong(model_dir):
    """The model's probability of a wrong decision at 25 mV, from one run of the model bench."""
    logs = sorted(Path(model_dir).glob("spec/model/*/command.log"))
    if len(logs) != 1:
        raise RunError(f"{model_dir}: {len(logs)} runs of the model bench, not one")
    found = [line.split("=", 1)[1].strip() for line in logs[0].read_text().splitlines()
             if line.split("=", 1)[0].strip() == "p_wrong"]
    if len(found) != 1:
        raise RunError(f"{logs[0]}: {len(found)} p_wrong lines, not one")
    try:
        p_wrong = float(found[0])
    except ValueError:
        raise RunError(f"{logs[0]}: unreadable p_wrong '{found[0]}'")
    if not 0 <= p_wrong <= 1:
        raise RunError(f"{logs[0]}: p_wrong = {p_wrong} is not a probability")
    return p_wrong


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", help="output folders of signoff sim of the decisions bench")
    parser.add_argument("--model", nargs="+", default=[],
                        help="output folders of signoff sim of the model bench, one for each run, in order")
    args = parser.parse_args(argv)
    if args.model and len(args.model) != len(args.runs):
        print("long decisions: give one model run for each decisions run", file=sys.stderr)
        return 1
    total_decisions = total_wrong = 0
    total_predicted = 0.0
    try:
        for index, run in enumerate(args.runs):
            result = summarise(run)
            total_decisions += result["decisions"]
            total_wrong += result["wrong"]
            line = (f"{run}: samples = {result['samples']}, decisions = {result['decisions']}, "
                    f"wrong = {result['wrong']}, least latch differential = "
                    f"{result['least_differential_mv']:.1f} mV")
            if args.model:
                p_wrong = model_p_wrong(args.model[index])
                predicted = p_wrong * result["decisions"]
                total_predicted += predicted
                line += f", model p_wrong = {p_wrong:.3g}, model predicts {predicted:.3g} wrong"
            print(line)
    except RunError as error:
        print(f"long decisions: {error}", file=sys.stderr)
        return 1
    total = f"total: decisions = {total_decisions}, wrong = {total_wrong}"
    if args.model:
        total += f", model predicts {total_predicted:.3g} wrong"
    print(total)
    return 0


if __name__ == "__main__":
    sys.exit(main())
