"""The model bench's main() end to end, with a stand-in ngspice and a stand-in vvp on PATH.

The stand-ins write what the real tools would write (the decks' waveform files and logs, the model's
figures) from data made here with known answers, so every figure that the bench prints and that the
sign-off rows judge is checked against a value worked out by hand from that data. The slowest read is
put first in one run and last in another, so neither the first nor the second read can pass for the
worst.
"""
import json
import math
import os
import re
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import model_bench  # noqa: E402

EDGE = 50e-12
ROWS = 16
BITS = 8

# The image and map the bench is given. The map is not the identity, so every wordline the bench looks
# at must come through it, and word 11, which sits on the replica's row 0, holds 0x0F, so the replica's
# splits have the right sign only when the bench takes that word's bits.
IMAGE = [0x55 if word % 2 == 0 else 0xAA for word in range(ROWS)]
IMAGE[11] = 0x0F
ROW_OF = {word: (7 * word + 3) % ROWS for word in range(ROWS)}
REPLICA_WORD = 11

# CLK to the selected wordline of each read, in read order, with the slow read first; the other order
# is the reverse. The decoder deck's slowest is 1.30 ns and the read's 1.32 ns.
DECODER_NS = [1.30, 1.10, 1.05, 1.15]
READ_WL_NS = [1.32, 1.12, 1.08, 1.18]
# CLK to DOUT of each read of the transistor read; the first read is not timed, as DOUT before it
# is not known, so the access is the slowest of the other three.
READ_ACCESS_NS = {1: [1.90, 2.00, 2.05, 1.95], 0: [2.30, 2.40, 2.45, 2.35]}
# least split of the read: 145 mV on bit 5 of the third read, 160 mV elsewhere
READ_SPLIT_V, READ_LEAST_SPLIT_V = 0.160, 0.145

SUPPLY = {1: 1.2, 0: 1.1}           # SIGNOFF_VDD_FAST, SIGNOFF_VDD
PERIOD_NS = {1: 10.0, 0: 20.0}

# replica decks: wordline to SAE_N, least split, CLK to the start flop's release
REPLICA = {1: {"t_rep": 0.5e-9, "least": 0.150, "other": 0.170, "least_bit": 6, "cycle": 4.0e-9},
           0: {"t_rep": 0.8e-9, "least": 0.160, "other": 0.180, "least_bit": 1, "cycle": 5.0e-9}}

# sense deck: delay = tau ln(VDD / 2 / split) + t_out, 20 ps more on the falling outputs
TAU, T_OUT, SLOWER_FALL = 0.05e-9, 0.30e-9, 0.02e-9
SENSE_SIGNS = [1, -1, 1, -1, 1, -1, 1, -1]
SENSE_SPLIT = ["small", "small", "large", "large", "small", "small", "large", "large"]
SENSE_LEVELS = {"small": 0.08, "large": 0.32}

# offsets: 1.5 mV plus these, rotated by the seed, so mean 1.5 mV and sigma sqrt(8 x 112 / 63) mV
DEVIATIONS = [-6.0, -4.0, -2.0, 0.0, 0.0, 2.0, 4.0, 6.0]
CLIPPED = {1: 0, 2: 0}              # seed: the bit that reached an end of the range

# the model's figures
MODEL = {1: {"access_ns": "2.132", "split_mv": "151.5"}, 0: {"access_ns": "2.5725", "split_mv": "161.5"}}
MODEL_COMMON = {"bit_errors": "0", "p_wrong": "2.500000e-06", "wrong_expected": "2.000000e-03",
                "wrong_decisions": "3"}

SIGMA = math.sqrt(8 * 112 / 63)     # 3.7712362

