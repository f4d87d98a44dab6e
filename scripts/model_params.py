"""Parameters of the kousa real-number model, taken from the block runs of the model bench."""
import math
import re

import numpy as np

from read_post import ReadError, crossings, load_waves, within

PARAMETERS = ["vdd_v", "t_dec_ns", "t_rep_fast_ns", "t_rep_lv_ns", "slew_mv_per_ns", "tau_ns", "t_out_ns",
              "offset_mean_mv", "offset_sigma_mv", "t_cycle_fast_ns", "t_cycle_lv_ns"]
BITS = 8
RESET_EDGES = 2

# input of each amplifier in the sense deck: sign (+1 reads a 1) and split group
SENSE_SIGNS = [1, -1, 1, -1, 1, -1, 1, -1]
SENSE_GROUPS = ["small", "small", "large", "large", "small", "small", "large", "large"]

DECODER_WAVES = ["supply", "clk"] + [f"wl{row}" for row in range(16)]
REPLICA_WAVES = (["supply", "clk", "wl", "sae_n", "rst_b"] + [f"bl{bit}" for bit in range(BITS)]
                 + [f"blb{bit}" for bit in range(BITS)])
SENSE_WAVES = (["supply", "sae_n"] + [f"bl{bit}" for bit in range(BITS)] + [f"blb{bit}" for bit in range(BITS)]
               + [f"dout{bit}" for bit in range(BITS)])

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class ParameterError(Exception):
    pass


# helpers

def supply_of(waves):
    supply = float(np.median(waves["supply"]))
    if not 0.5 < supply < 2.0:
        raise ParameterError(f"supply reads {supply:.3f} V")
    return supply


