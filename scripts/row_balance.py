#!/usr/bin/env python3
"""Wiring balance of each amplifier in the extracted sa_row: DL against DLB, and what couples to each."""

import argparse
import math
import re
import sys
from collections import defaultdict
from pathlib import Path

AMPLIFIERS = 8
LATCH_TOLERANCE_FF = 0.05
VS_TOLERANCE_FF = 0.02
MIRROR_TOLERANCE_FF = 0.02

SUFFIX = {"f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([fapnum]?)$", re.IGNORECASE)
# lines other than capacitors that an extracted netlist holds
OTHER_LINE = re.compile(r"^(\*|\+|\.subckt\s|\.ends\b|\.end\b|[xmr]\S*\s)", re.IGNORECASE)

# nets of one amplifier, as the extraction names them
PORT_NET = re.compile(r"^(dlb|dl|blb|bl)(\d+)$")
INNER_NET = re.compile(r"^xsa(\d+)_(\w+)$")
MIRROR_ROLE = {"dl": "dlb", "dlb": "dl", "bl": "blb", "blb": "bl"}
REQUIRED_ROLES = ("dl", "dlb", "bl", "blb", "vs", "ensai", "ensaii")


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


def place(net):
    """(amplifier, role) of a net, with amplifier None for a net of the whole row (SAE_N, VDD, VSS)."""
    match = PORT_NET.match(net)
    if match:
        return int(match.group(2)), match.group(1)
    match = INNER_NET.match(net)
    if match:
        return int(match.group(1)), match.group(2)
    return None, net


def net_name(amplifier, role):
    if role in MIRROR_ROLE:
        return f"{role}{amplifier}"
    return f"xsa{amplifier}_{role}"


def position(net, index):
    """(offset, role) of a net seen from amplifier INDEX, with offset None for a net of the whole row."""
    amplifier, role = place(net)
    return (None if amplifier is None else amplifier - index), role


def reflect(offset, role):
    """A position mirrored about the amplifier's centre. The amplifiers are copies side by side, each
    drawn symmetric about its own centre, so the mirror swaps DL with DLB and BL with BLB, and takes the
    amplifier d places up the row to the one d places down."""
    return (None if offset is None else -offset), MIRROR_ROLE.get(role, role)


def label(offset, role):
    if not offset:
        return role.upper()
    return f"{role.upper()}{offset:+d}"


class Extraction:
    def __init__(self, capacitors, amplifiers):
        self.amplifiers = amplifiers
        self.total = defaultdict(float)
        self.between = defaultdict(float)
        self.partners = defaultdict(set)
        for first, second, value in capacitors:
            self.total[first] += value
            if second != first:
                self.total[second] += value
                self.partners[first].add(second)
                self.partners[second].add(first)
            self.between[frozenset((first, second))] += value

    def coupling(self, first, second):
        if first is None or second is None:
            return 0.0
        return self.between[frozenset((first, second))]

    def mirror(self, net, index):
        """The net that lies where NET would after mirroring the row about amplifier INDEX.

        Beyond the ends of the row there is no amplifier to mirror into, and None stands for that
        missing net, which couples to nothing.
        """
        offset, role = position(net, index)
        if offset is None:
            return net
        offset, role = reflect(offset, role)
        amplifier = index + offset
        name = net_name(amplifier, role)
        if name in self.total:
            return name
        if 0 <= amplifier < self.amplifiers:
            raise CannotJudge(f"amplifier {index}: {net} couples to the latch but {name} has no capacitance")
        return None


def measure(capacitors, amplifiers):
    extraction = Extraction(capacitors, amplifiers)
    rows = []
    mirrors = []
    for index in range(amplifiers):
        nets = {role: net_name(index, role) for role in REQUIRED_ROLES}
        missing = [name for name in nets.values() if name not in extraction.total]
        if missing:
            raise CannotJudge(f"amplifier {index}: no capacitance on {', '.join(missing)}")

        def coupling(a, b):
            return extraction.coupling(nets[a], nets[b])

        row = {
            "amplifier": index,
            "c_dl": extraction.total[nets["dl"]],
            "c_dlb": extraction.total[nets["dlb"]],
            "vs_dl": coupling("vs", "dl"),
            "vs_dlb": coupling("vs", "dlb"),
            "ensai_vs": coupling("ensai", "vs"),
            "ensai_ensaii": coupling("ensai", "ensaii"),
            "dl_dlb": coupling("dl", "dlb"),
        }
        row["latch_diff"] = row["c_dlb"] - row["c_dl"]
        row["vs_diff"] = row["vs_dlb"] - row["vs_dl"]
        rows.append(row)
        mirrors.extend(mirror_pairs(extraction, index, nets["dl"], nets["dlb"]))
    return rows, mirrors


