#!/usr/bin/env python3
"""Judge a transistor read of kousa from the waveforms that bench/read.spice writes.

Each access counts eight wrong bits unless exactly the mapped wordline rises above VDD/2, every other
wordline stays below 0.25 VDD and SAE_N pulses once; otherwise each DOUT bit is checked at the run's
access time and just before the next edge.
"""
import argparse
import os
import sys

import numpy as np

READ_ORDER = list(range(16)) + [15, 0, 10, 5, 7]
IN_ORDER_READS = 16
RESET_EDGES = 2
BITS = 8
ROWS = 16
BEFORE_EDGE = 50e-12

WAVES = (["supply", "clk", "wlen", "sae_n", "ivdd"]
         + [f"wl{row}" for row in range(ROWS)]
         + [f"dout{bit}" for bit in range(BITS)]
         + [f"bl{bit}" for bit in range(BITS)]
         + [f"blb{bit}" for bit in range(BITS)]
         + [f"addr{bit}" for bit in range(4)]
         + [f"addrn{bit}" for bit in range(4)]
         + [f"pre{line}" for line in range(4)])
ADDRESS_PATH = [f"addr{bit}" for bit in range(4)] + [f"addrn{bit}" for bit in range(4)] + [f"pre{line}" for line in range(4)]


class ReadError(Exception):
    pass


# inputs