# Every figure the bench prints, worked out by hand from the data above.
EXPECTED = {
    1: {
        "access_error_pct": 4.0,                           # |2.132 - 2.05| / 2.05
        "access_less_dec_error_pct": 0.102 / 0.73 * 100,    # |(2.132 - 1.30) - (2.05 - 1.32)| / 0.73
        "read_access_ns": 2.05, "model_access_ns": 2.132,
        "formula_access_ns": 1.30 + 0.5 + 0.05 * math.log(600 / 150) + 0.32,
        "t_dec_full_ns": 1.32,
        "read_split_mv": 145.0, "model_split_mv": 151.5, "formula_split_mv": 150.0,
        "vdd_v": 1.2, "slew_mv_per_ns": 300.0,
    },
    0: {
        "access_error_pct": 5.0,                           # |2.5725 - 2.45| / 2.45
        "access_less_dec_error_pct": 0.1425 / 1.13 * 100,   # |(2.5725 - 1.30) - (2.45 - 1.32)| / 1.13
        "read_access_ns": 2.45, "model_access_ns": 2.5725,
        "formula_access_ns": 1.30 + 0.8 + 0.05 * math.log(550 / 160) + 0.32,
        "t_dec_full_ns": 1.32,
        "read_split_mv": 145.0, "model_split_mv": 161.5, "formula_split_mv": 160.0,
        "vdd_v": 1.1, "slew_mv_per_ns": 200.0,
    },
}
EXPECTED_COMMON = {
    "model_bit_errors": 0, "offset_samples": 64, "offset_clipped": 2,
    "offset_margin_mv": 1.5 + 3 * SIGMA,                   # 12.81, where 3 x 1.5 + 3.77 would be 8.27
    "p_wrong": 2.5e-6, "wrong_expected": 0.002, "wrong_decisions": 3,
    "t_dec_ns": 1.30, "t_rep_fast_ns": 0.5, "t_rep_lv_ns": 0.8, "tau_ns": 0.05, "t_out_ns": 0.32,
    "offset_mean_mv": 1.5, "offset_sigma_mv": SIGMA, "t_cycle_fast_ns": 4.0, "t_cycle_lv_ns": 5.0,
}


# waveforms as piecewise-linear breakpoints, written as ngspice's wrdata writes them

class Waves:
    def __init__(self, stop):
        self.stop = stop
        self.points = {}

    def hold(self, name, value):
        self.points[name] = [(0.0, value)]

    def ramp(self, name, at, value, width=EDGE):
        """A linear edge to value, centred on at."""
        line = self.points[name]
        line += [(at - width / 2, line[-1][1]), (at + width / 2, value)]

    def slope(self, name, start, stop, value):
        line = self.points[name]
        line += [(start, line[-1][1]), (stop, value)]

    def write(self, path, names):
        grid = sorted({0.0, self.stop} | {t for name in names for t, _ in self.points[name]})
        columns = []
        for name in names:
            line = self.points[name] + [(self.stop, self.points[name][-1][1])]
            times, values = zip(*line)
            assert all(b >= a for a, b in zip(times, times[1:])), name
            columns.append(np.interp(grid, times, values))
        os.makedirs(os.path.dirname(path), exist_ok=True)
        with open(path, "w") as handle:
            handle.write(" ".join(["time"] + names) + "\n")
            for index, instant in enumerate(grid):
                handle.write(" ".join(f"{value:.7e}" for value in [instant] + [c[index] for c in columns]) + "\n")


def clock_edges(period):
    """The read deck's clock: two 4 ns cycles for the reset synchroniser, then reads from t0 on."""
    t0 = 7e-9 + 0.5 * period
    return [1e-9, 5e-9] + [t0 + read * period for read in range(4)], t0