def first(times, start, stop, what):
    found = within(times, start, stop)
    if not found:
        raise ParameterError(f"{what}: no crossing between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    return found[0]


def level(waves, name, instant):
    return float(np.interp(instant, waves["time"], waves[name]))


def load(path, required):
    try:
        return load_waves(path, required)
    except ReadError as error:
        raise ParameterError(str(error))


# block runs

def decoder_delay(waves, rows):
    """Worst CLK to selected wordline, both at VDD/2, over the reads after the reset edges."""
    time = waves["time"]
    half = supply_of(waves) / 2
    edges = list(crossings(time, waves["clk"], half, rising=True))
    if len(edges) < RESET_EDGES + len(rows):
        raise ParameterError(f"{len(edges)} rising CLK edges, {RESET_EDGES + len(rows)} needed")
    delays = []
    for index, row in enumerate(rows):
        start = edges[RESET_EDGES + index]

        # A wordline still high at the edge means the cycle before never ended.
        high = [line for line in range(16) if level(waves, f"wl{line}", start) > half]
        if high:
            raise ParameterError(f"WL{high[0]} is still high at the CLK edge of read {index}")

        stop = edges[RESET_EDGES + index + 1] if RESET_EDGES + index + 1 < len(edges) else time[-1]
        rise = first(crossings(time, waves[f"wl{row}"], half, rising=True), start, stop, f"WL{row}")
        delays.append(rise - start)
    return max(delays), delays


def replica_read(waves, signs):
    """One read of row 0 beside the replica: wordline to SAE_N, the least split over the bits and
    CLK to the end of the cycle, when the start flop's reset is released again."""
    time = waves["time"]
    half = supply_of(waves) / 2
    end = time[-1]
    wordline = first(crossings(time, waves["wl"], half, rising=True), 0.0, end, "WL")
    # the last CLK edge ahead of the wordline, since the clock buffer can glitch on the supply ramp
    clocks = within(crossings(time, waves["clk"], half, rising=True), 0.0, wordline)
    if not clocks:
        raise ParameterError("CLK: no rising edge ahead of the wordline")
    clock = clocks[-1]
    enable = first(crossings(time, waves["sae_n"], half, rising=False), wordline, end, "SAE_N")
    ready = first(crossings(time, waves["rst_b"], half, rising=True), enable, end, "start flop reset release")
    splits = [sign * (level(waves, f"bl{bit}", enable) - level(waves, f"blb{bit}", enable))
              for bit, sign in enumerate(signs)]
    split = min(splits)
    if split <= 0:
        raise ParameterError(f"bit {splits.index(split)} has a split of {split * 1e3:.1f} mV of the wrong sign")
    development = enable - wordline
    return {"t_rep": development, "slew": split / development, "split": split,
            "t_cycle": ready - clock, "t_wordline": wordline - clock}


def sense_fit(waves, signs=SENSE_SIGNS, groups=SENSE_GROUPS):
    """tau and t_out from the second read of the sense deck. At each split group the slower bit
    counts, with its own split at SAE_N; delay = tau ln(VDD / 2 / split) + t_out through both."""
    time = waves["time"]
    supply = supply_of(waves)
    half = supply / 2
    falls = list(crossings(time, waves["sae_n"], half, rising=False))
    if len(falls) != 2:
        raise ParameterError(f"SAE_N falls {len(falls)} times, 2 expected")
    enable = falls[1]
    worst = {}
    for bit, (sign, group) in enumerate(zip(signs, groups)):
        split = sign * (level(waves, f"bl{bit}", enable) - level(waves, f"blb{bit}", enable))
        if split <= 0:
            raise ParameterError(f"bit {bit}: split {split * 1e3:.1f} mV of the wrong sign at SAE_N")
        output = first(crossings(time, waves[f"dout{bit}"], half, rising=sign > 0), enable, time[-1], f"DOUT{bit}")
        delay = output - enable
        if group not in worst or delay > worst[group][0]:
            worst[group] = (delay, split)
    if set(worst) != {"small", "large"}:
        raise ParameterError(f"split groups {sorted(worst)}, small and large expected")
    (slow, small), (fast, large) = worst["small"], worst["large"]
    if large < 1.5 * small:
        raise ParameterError(f"splits {small * 1e3:.1f} and {large * 1e3:.1f} mV are too close for a fit")
    tau = (slow - fast) / math.log(large / small)
    if tau <= 0:
        raise ParameterError(f"delay {slow * 1e9:.3f} ns at the small split is not longer than {fast * 1e9:.3f} ns")
    t_out = fast - tau * math.log(half / large)
    return {"tau": tau, "t_out": t_out, "small": (slow, small), "large": (fast, large)}


def offset_samples(text, bits=BITS):
    """The offset of each amplifier from one seed's log in mV, and how many reached an end of the range."""
    offsets, clipped = {}, {}
    for line in text.splitlines():
        match = re.match(r"^offset_(mv|clipped)_(\d+)\s*=\s*(\S*)\s*$", line.strip())
        if not match:
            continue
        kind, bit, text_value = match.group(1), int(match.group(2)), match.group(3)
        found = offsets if kind == "mv" else clipped
        if bit in found:
            raise ParameterError(f"offset_{kind} of bit {bit} printed twice")
        try:
            value = float(text_value)
        except ValueError:
            raise ParameterError(f"offset_{kind} of bit {bit} reads '{text_value}'")
        if not math.isfinite(value) or abs(value) > 100 or (kind == "clipped" and value not in (0, 1)):
            raise ParameterError(f"offset_{kind} of bit {bit} reads {value}")
        found[bit] = value
    for kind, found in (("mv", offsets), ("clipped", clipped)):
        if sorted(found) != list(range(bits)):
            raise ParameterError(f"offset_{kind} of bits {sorted(found)}, {bits} expected")
    return [offsets[bit] for bit in range(bits)], int(sum(clipped.values()))


def offset_statistics(samples):
    if len(samples) < 2:
        raise ParameterError(f"{len(samples)} offset samples")
    values = np.array(samples, dtype=float)
    return float(values.mean()), float(values.std(ddof=1))


# figures and the parameter file

def access_error_pct(model_ns, transistor_ns):
    """The model's error in percent of the transistor figure, as the model_agreement row takes it."""
    if not transistor_ns > 0 or not model_ns > 0:
        raise ParameterError(f"access of {model_ns} ns against {transistor_ns} ns")
    return abs(model_ns - transistor_ns) / transistor_ns * 100


def offset_margin(mean_mv, sigma_mv):
    """Offset that three sigma of the amplifiers stay within, on the side the mean leans to."""
    if not sigma_mv > 0:
        raise ParameterError(f"offset sigma of {sigma_mv} mV")
    return abs(mean_mv) + 3 * sigma_mv


def parse_figures(text, required=()):
    """name = number lines of a tool's output; a required name missing or garbled raises."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            if name in required:
                raise ParameterError(f"{name} reads '{value}'")
            continue
        if name in figures:
            raise ParameterError(f"{name} printed twice")
        if not math.isfinite(number):
            raise ParameterError(f"{name} reads {value}")
        figures[name] = number
    missing = [name for name in required if name not in figures]
    if missing:
        raise ParameterError(f"missing {', '.join(missing)}")
    return figures


def model_access(parameters, fast):
    """The model's access in ns: t_dec + t_rep + tau ln(VDD / 2 / split) + t_out, split = slew t_rep."""
    replica = parameters["t_rep_fast_ns"] if fast else parameters["t_rep_lv_ns"]
    split = parameters["slew_mv_per_ns"] * replica
    regeneration = parameters["tau_ns"] * math.log(parameters["vdd_v"] * 1e3 / 2 / split)
    return parameters["t_dec_ns"] + replica + regeneration + parameters["t_out_ns"], split


def write_parameters(path, parameters, comments=()):
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise ParameterError(f"parameters missing: {', '.join(missing)}")
    with open(path, "w") as handle:
        for comment in comments:
            handle.write(f"# {comment}\n")
        for name in PARAMETERS:
            value = parameters[name]
            if not math.isfinite(value):
                raise ParameterError(f"{name} is {value}")
            handle.write(f"{name} {value:.6g}\n")


def read_parameters(path):
    parameters = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            line = line.split("#")[0].strip()
            if not line:
                continue
            fields = line.split()
            if len(fields) != 2:
                raise ParameterError(f"{path}:{number}: expected a name and a value")
            parameters[fields[0]] = float(fields[1])
    return parameters
