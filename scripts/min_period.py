#!/usr/bin/env python3
"""Least clock period of the transistor read, by bisection over the read bench's period T."""
import argparse
import concurrent.futures
import glob
import os
import subprocess
import sys

# corner, speed and temperature; the slow corner at 125 C is the slower one in fast mode
CASES = [("ss_cold", 1, -40), ("sf_cold", 1, -40), ("ss_cold", 0, -40), ("sf_cold", 0, -40), ("ss_cold", 1, 125)]
MODES = {1: "fast", 0: "low-voltage"}

# Bounds in ns. The upper one is the period the read bench signs off at; the lower one is taken
# to fail and is not run.
BOUNDS = {1: (3.0, 10.0), 0: (4.0, 20.0)}
MIN_SPLIT_MV = 80
FIGURES = ("bit_errors", "split_mv", "access_ns")


def read_figures(path):
    figures = {}
    with open(path) as handle:
        for line in handle:
            name, equals, value = line.partition(" = ")
            if equals and name in FIGURES:
                figures[name] = float(value)
    return figures


def judge(figures):
    """A period passes with no wrong bit and a split of at least 80 mV."""
    if "bit_errors" not in figures or "split_mv" not in figures:
        return False
    return figures["bit_errors"] == 0 and figures["split_mv"] >= MIN_SPLIT_MV


def run(corner, speed, temp, period, root):
    # The temperature is given even where it is the corner's own, because rows of the project's
    # own add points at 125 C to every read run that leaves it out.
    out = os.path.join(root, f"{corner}_{temp}C_{MODES[speed].replace('-', '_')}", f"T_{period:.2f}n")
    command = ["signoff", "sim", "signoff/kousa.toml", "read", "--corner", corner, "--at", f"temp={temp}",
               "--at", f"speed={speed}", "--at", f"T={period:.2f}n", "-j", "1", "--out", out]
    os.makedirs(os.path.dirname(out), exist_ok=True)
    with open(out + ".log", "w") as log:
        subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    posts = glob.glob(os.path.join(out, "spec", "read", "*", "post.log"))
    figures = read_figures(posts[0]) if len(posts) == 1 else {}
    note = "" if figures else f"no figures: {len(posts)} post logs where one was expected"
    return {"period": period, "figures": figures, "passed": judge(figures), "log": out + ".log", "note": note}


def bisect(corner, speed, temp, steps, root):
    low, high = BOUNDS[speed]
    runs = []
    for _ in range(steps):
        middle = round((low + high) / 2, 2)
        result = run(corner, speed, temp, middle, root)
        runs.append(result)
        if result["passed"]:
            high = middle
        else:
            low = middle
    return {"corner": corner, "speed": speed, "temp": temp, "period": high, "failing": low, "runs": runs}


def parse_case(text):
    parts = text.split(",")
    if len(parts) != 3 or parts[1] not in ("0", "1"):
        raise argparse.ArgumentTypeError(f"'{text}' is not CORNER,SPEED,TEMP with SPEED 0 or 1")
    try:
        temp = int(parts[2])
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}': temperature '{parts[2]}' is not a whole number")
    return (parts[0], int(parts[1]), temp)


def describe(result):
    figures = result["figures"]
    shown = ", ".join(f"{name} {figures[name]:g}" for name in FIGURES if name in figures)
    verdict = "pass" if result["passed"] else "fail"
    return f"  T = {result['period']:.2f} ns  {verdict}  {shown or result['note']}  ({result['log']})"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--steps", type=int, default=6)
    parser.add_argument("-j", "--jobs", type=int, default=3, help="cases run at once, one ngspice each")
    parser.add_argument("--out", default="build/min_period")
    parser.add_argument("--case", action="append", type=parse_case, metavar="CORNER,SPEED,TEMP",
                        help="run only this case, for example ss_cold,1,125; repeatable")
    args = parser.parse_args(argv)
    cases = args.case or CASES

    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda case: bisect(*case, args.steps, args.out), cases))

    lost = 0
    for result in results:
        low, high = BOUNDS[result["speed"]]
        print(f"{result['corner']} at {result['temp']} C, {MODES[result['speed']]} mode: least passing period {result['period']:.2f} ns, "
              f"{result['failing']:.2f} ns fails")
        if result["period"] == high:
            print(f"  no period below the bench's {high:.2f} ns passed")
        if result["failing"] == low:
            print(f"  every period run passed; the lower bound of {low:.2f} ns was not run")
        for step in result["runs"]:
            print(describe(step))
            lost += 0 if step["figures"] else 1
    return 1 if lost else 0


if __name__ == "__main__":
    sys.exit(main())