def read_like_waves(path, vdd, period, wordline_delays, with_outputs, accesses=None):
    """The decoder deck's or the read deck's waveforms: CLK, WLEN, the wordlines and SAE_N, and for the
    read deck the bitlines and DOUT as well."""
    edges, t0 = clock_edges(period)
    stop = t0 + 4 * period
    waves = Waves(stop)
    waves.hold("supply", vdd)
    waves.hold("clk", 0.0)
    for edge in edges:
        waves.ramp("clk", edge + EDGE / 2, vdd)
        waves.ramp("clk", edge + (0.5 * period if edge >= t0 else 2e-9) + EDGE / 2, 0.0)
    for name in ["wlen", "sae_n"] + [f"wl{row}" for row in range(ROWS)]:
        waves.hold(name, vdd if name == "sae_n" else 0.0)
    for bit in range(BITS):
        for name in (f"bl{bit}", f"blb{bit}"):
            waves.hold(name, vdd)
        waves.hold(f"dout{bit}", 0.0)
    dout = 0x00
    for read, (word, delay) in enumerate(zip(model_bench.READ_WORDS, wordline_delays)):
        start = edges[2 + read] + EDGE / 2           # CLK at VDD/2
        wordline = start + delay * 1e-9
        enable = wordline + 0.6e-9
        waves.ramp("wlen", start + 0.8e-9, vdd)
        waves.ramp("wlen", start + 4e-9, 0.0)
        waves.ramp(f"wl{ROW_OF[word]}", wordline, vdd)
        waves.ramp(f"wl{ROW_OF[word]}", start + 4e-9, 0.0)
        waves.ramp("sae_n", enable, 0.0)
        waves.ramp("sae_n", start + 5e-9, vdd)
        if not with_outputs:
            continue
        data = IMAGE[word]
        for bit in range(BITS):
            split = READ_LEAST_SPLIT_V if (read, bit) == (2, 5) else READ_SPLIT_V
            falling = f"blb{bit}" if (data >> bit) & 1 else f"bl{bit}"
            waves.slope(falling, wordline, enable, vdd - split)
            waves.slope(falling, start + 6e-9, start + 6.5e-9, vdd)
            if (dout >> bit) & 1 != (data >> bit) & 1:
                # bit 3 is the last to cross, the others 50 ps ahead of it
                arrival = start + (accesses[read] - (0 if bit == 3 else 0.05)) * 1e-9
                waves.ramp(f"dout{bit}", arrival, vdd * ((data >> bit) & 1))
        dout = data
    names = ["supply", "clk", "wlen", "sae_n"] + [f"wl{row}" for row in range(ROWS)]
    if with_outputs:
        for name in ("ivdd",) + tuple(f"{kind}{bit}" for kind in ("addr", "addrn", "pre") for bit in range(4)):
            waves.hold(name, 1e-4 if name == "ivdd" else 0.0)
        names = (["supply", "clk", "wlen", "sae_n", "ivdd"] + [f"wl{row}" for row in range(ROWS)]
                 + [f"dout{bit}" for bit in range(BITS)] + [f"bl{bit}" for bit in range(BITS)]
                 + [f"blb{bit}" for bit in range(BITS)] + [f"addr{bit}" for bit in range(4)]
                 + [f"addrn{bit}" for bit in range(4)] + [f"pre{bit}" for bit in range(4)])
    waves.write(path, names)


def replica_waves(path, vdd, mode):
    figures = REPLICA[mode]
    clock, wordline = 6e-9, 7e-9
    enable = wordline + figures["t_rep"]
    waves = Waves(clock + 10e-9)
    waves.hold("supply", vdd)
    # the clock buffer glitches on the supply ramp
    waves.hold("clk", 0.0)
    waves.ramp("clk", 0.2e-9, 0.8 * vdd)
    waves.ramp("clk", 0.3e-9, 0.0)
    waves.ramp("clk", clock, vdd)
    waves.ramp("clk", clock + 5e-9, 0.0)
    waves.hold("wl", 0.0)
    waves.ramp("wl", wordline, vdd)
    waves.ramp("wl", enable + 1e-9, 0.0)
    waves.hold("sae_n", vdd)
    waves.ramp("sae_n", enable, 0.0)
    waves.ramp("sae_n", enable + 1.5e-9, vdd)
    waves.hold("rst_b", vdd)
    waves.ramp("rst_b", enable + 0.5e-9, 0.0)
    waves.ramp("rst_b", clock + figures["cycle"], vdd)
    data = IMAGE[REPLICA_WORD]
    for bit in range(BITS):
        split = figures["least"] if bit == figures["least_bit"] else figures["other"]
        for name in (f"bl{bit}", f"blb{bit}"):
            waves.hold(name, vdd)
        falling = f"blb{bit}" if (data >> bit) & 1 else f"bl{bit}"
        waves.slope(falling, wordline, enable, vdd - split)
        waves.slope(falling, enable + 1e-9, enable + 2e-9, vdd)
    waves.write(path, ["supply", "clk", "wl", "sae_n", "rst_b"] + [f"bl{bit}" for bit in range(BITS)]
                + [f"blb{bit}" for bit in range(BITS)])