def mirror_pairs(extraction, index, dl, dlb):
    """Each net that couples to DL or DLB, with its coupling to DL beside its mirror's coupling to DLB.
    DL and DLB couple to each other alike both ways, so that pair is left out."""
    pairs = set()
    for net in extraction.partners[dl] - {dlb}:
        pairs.add((net, extraction.mirror(net, index)))
    for net in extraction.partners[dlb] - {dl}:
        pairs.add((extraction.mirror(net, index), net))

    found = []
    for dl_side, dlb_side in pairs:
        if dl_side is None:
            side = reflect(*position(dlb_side, index))
        else:
            side = position(dl_side, index)
        name, image = label(*side), label(*reflect(*side))
        to_dl = extraction.coupling(dl, dl_side)
        to_dlb = extraction.coupling(dlb, dlb_side)
        found.append({
            "amplifier": index,
            "pair": name if name == image else f"{name} / {image}",
            "dl_side": dl_side or "none",
            "dlb_side": dlb_side or "none",
            "to_dl": to_dl,
            "to_dlb": to_dlb,
            "diff": to_dlb - to_dl,
        })
    return sorted(found, key=lambda entry: entry["pair"])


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


def report(rows, mirrors):
    print("DL and DLB wiring per amplifier (fF)")
    print(" ".join(f"{title:>{3 if key == 'amplifier' else 8}}" for key, title, _ in COLUMNS))
    for row in rows:
        print(" ".join(form.format(row[key]) for key, _, form in COLUMNS))
    latch = worst(rows, "latch_diff")
    vs = worst(rows, "vs_diff")
    print(f"worst_latch_diff_ff = {latch['latch_diff']:.3f}")
    print(f"worst_latch_amplifier = {latch['amplifier']}")
    print(f"worst_vs_diff_ff = {vs['vs_diff']:.3f}")
    print(f"worst_vs_amplifier = {vs['amplifier']}")
    print()

    # pairs down, amplifiers across, the pair with the largest difference first
    amplifiers = [row["amplifier"] for row in rows]
    table = defaultdict(dict)
    for entry in mirrors:
        table[entry["pair"]][entry["amplifier"]] = entry
    order = sorted(table, key=lambda pair: (-max(abs(entry["diff"]) for entry in table[pair].values()), pair))
    print(f"Coupling to DLB less the mirror's coupling to DL (fF), * beyond {MIRROR_TOLERANCE_FF} fF")
    print("DL+1 is DL of the amplifier one number up, and beyond the row's ends a net couples nothing.")
    print(f"{'DL side / DLB side':<20}" + "".join(f"{index:>9d}" for index in amplifiers))
    for pair in order:
        cells = []
        for index in amplifiers:
            entry = table[pair].get(index)
            if entry is None:
                cells.append(" " * 9)
            else:
                mark = "*" if abs(entry["diff"]) > MIRROR_TOLERANCE_FF else " "
                cells.append(f"{entry['diff']:+8.3f}{mark}")
        print(f"{pair:<20}" + "".join(cells).rstrip())
    mirror = worst(mirrors, "diff")
    print(f"worst_mirror_diff_ff = {mirror['diff']:.3f}")
    print(f"worst_mirror_amplifier = {mirror['amplifier']}")
    print(f"worst_mirror_pair: {describe(mirror)}")
    return latch, vs, mirror


def describe(entry):
    return (f"{entry['pair']}, {entry['dl_side']} {entry['to_dl']:.3f} fF to DL, "
            f"{entry['dlb_side']} {entry['to_dlb']:.3f} fF to DLB")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Balance of DL, DLB and their couplings in an extracted sa_row.")
    parser.add_argument("netlist", help="flat netlist from signoff extract")
    parser.add_argument("--amplifiers", type=int, default=AMPLIFIERS)
    args = parser.parse_args(argv)

    try:
        if args.amplifiers < 1:
            raise CannotJudge("no amplifiers to judge")
        rows, mirrors = measure(read_capacitors(args.netlist), args.amplifiers)
        if not mirrors:
            raise CannotJudge("nothing couples to DL or DLB but each other")
    except CannotJudge as error:
        print(f"row_balance: {error}", file=sys.stderr)
        return 2

    report(rows, mirrors)
    failures = []
    for row in rows:
        if abs(row["latch_diff"]) > LATCH_TOLERANCE_FF:
            failures.append(f"amplifier {row['amplifier']}: DLB carries {row['latch_diff']:+.3f} fF more than DL")
        if abs(row["vs_diff"]) > VS_TOLERANCE_FF:
            failures.append(f"amplifier {row['amplifier']}: VS couples {row['vs_diff']:+.3f} fF more to DLB")
    for entry in mirrors:
        if abs(entry["diff"]) > MIRROR_TOLERANCE_FF:
            failures.append(f"amplifier {entry['amplifier']}: {describe(entry)}")
    for failure in failures:
        print(f"row_balance: lean at {failure}", file=sys.stderr)
    if failures:
        return 1
    print(f"row_balance: {len(rows)} amplifiers within {LATCH_TOLERANCE_FF} fF (DL, DLB), "
          f"{VS_TOLERANCE_FF} fF (VS) and {MIRROR_TOLERANCE_FF} fF (each net against its mirror)",
          file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