def load_waves(path, required=WAVES):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise ReadError(f"no waveform file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise ReadError(f"{path}:{number}: {len(fields)} columns, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise ReadError(f"{path}:{number}: not a number: {line.strip()[:60]}")
    if not header or header[0] != "time":
        raise ReadError(f"{path}: the header does not start with time")
    if len(rows) < 10:
        raise ReadError(f"{path}: only {len(rows)} rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ReadError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise ReadError(f"{path}: time runs backwards")
    waves = {name: data[:, index] for index, name in enumerate(header)}
    missing = [name for name in required if name not in waves]
    if missing:
        raise ReadError(f"{path}: missing {', '.join(missing)}")
    return waves


def load_image(path):
    words = []
    with open(path) as handle:
        for line in handle:
            line = line.split("#")[0].strip()
            if line:
                words.append(int(line, 16))
    if len(words) != ROWS or any(not 0 <= word < 256 for word in words):
        raise ReadError(f"{path}: expected {ROWS} bytes")
    return words


def load_row_map(path):
    row_of = {}
    with open(path) as handle:
        for line in handle:
            line = line.strip()
            if not line or line.startswith("#") or line.startswith("word"):
                continue
            word, row = (int(field) for field in line.split(","))
            row_of[word] = row
    if sorted(row_of) != list(range(ROWS)) or sorted(row_of.values()) != list(range(ROWS)):
        raise ReadError(f"{path}: not a map of {ROWS} words onto {ROWS} rows")
    return row_of


# waveform helpers

def crossings(time, value, level, rising):
    """Times at which value crosses level in the given direction, linearly interpolated."""
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def at(time, value, instant):
    return float(np.interp(instant, time, value))


def within(times, start, stop):
    return [instant for instant in times if start <= instant < stop]


# the judgement

def analyse(waves, image, row_of, order=READ_ORDER, initial=None):
    """initial is DOUT before the first read (0 after reset), or None to leave that read out of access."""
    time = waves["time"]
    vdd = float(np.median(waves["supply"]))
    half = vdd / 2
    edges = crossings(time, waves["clk"], half, rising=True)
    if len(edges) < RESET_EDGES + len(order):
        raise ReadError(f"{len(edges)} rising CLK edges, {RESET_EDGES + len(order)} needed")
    starts = list(edges[RESET_EDGES:RESET_EDGES + len(order)])
    stops = starts[1:] + [min(time[-1], starts[-1] + (starts[-1] - starts[-2]))]

    reads = []
    previous = initial
    for index, word in enumerate(order):
        start, stop = starts[index], stops[index]
        window = (time >= start) & (time < stop)
        row = row_of[word]
        data = image[word]
        record = {"index": index, "word": word, "row": row, "expected": data, "start": start,
                  "stop": stop, "faults": []}

        selected_peak = float(np.max(waves[f"wl{row}"][window]))
        if selected_peak <= half:
            record["faults"].append(f"WL{row} peaks at {selected_peak:.3f} V")
        for other in range(ROWS):
            if other != row:
                peak = float(np.max(waves[f"wl{other}"][window]))
                if peak >= 0.25 * vdd:
                    record["faults"].append(f"WL{other} reaches {peak:.3f} V")

        falls = within(crossings(time, waves["sae_n"], half, rising=False), start, stop)
        rises = within(crossings(time, waves["sae_n"], half, rising=True), start, stop)
        if len(falls) != 1 or len(rises) != 1 or rises[0] < falls[0]:
            record["faults"].append(f"SAE_N falls {len(falls)} and rises {len(rises)} times")
        record["sae_fall"] = falls[0] if falls else None

        # split at enable, positive when it has the sign that reads the right bit
        if falls:
            splits = []
            for bit in range(BITS):
                difference = at(time, waves[f"bl{bit}"], falls[0]) - at(time, waves[f"blb{bit}"], falls[0])
                splits.append(difference if (data >> bit) & 1 else -difference)
            record["split"] = min(splits)

        wlen_rise = within(crossings(time, waves["wlen"], half, rising=True), start, stop)
        record["clk_to_wlen"] = wlen_rise[0] - start if wlen_rise else None
        wl_rise = within(crossings(time, waves[f"wl{row}"], half, rising=True), start, stop)
        record["clk_to_wl"] = wl_rise[0] - start if wl_rise else None
        settle_limit = wlen_rise[0] if wlen_rise else stop
        last = None
        for name in ADDRESS_PATH:
            for rising in (True, False):
                found = within(crossings(time, waves[name], half, rising), start, settle_limit)
                if found:
                    last = max(last or found[-1], found[-1])
        record["predecode_settle"] = last - start if last is not None else None

        # access: the last bit to cross towards its new value, on reads that change DOUT
        record["toggles"] = previous is not None and previous != data
        if record["toggles"]:
            arrivals = []
            for bit in range(BITS):
                expected = (data >> bit) & 1
                if (previous >> bit) & 1 == expected:
                    continue
                found = within(crossings(time, waves[f"dout{bit}"], half, rising=bool(expected)), start, stop)
                arrivals.append(found[0] - start if found else None)
            record["access"] = None if None in arrivals else max(arrivals)
        previous = data
        reads.append(record)

    toggling = [record for record in reads if record["toggles"]]
    access_known = bool(toggling) and all(record["access"] is not None for record in toggling)
    access = max(record["access"] for record in toggling) if access_known else None

    bit_errors = 0
    for record in reads:
        record["read"] = None
        if record["faults"]:
            record["wrong"] = BITS
            bit_errors += BITS
            continue
        checks = [record["stop"] - BEFORE_EDGE]
        if access is not None:
            checks.append(record["start"] + access + 1e-12)
        wrong = 0
        values = []
        for instant in checks:
            value = sum((at(time, waves[f"dout{bit}"], instant) > half) << bit for bit in range(BITS))
            values.append(value)
        record["read"] = values[0]
        for bit in range(BITS):
            expected = (record["expected"] >> bit) & 1
            if any(((value >> bit) & 1) != expected for value in values):
                wrong += 1
        record["wrong"] = wrong
        bit_errors += wrong

    figures = {"bit_errors": bit_errors}
    if access is not None:
        figures["access_ns"] = access * 1e9
    if reads[0]["toggles"] and reads[0]["access"] is not None:
        figures["first_access_ns"] = reads[0]["access"] * 1e9
    splits = [record["split"] for record in reads if "split" in record]
    if len(splits) == len(reads):
        figures["split_mv"] = min(splits) * 1e3
    for name in ("clk_to_wlen", "clk_to_wl", "predecode_settle"):
        values = [record[name] for record in reads if record[name] is not None]
        if values:
            figures[f"{name}_ns"] = max(values) * 1e9

    # energy over the in-order reads, which alternate 0x55 and 0xAA
    first, last = starts[0], starts[IN_ORDER_READS] if len(starts) > IN_ORDER_READS else None
    if last is not None:
        span = (time >= first) & (time <= last)
        power = waves["supply"][span] * waves["ivdd"][span]
        figures["energy_pj"] = float(np.sum((power[1:] + power[:-1]) * np.diff(time[span])) / 2) / IN_ORDER_READS * 1e12
    return figures, reads


def report(figures, reads, out=None):
    out = out or sys.stdout
    for record in reads:
        shown = "none" if record["read"] is None else f"0x{record['read']:02X}"
        line = (f"read {record['index']:2d}  word {record['word']:2d}  row {record['row']:2d}  "
                f"DOUT {shown}  expected 0x{record['expected']:02X}  wrong bits {record['wrong']}")
        if record["faults"]:
            line += "  (" + "; ".join(record["faults"]) + ")"
        out.write(line + "\n")
    if "access_ns" not in figures:
        out.write("access not measured: a read that changes DOUT has a bit that never crossed VDD/2\n")
    for name, value in figures.items():
        out.write(f"{name} = {value:.6g}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--image", default="rom/image.hex")
    parser.add_argument("--map", default="rom/row_map.csv")
    parser.add_argument("--order", help="words read, with commas between them (default: the read bench's order)")
    parser.add_argument("--from-reset", action="store_true",
                        help="DOUT is 0x00 before the first read, so that read counts toward access")
    args = parser.parse_args(argv)
    if not args.dir:
        parser.error("no run folder: give --dir or set SIGNOFF_DIR")
    try:
        order = READ_ORDER
        if args.order is not None:
            order = [int(word) for word in args.order.split(",")]
            if not order or any(not 0 <= word < ROWS for word in order):
                raise ReadError(f"--order {args.order}: words run from 0 to {ROWS - 1}")
        waves = load_waves(os.path.join(args.dir, "read_waves.txt"))
        figures, reads = analyse(waves, load_image(args.image), load_row_map(args.map), order,
                                 0 if args.from_reset else None)
    except (ReadError, OSError, ValueError) as error:
        print(f"read post failed: {error}", file=sys.stderr)
        return 1
    report(figures, reads)
    return 0


if __name__ == "__main__":
    sys.exit(main())