def sense_waves(path, vdd):
    enables = [2.7e-9, 11.6e-9]
    waves = Waves(15e-9)
    waves.hold("supply", vdd)
    waves.hold("sae_n", vdd)
    for enable in enables:
        waves.ramp("sae_n", enable, 0.0)
        waves.ramp("sae_n", enable + 2e-9, vdd)
    enable = enables[-1]
    for bit, (sign, group) in enumerate(zip(SENSE_SIGNS, SENSE_SPLIT)):
        split = SENSE_LEVELS[group]
        for name in (f"bl{bit}", f"blb{bit}"):
            waves.hold(name, vdd)
        waves.slope(f"blb{bit}" if sign > 0 else f"bl{bit}", 6e-9, 6.1e-9, vdd - split)
        delay = TAU * math.log(vdd / 2 / split) + T_OUT + (SLOWER_FALL if sign < 0 else 0.0)
        waves.hold(f"dout{bit}", 0.0 if sign > 0 else vdd)
        waves.ramp(f"dout{bit}", enable + delay, vdd if sign > 0 else 0.0)
    waves.write(path, ["supply", "sae_n"] + [f"bl{bit}" for bit in range(BITS)]
                + [f"blb{bit}" for bit in range(BITS)] + [f"dout{bit}" for bit in range(BITS)])


def offset_log(seed):
    shift = seed % BITS
    values = [1.5 + DEVIATIONS[(bit + shift) % BITS] for bit in range(BITS)]
    lines = ["Circuit: model offset", "No. of Data Rows : 1"]
    for bit, value in enumerate(values):
        lines += [f"offset_mv_{bit} = {value:.4f}", f"offset_clipped_{bit} = {int(CLIPPED.get(seed) == bit)}",
                  f"last_latch_mv_{bit} = 120"]
    return "\n".join(lines) + "\n"


# the stand-ins

NGSPICE = '''#!{python}
"""ngspice stand-in: checks the deck it is given, writes the files of its run folder and its log."""
import os, shutil, sys
DATA = {data!r}
name = os.path.basename(os.getcwd())
if sys.argv[1:] != ["-b", "deck.sp"] or not os.path.isfile("deck.sp"):
    print("error: called as", sys.argv[1:], "in", os.getcwd())
    sys.exit(2)
deck = open("deck.sp").read()
title = {{"read": "* model read", "decoder": "* model decoder", "sense": "* model sense",
         "replica_fast": "* model replica", "replica_lv": "* model replica"}}.get(name, "* model offset")
checks = [deck.startswith(title), deck.rstrip().endswith(".end")]
if name.startswith("offset_"):
    checks.append("header_seed_%s.spice" % name.split("_")[1] in deck)
if name.startswith("replica_"):
    checks.append((".param mode=1" if name == "replica_fast" else ".param mode=0") in deck)
if not all(checks):
    print("error: folder", name, "was given another deck")
    sys.exit(3)
folder = os.path.join(DATA, name)
for entry in os.listdir(folder):
    if entry not in ("log", "status"):
        shutil.copy(os.path.join(folder, entry), entry)
sys.stdout.write(open(os.path.join(folder, "log")).read())
status = os.path.join(folder, "status")
sys.exit(int(open(status).read()) if os.path.exists(status) else 0)
'''

VVP = '''#!{python}
"""vvp stand-in: the model's figures as model_run prints them, with the parameter file echoed."""
import json, os, sys
DATA = {data!r}
with open(os.path.join(DATA, "vvp_args.json"), "w") as handle:
    json.dump(sys.argv[1:], handle)
options = dict(arg[1:].split("=", 1) for arg in sys.argv[1:] if arg.startswith("+"))
sys.stdout.write(open(os.path.join(DATA, "vvp_out")).read())
for line in open(options["model_params"]):
    fields = line.split("#")[0].split()
    if fields:
        print("param_%s = %s" % (fields[0], fields[1]))
status = os.path.join(DATA, "vvp_status")
sys.exit(int(open(status).read()) if os.path.exists(status) else 0)
'''


def write_runs(data, mode, order):
    """What each deck's real run would leave, in data/<run folder>."""
    vdd, period = SUPPLY[mode], PERIOD_NS[mode] * 1e-9
    ordered = (lambda values: list(values)) if order == "slow_first" else (lambda values: list(values)[::-1])
    clean = "Circuit: model\nNo. of Data Rows : 1000\n"
    read_like_waves(str(data / "decoder" / "waves.txt"), vdd, period, ordered(DECODER_NS), False)
    read_like_waves(str(data / "read" / "read_waves.txt"), vdd, period, ordered(READ_WL_NS), True,
                    READ_ACCESS_NS[mode])
    for label, replica_mode in (("fast", 1), ("lv", 0)):
        replica_waves(str(data / f"replica_{label}" / "waves.txt"), vdd, replica_mode)
    sense_waves(str(data / "sense" / "waves.txt"), vdd)
    for name in ("decoder", "read", "replica_fast", "replica_lv", "sense"):
        (data / name / "log").write_text(clean)
    for seed in model_bench.SEEDS:
        (data / f"offset_{seed}").mkdir()
        (data / f"offset_{seed}" / "log").write_text(offset_log(seed))
    figures = dict(MODEL[mode], **MODEL_COMMON)
    (data / "vvp_out").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))


