#!/usr/bin/env python3
"""Build and run the logic bench and the reset test in Icarus, and print their figures."""
import argparse
import re
import subprocess
import sys

PARAMETERS = "tests/cases/model_ss_cold.params"
LOGIC_BENCH = "build/logic/logic_tb.vvp"
RESET_TEST = "build/logic/reset_tb.vvp"
FIGURE = re.compile(r"\s*([a-z_]+)\s*=\s*(\S+)\s*")


class BenchError(Exception):
    pass


def figures(text, names):
    """The integer figures printed as 'name = N', each exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.fullmatch(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise BenchError(f"{name} printed twice")
        if not re.fullmatch(r"\d+", value):
            raise BenchError(f"{name} is not a count: {value}")
        found[name] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"no {', '.join(missing)} in the output")
    return found


def run(command):
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} is not installed")
    # Messages go to stderr; figure lines stay out of it, so only this script's own are read.
    for line in (result.stdout + result.stderr).splitlines():
        if not FIGURE.fullmatch(line):
            print(line, file=sys.stderr)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(command)} exited with {result.returncode}")
    return result.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", default=PARAMETERS, help="model parameter file of the logic bench")
    args = parser.parse_args(argv)
    try:
        run(["make", "-s", "logic-build"])
        bench = figures(run(["vvp", "-n", LOGIC_BENCH, f"+model_params={args.params}"]), ["checks", "failures"])
        reset = figures(run(["vvp", "-n", RESET_TEST]), ["reset_samples", "reset_unknowns"])
        if bench["checks"] == 0 or reset["reset_samples"] == 0:
            raise BenchError("a bench made no checks")
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    print(f"failures = {bench['failures']}")
    print(f"reset_unknowns = {reset['reset_unknowns']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