@pytest.fixture
def bench(tmp_path, monkeypatch):
    """A run folder, header, kit, image and map as signoff and the project would give them, and the
    stand-ins first on PATH. Returns a function that lays the runs' data for a mode and an order."""
    kit = tmp_path / "pdk" / os.path.dirname(model_bench.KIT_CELLS)
    kit.mkdir(parents=True)
    (kit / os.path.basename(model_bench.KIT_CELLS)).write_text(
        "".join(f".subckt {name} X A VDD VSS\n.ends\n" for name in model_bench.BUFFERS))
    (tmp_path / "header.spice").write_text(".lib /kit/cornerMOSlv.lib mos_tt\n.option seed=1\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    (tmp_path / "run").mkdir()
    (tmp_path / "image.hex").write_text("".join(f"{word:02X}\n" for word in IMAGE))
    (tmp_path / "row_map.csv").write_text("word,row\n" + "".join(f"{w},{r}\n" for w, r in ROW_OF.items()))
    (tmp_path / "model_run.vvp").write_text("stand-in\n")
    data = tmp_path / "data"
    data.mkdir()
    tools = tmp_path / "tools"
    tools.mkdir()
    for name, text in (("ngspice", NGSPICE), ("vvp", VVP)):
        (tools / name).write_text(text.format(python=sys.executable, data=str(data)))
        (tools / name).chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")

    def lay(mode=1, order="slow_first"):
        for name, value in {"SIGNOFF_DIR": tmp_path / "run", "SIGNOFF_HEADER": tmp_path / "header.spice",
                            "SIGNOFF_NETLIST": tmp_path / "cells.spice", "SIGNOFF_SPEED": f"{mode}.0",
                            "SIGNOFF_VDD": SUPPLY[0], "SIGNOFF_VDD_FAST": SUPPLY[1],
                            "SIGNOFF_CORNER": "tt_standin", "PDK_ROOT": tmp_path / "pdk"}.items():
            monkeypatch.setenv(name, str(value))
        write_runs(data, mode, order)
        return data

    def run():
        return model_bench.main(["--jobs", "2", "--model", str(tmp_path / "model_run.vvp"),
                                 "--image", str(tmp_path / "image.hex"), "--map", str(tmp_path / "row_map.csv")])

    lay.run = run
    lay.root = tmp_path
    return lay


def printed(text):
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        assert match, f"the bench printed '{line}'"
        assert match.group(1) not in figures
        figures[match.group(1)] = float(match.group(2))
    return figures


@pytest.mark.parametrize("mode, order", [(1, "slow_first"), (1, "slow_last"), (0, "slow_first"), (0, "slow_last")])
def test_main_end_to_end(bench, capsys, mode, order):
    data = bench(mode, order)
    assert bench.run() == 0
    out = capsys.readouterr().out
    figures = printed(out)

    expected = dict(EXPECTED_COMMON, **EXPECTED[mode])
    names = set(expected) | {"spice_cpu_s"}
    assert set(figures) == names
    for name, value in expected.items():
        # printed to six figures; 2e-5 keeps the two error figures, read and model, apart by far
        assert figures[name] == pytest.approx(value, rel=2e-5, abs=1e-9), name

    # the judged figures, to the digit
    assert f"access_error_pct = {expected['access_error_pct']:.6g}\n" in out
    assert f"offset_margin_mv = {expected['offset_margin_mv']:.6g}\n" in out
    assert "t_dec_full_ns = 1.32\n" in out and "t_dec_ns = 1.3\n" in out

    # the CPU is the sum of the stand-ins' own, as each run folder records it
    run = bench.root / "run"
    recorded = sum(float((run / name / "cpu.txt").read_text()) for name in os.listdir(run)
                   if (run / name / "cpu.txt").exists())
    assert len([name for name in os.listdir(run) if (run / name / "cpu.txt").exists()]) == 13
    assert figures["spice_cpu_s"] == pytest.approx(recorded, abs=0.05 * 13 + 1e-3)

    # the parameter file the model was given, and how it was run
    parameters = {}
    for line in (run / "model_params.txt").read_text().splitlines():
        if not line.startswith("#"):
            name, value = line.split()
            parameters[name] = float(value)
    assert parameters == pytest.approx({name: expected[name] for name in model_bench.model_params.PARAMETERS},
                                       rel=1e-5)
    assert "tt_standin, " + ("fast" if mode else "low-voltage") + " mode" in (run / "model_params.txt").read_text()
    assert json.loads((data / "vvp_args.json").read_text()) == [
        "-n", str(bench.root / "model_run.vvp"), f"+model_params={run / 'model_params.txt'}", f"+fast={mode}",
        "+words=0FA5", f"+period_ns={PERIOD_NS[mode]:g}", "+input_mv=25", "+decisions=800"]


def test_decks_each_get_their_own_seed(bench, capsys):
    bench(1)
    assert bench.run() == 0
    run = bench.root / "run"
    for seed in model_bench.SEEDS:
        assert f".option seed={seed}" in (run / f"header_seed_{seed}.spice").read_text()
        assert "mos_tt_mismatch" in (run / f"header_seed_{seed}.spice").read_text()


def replace_in(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def garble_waves(path):
    lines = path.read_text().splitlines()
    fields = lines[len(lines) // 2].split()
    fields[2] = "1.2000000e+0x"
    lines[len(lines) // 2] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")


FAILURES = {
    "sense exits non-zero": lambda data: (data / "sense" / "status").write_text("1"),
    "replica stops on a timestep": lambda data: replace_in(
        data / "replica_lv" / "log", "No. of Data Rows", "doAnalyses: TRAN:  Timestep too small\nNo. of Data Rows"),
    "decoder waves garbled": lambda data: garble_waves(data / "decoder" / "waves.txt"),
    "read waves cut short": lambda data: (data / "read" / "read_waves.txt").write_text(
        "\n".join((data / "read" / "read_waves.txt").read_text().splitlines()[:5]) + "\n"),
    "read waves lost": lambda data: os.remove(data / "read" / "read_waves.txt"),
    "offset log garbled": lambda data: replace_in(data / "offset_4" / "log", "offset_mv_3 = ", "offset_mv_3 = x"),
    "offset log missing a bit": lambda data: replace_in(data / "offset_7" / "log", "offset_mv_5", "offset_nv_5"),
    "sense at another supply": lambda data: sense_waves(str(data / "sense" / "waves.txt"), 1.0),
    "model exits non-zero": lambda data: (data / "vvp_status").write_text("1"),
    "model access garbled": lambda data: replace_in(data / "vvp_out", "access_ns = 2.132", "access_ns = 2.13.2"),
    "model prints no count": lambda data: replace_in(data / "vvp_out", "wrong_decisions = 3\n", ""),
    "model count not whole": lambda data: replace_in(data / "vvp_out", "wrong_decisions = 3", "wrong_decisions = 3.5"),
    "model count over the decisions": lambda data: replace_in(
        data / "vvp_out", "wrong_decisions = 3", "wrong_decisions = 801"),
    "model prints a figure twice": lambda data: replace_in(
        data / "vvp_out", "bit_errors = 0\n", "bit_errors = 0\nparam_tau_ns = 0.06\n"),
}

REASONS = {
    "sense exits non-zero": "sense: ngspice exited with 1",
    "replica stops on a timestep": "replica lv: doAnalyses: TRAN:  Timestep too small",
    "decoder waves garbled": "decoder/waves.txt",
    "read waves cut short": "read_waves.txt: only 4 rows",
    "read waves lost": "no waveform file",
    "offset log garbled": "offset_mv of bit 3 reads 'x",
    "offset log missing a bit": "offset_mv of bits [0, 1, 2, 3, 4, 6, 7]",
    "sense at another supply": "sense ran at 1.000 V",
    "model exits non-zero": "model exited with 1",
    "model access garbled": "access_ns reads '2.13.2'",
    "model prints no count": "missing wrong_decisions",
    "model count not whole": "counted 3.5 wrong decisions",
    "model count over the decisions": "counted 801.0 wrong decisions of 800",
    "model prints a figure twice": "param_tau_ns printed twice",
}


@pytest.mark.parametrize("failure", sorted(FAILURES))
def test_a_failed_or_garbled_run_fails_main(bench, capsys, failure):
    data = bench(1)
    FAILURES[failure](data)
    assert bench.run() != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "model bench failed" in captured.err
    assert REASONS[failure] in captured.err
