"""Tests of the model bench's parameter extraction on synthetic waveforms with known answers."""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import model_bench  # noqa: E402
import model_params  # noqa: E402
from model_params import ParameterError  # noqa: E402

VDD = 1.2
STEP = 5e-12
EDGE = 50e-12
WORD_55 = [1, -1, 1, -1, 1, -1, 1, -1]


def wave(time, points):
    times, values = zip(*points)
    return np.interp(time, times, values)


def rise(at, low=0.0, high=VDD):
    return [(at - EDGE / 2, low), (at + EDGE / 2, high)]


def write_waves(path, waves):
    names = ["time"] + [name for name in waves if name != "time"]
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(waves[name] for name in names)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


# decoder

def decoder_waves(delays, rows, period=10e-9):
    time = np.arange(0.0, (len(delays) + 2.6) * period, STEP)
    clk = [(0.0, 0.0)]
    for edge in range(len(delays) + 2):
        start = (edge + 0.5) * period
        clk += rise(start) + rise(start + period / 2, VDD, 0.0)
    waves = {"time": time, "supply": np.full_like(time, VDD), "clk": wave(time, clk)}
    lines = {row: [(0.0, 0.0)] for row in range(16)}
    for index, (delay, row) in enumerate(zip(delays, rows)):
        start = (index + 2.5) * period
        lines[row] += rise(start + delay) + rise(start + 3e-9, VDD, 0.0)
    for row in range(16):
        waves[f"wl{row}"] = wave(time, lines[row] + [(time[-1], lines[row][-1][1])])
    return waves


@pytest.mark.parametrize("delays", [(1.0e-9, 1.3e-9), (1.3e-9, 1.0e-9)])
def test_decoder_delay_takes_the_slower_read(delays):
    worst, each = model_params.decoder_delay(decoder_waves(delays, [15, 0]), [15, 0])
    assert worst == pytest.approx(1.3e-9, abs=2e-12)
    assert each == pytest.approx(list(delays), abs=2e-12)


def test_decoder_delay_needs_the_selected_row():
    waves = decoder_waves((1.0e-9, 1.0e-9), [15, 3])
    with pytest.raises(ParameterError, match="WL0"):
        model_params.decoder_delay(waves, [15, 0])


def test_decoder_delay_rejects_a_wordline_left_high():
    waves = decoder_waves((1.0e-9, 1.0e-9), [15, 0])
    time = waves["time"]
    waves["wl15"] = np.where(time > 3e-8, VDD, waves["wl15"])
    with pytest.raises(ParameterError, match="WL15 is still high"):
        model_params.decoder_delay(waves, [15, 0])


def test_decoder_delay_needs_every_edge():
    waves = decoder_waves((1.0e-9,), [15])
    with pytest.raises(ParameterError, match="CLK edges"):
        model_params.decoder_delay(waves, [15, 0])


# replica and column

def replica_waves(development=0.6e-9, slews=None, signs=WORD_55, cycle=4e-9, clock=6e-9, to_wordline=1e-9):
    slews = slews or [250e6] * 8
    time = np.arange(0.0, clock + 10e-9, STEP)
    wordline = clock + to_wordline
    enable = wordline + development
    waves = {"time": time, "supply": np.full_like(time, VDD)}
    # the clock buffer glitches on the supply ramp, as it does in ngspice
    waves["clk"] = wave(time, [(0.0, 0.0), (0.15e-9, 0.0), (0.2e-9, 0.8 * VDD), (0.25e-9, 0.0)] + rise(clock)
                        + rise(clock + 5e-9, VDD, 0.0) + [(time[-1], 0.0)])
    waves["wl"] = wave(time, [(0.0, 0.0)] + rise(wordline) + rise(enable + 1e-9, VDD, 0.0) + [(time[-1], 0.0)])
    # SAE_N falls at enable and rises 1.5 ns later; the start flop is reset in between
    waves["sae_n"] = wave(time, [(0.0, VDD)] + rise(enable, VDD, 0.0) + rise(enable + 1.5e-9) + [(time[-1], VDD)])
    waves["rst_b"] = wave(time, [(0.0, VDD)] + rise(enable + 0.5e-9, VDD, 0.0) + rise(clock + cycle)
                          + [(time[-1], VDD)])
    for bit, (sign, slew) in enumerate(zip(signs, slews)):
        falling = [(0.0, VDD), (wordline, VDD), (enable, VDD - slew * development),
                   (enable + 1e-9, VDD - slew * development), (enable + 2e-9, VDD), (time[-1], VDD)]
        steady = np.full_like(time, VDD)
        waves[f"bl{bit}"] = steady if sign > 0 else wave(time, falling)
        waves[f"blb{bit}"] = wave(time, falling) if sign > 0 else steady
    return waves


def test_replica_read_known_answer():
    result = model_params.replica_read(replica_waves(), WORD_55)
    assert result["t_rep"] == pytest.approx(0.6e-9, abs=2e-12)
    assert result["slew"] == pytest.approx(250e6, rel=0.01)
    assert result["split"] == pytest.approx(0.15, rel=0.01)
    assert result["t_cycle"] == pytest.approx(4e-9, abs=2e-12)
    assert result["t_wordline"] == pytest.approx(1e-9, abs=2e-12)


@pytest.mark.parametrize("slow_bit", [0, 7])
def test_replica_read_takes_the_least_slew(slow_bit):
    slews = [250e6] * 8
    slews[slow_bit] = 200e6
    result = model_params.replica_read(replica_waves(slews=slews), WORD_55)
    assert result["slew"] == pytest.approx(200e6, rel=0.01)


def test_replica_read_rejects_a_split_of_the_wrong_sign():
    inverted = [-sign for sign in WORD_55]
    with pytest.raises(ParameterError, match="wrong sign"):
        model_params.replica_read(replica_waves(), inverted)


# sense path

TAU = 50e-12
T_OUT = 300e-12


def sense_waves(slower="fall", extra=20e-12, splits=(0.08, 0.32), pulses=2, wrong_direction=None):
    time = np.arange(0.0, 15e-9, STEP)
    enables = [2.7e-9, 11.6e-9][:pulses]
    sae = [(0.0, VDD)]
    for enable in enables:
        sae += rise(enable, VDD, 0.0) + rise(enable + 2e-9)
    waves = {"time": time, "supply": np.full_like(time, VDD), "sae_n": wave(time, sae + [(time[-1], VDD)])}
    enable = enables[-1]
    for bit, (sign, group) in enumerate(zip(model_params.SENSE_SIGNS, model_params.SENSE_GROUPS)):
        split = splits[0] if group == "small" else splits[1]
        low = [(0.0, VDD), (6e-9, VDD), (6.1e-9, VDD - split), (time[-1], VDD - split)]
        waves[f"bl{bit}"] = wave(time, low) if sign < 0 else np.full_like(time, VDD)
        waves[f"blb{bit}"] = wave(time, low) if sign > 0 else np.full_like(time, VDD)
        delay = TAU * math.log(VDD / 2 / split) + T_OUT
        if (sign > 0) == (slower == "rise"):
            delay += extra
        direction = sign if bit != wrong_direction else -sign
        before, after = (0.0, VDD) if direction > 0 else (VDD, 0.0)
        waves[f"dout{bit}"] = wave(time, [(0.0, before), (enable + delay - EDGE / 2, before),
                                          (enable + delay + EDGE / 2, after), (time[-1], after)])
    return waves


@pytest.mark.parametrize("slower", ["rise", "fall"])
def test_sense_fit_known_answer_with_the_slower_direction(slower):
    result = model_params.sense_fit(sense_waves(slower=slower))
    assert result["tau"] == pytest.approx(TAU, rel=0.02)
    assert result["t_out"] == pytest.approx(T_OUT + 20e-12, abs=2e-12)


def test_sense_fit_needs_both_reads():
    with pytest.raises(ParameterError, match="SAE_N falls 1 times"):
        model_params.sense_fit(sense_waves(pulses=1))


def test_sense_fit_rejects_an_output_that_moves_the_wrong_way():
    with pytest.raises(ParameterError, match="DOUT3"):
        model_params.sense_fit(sense_waves(wrong_direction=3))


def test_sense_fit_rejects_equal_splits():
    with pytest.raises(ParameterError, match="too close"):
        model_params.sense_fit(sense_waves(splits=(0.2, 0.22)))


# offset

OFFSETS = [1.0, -2.0, 3.0, 0.5, -1.5, 2.5, 4.0, -0.5]


def offset_log(values, clipped=()):
    return "\n".join(f"offset_mv_{bit} = {value}\noffset_clipped_{bit} = {int(bit in clipped)}\n"
                     f"last_latch_mv_{bit} = 100" for bit, value in enumerate(values))


OFFSET_LOG = offset_log(OFFSETS)


def test_offset_samples_and_statistics():
    samples, clipped = model_params.offset_samples("ngspice noise\n" + OFFSET_LOG)
    assert samples == [1.0, -2.0, 3.0, 0.5, -1.5, 2.5, 4.0, -0.5]
    assert clipped == 0
    assert model_params.offset_samples(offset_log(OFFSETS, clipped=(2, 6)))[1] == 2
    mean, sigma = model_params.offset_statistics(samples)
    assert mean == pytest.approx(0.875)
    assert sigma == pytest.approx(np.std(samples, ddof=1))


@pytest.mark.parametrize("log, message", [
    (OFFSET_LOG.replace("offset_mv_5 = 2.5\n", ""), "bits"),
    (OFFSET_LOG.replace("offset_mv_2 = 3.0", "offset_mv_2 = "), "reads ''"),
    (OFFSET_LOG.replace("offset_mv_2 = 3.0", "offset_mv_2 = nan"), "nan"),
    (OFFSET_LOG + "\noffset_mv_0 = 1.0", "twice"),
    (OFFSET_LOG.replace("offset_mv_2 = 3.0", "offset_mv_2 = 9000"), "9000"),
    (OFFSET_LOG.replace("offset_clipped_4 = 0", "offset_clipped_4 = 0.5"), "0.5"),
    (OFFSET_LOG.replace("offset_clipped_4 = 0\n", ""), "offset_clipped of bits"),
])
def test_offset_samples_reject_a_missing_or_garbled_log(log, message):
    with pytest.raises(ParameterError, match=message):
        model_params.offset_samples(log)


# figures and the parameter file

def test_parse_figures():
    text = "read 0 ...\naccess_ns = 2.5\nsplit_mv = 150\nnote = none\n"
    assert model_params.parse_figures(text, ("access_ns",)) == {"access_ns": 2.5, "split_mv": 150.0}
    with pytest.raises(ParameterError, match="missing p_wrong"):
        model_params.parse_figures(text, ("access_ns", "p_wrong"))
    with pytest.raises(ParameterError, match="reads 'x'"):
        model_params.parse_figures("access_ns = x\n", ("access_ns",))
    with pytest.raises(ParameterError, match="twice"):
        model_params.parse_figures("access_ns = 1\naccess_ns = 2\n", ("access_ns",))


PARAMETERS = {"vdd_v": 1.2, "t_dec_ns": 1.0, "t_rep_fast_ns": 0.5, "t_rep_lv_ns": 0.8, "slew_mv_per_ns": 300.0,
              "tau_ns": 0.05, "t_out_ns": 0.4, "offset_mean_mv": 1.0, "offset_sigma_mv": 5.0,
              "t_cycle_fast_ns": 4.0, "t_cycle_lv_ns": 4.5}


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "model_params.txt"
    model_params.write_parameters(path, PARAMETERS, ["a comment"])
    assert open(path).readline() == "# a comment\n"
    assert model_params.read_parameters(path) == PARAMETERS
    with pytest.raises(ParameterError, match="t_out_ns"):
        model_params.write_parameters(path, {name: value for name, value in PARAMETERS.items() if name != "t_out_ns"})
    with pytest.raises(ParameterError, match="nan"):
        model_params.write_parameters(path, dict(PARAMETERS, tau_ns=float("nan")))


def test_model_access_in_each_mode():
    fast, split = model_params.model_access(PARAMETERS, 1)
    assert split == pytest.approx(150.0)
    assert fast == pytest.approx(1.0 + 0.5 + 0.05 * math.log(600 / 150) + 0.4)
    slow, split = model_params.model_access(PARAMETERS, 0)
    assert split == pytest.approx(240.0)
    assert slow == pytest.approx(1.0 + 0.8 + 0.05 * math.log(600 / 240) + 0.4)


def test_missing_or_garbled_waves(tmp_path):
    with pytest.raises(ParameterError, match="no waveform file"):
        model_params.load(str(tmp_path / "waves.txt"), model_params.SENSE_WAVES)
    path = tmp_path / "garbled.txt"
    path.write_text("time supply sae_n\n" + "0 1.2 1.2\n" * 5 + "1e-9 1.2 x\n" + "2e-9 1.2 1.2\n" * 5)
    with pytest.raises(ParameterError, match="not a number"):
        model_params.load(str(path), ["supply", "sae_n"])


# the bench's assembly of the runs, in each mode

def bench_folder(tmp_path):
    image = [0x55 if word % 2 == 0 else 0xAA for word in range(16)]
    row_of = {word: word for word in range(16)}
    write_waves(str(tmp_path / "decoder" / "waves.txt"),
                decoder_waves((1.1e-9, 1.0e-9, 1.2e-9, 0.9e-9), model_bench.READ_WORDS))
    write_waves(str(tmp_path / "replica_fast" / "waves.txt"),
                replica_waves(development=0.5e-9, slews=[300e6] * 8, cycle=4e-9))
    write_waves(str(tmp_path / "replica_lv" / "waves.txt"),
                replica_waves(development=0.8e-9, slews=[200e6] * 8, cycle=5e-9))
    write_waves(str(tmp_path / "sense" / "waves.txt"), sense_waves())
    for seed in model_bench.SEEDS:
        os.makedirs(tmp_path / f"offset_{seed}")
        (tmp_path / f"offset_{seed}" / "run.log").write_text(
            offset_log([value + seed for value in OFFSETS], clipped=(seed - 1,) if seed < 3 else ()))
    return image, row_of


@pytest.mark.parametrize("fast", [1, 0])
def test_parameters_from_runs_keep_the_modes_apart(tmp_path, fast):
    image, row_of = bench_folder(tmp_path)
    parameters, samples, clipped = model_bench.parameters_from_runs(str(tmp_path), fast, image, row_of)
    assert (samples, clipped) == (64, 2)
    assert parameters["vdd_v"] == pytest.approx(VDD)
    assert parameters["t_dec_ns"] == pytest.approx(1.2, abs=0.002)
    assert parameters["t_rep_fast_ns"] == pytest.approx(0.5, abs=0.002)
    assert parameters["t_rep_lv_ns"] == pytest.approx(0.8, abs=0.002)
    assert parameters["t_cycle_fast_ns"] == pytest.approx(4.0, abs=0.002)
    assert parameters["t_cycle_lv_ns"] == pytest.approx(5.0, abs=0.002)
    assert parameters["slew_mv_per_ns"] == pytest.approx(300.0 if fast else 200.0, rel=0.01)
    assert parameters["tau_ns"] == pytest.approx(TAU * 1e9, rel=0.02)
    samples = [value + seed for seed in model_bench.SEEDS for value in OFFSETS]
    assert parameters["offset_mean_mv"] == pytest.approx(np.mean(samples))
    assert parameters["offset_sigma_mv"] == pytest.approx(np.std(samples, ddof=1))


def test_parameters_from_runs_fail_on_another_supply(tmp_path):
    image, row_of = bench_folder(tmp_path)
    waves = sense_waves()
    waves["supply"] = waves["supply"] * 0.75
    write_waves(str(tmp_path / "sense" / "waves.txt"), waves)
    with pytest.raises(model_bench.BenchError, match="sense ran at 0.900 V"):
        model_bench.parameters_from_runs(str(tmp_path), 1, image, row_of)


def test_parameters_from_runs_fail_on_a_missing_run(tmp_path):
    image, row_of = bench_folder(tmp_path)
    os.remove(tmp_path / "offset_5" / "run.log")
    with pytest.raises(OSError):
        model_bench.parameters_from_runs(str(tmp_path), 1, image, row_of)


# decks

HEADER = """* tt speed=1.0
.lib /kit/models/cornerMOSlv.lib mos_tt
.lib /kit/models/cornerMOShv.lib mos_tt
.lib /kit/models/cornerRES.lib res_typ
.lib /kit/models/cornerCAP.lib cap_typ
.lib /kit/models/cornerHBT.lib hbt_typ
.lib /kit/models/cornerDIO.lib dio_tt
.option seed=1 method=gear
.param vdd=1.2
"""


def test_mismatch_header():
    text = model_bench.mismatch_header(HEADER, 7)
    assert "cornerMOSlv.lib mos_tt_mismatch\n" in text
    assert "cornerRES.lib res_typ_mismatch\n" in text
    assert "cornerDIO.lib dio_tt\n" in text
    assert ".option seed=7 method=gear" in text
    assert "seed=1" not in text
    with pytest.raises(model_bench.BenchError):
        model_bench.mismatch_header(".param vdd=1.2\n", 1)


def test_compose(tmp_path):
    deck = tmp_path / "bench" / "deck.spice"
    deck.parent.mkdir()
    deck.write_text("* title\n.include ../spice/top.spice\nV1 a 0 1\n.end\n")
    text = model_bench.compose(str(deck), ["/run/header.spice", "/run/cells.spice"], {"mode": 0})
    lines = text.splitlines()
    assert lines[:3] == ["* title", ".include /run/header.spice", ".include /run/cells.spice"]
    assert lines[3] == f".include {tmp_path / 'spice' / 'top.spice'}"
    assert lines[-2:] == [".param mode=0", ".end"]
    deck.write_text("* title\nV1 a 0 1\n")
    with pytest.raises(model_bench.BenchError, match=".end"):
        model_bench.compose(str(deck), [])


# the bench's own figures

def test_access_error_is_taken_over_the_transistor_access():
    assert model_params.access_error_pct(2.100, 2.000) == pytest.approx(5.00, abs=1e-12)
    assert model_params.access_error_pct(2.000, 2.100) == pytest.approx(100 / 21, abs=1e-12)
    assert model_params.access_error_pct(2.000, 2.100) == pytest.approx(4.7619047619, abs=1e-9)


@pytest.mark.parametrize("model, transistor", [(2.0, 0.0), (2.0, -2.0), (0.0, 2.0), (float("nan"), 2.0)])
def test_access_error_rejects_an_access_that_is_not_positive(model, transistor):
    with pytest.raises(ParameterError):
        model_params.access_error_pct(model, transistor)


@pytest.mark.parametrize("mean", [4.0, -4.0])
def test_offset_margin_counts_the_lean_either_way(mean):
    assert model_params.offset_margin(mean, 5.0) == pytest.approx(19.0)
    assert model_params.offset_margin(0.0, 5.0) == pytest.approx(15.0)


def test_offset_margin_needs_a_sigma():
    with pytest.raises(ParameterError):
        model_params.offset_margin(4.0, 0.0)


def test_full_path_decoder_delay_from_the_read(tmp_path):
    row_of = {word: word for word in range(16)}
    delays = (1.1e-9, 1.4e-9, 1.2e-9, 0.9e-9)
    write_waves(str(tmp_path / "read_waves.txt"), decoder_waves(delays, model_bench.READ_WORDS))
    assert model_bench.full_path_decoder_delay(str(tmp_path), row_of) == pytest.approx(1.4e-9, abs=2e-12)
    os.remove(tmp_path / "read_waves.txt")
    with pytest.raises(ParameterError, match="no waveform file"):
        model_bench.full_path_decoder_delay(str(tmp_path), row_of)


# a simulator that stops must fail the bench

STOPPED = "doAnalyses: TRAN:  Timestep too small; time = 1.2345e-08, timestep = 1.25e-20: trouble with node \"xk.wl3\"\n"
BUFFERS = "".join(f".subckt {name} X A VDD VSS\n.ends\n" for name in model_bench.BUFFERS)


@pytest.fixture
def signoff_run(tmp_path, monkeypatch):
    """A run folder, corner header and kit as signoff would give them, and an ngspice of our own on PATH."""
    kit = tmp_path / "pdk" / os.path.dirname(model_bench.KIT_CELLS)
    kit.mkdir(parents=True)
    (kit / os.path.basename(model_bench.KIT_CELLS)).write_text(BUFFERS)
    (tmp_path / "header.spice").write_text(HEADER)
    (tmp_path / "cells.spice").write_text("* cells\n")
    (tmp_path / "run").mkdir()
    tools = tmp_path / "tools"
    tools.mkdir()
    for name, value in {"SIGNOFF_DIR": tmp_path / "run", "SIGNOFF_HEADER": tmp_path / "header.spice",
                        "SIGNOFF_NETLIST": tmp_path / "cells.spice", "SIGNOFF_SPEED": "1", "SIGNOFF_VDD": "1.2",
                        "SIGNOFF_VDD_FAST": "1.2", "PDK_ROOT": tmp_path / "pdk"}.items():
        monkeypatch.setenv(name, str(value))
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")

    def ngspice(log):
        script = tools / "ngspice"
        script.write_text(f"#!/bin/sh\ncat <<'LOG'\n{log}LOG\nexit 0\n")
        script.chmod(0o755)

    return ngspice


def test_timestep_too_small_fails_the_bench(signoff_run, capsys):
    signoff_run("Circuit: model decoder\n" + STOPPED)
    assert model_bench.main(["--jobs", "1"]) == 1
    assert "Timestep too small" in capsys.readouterr().err


def test_gmin_stepping_failed_then_source_stepping_passes(signoff_run, capsys):
    signoff_run("Circuit: model decoder\nNote: Starting dynamic gmin stepping\n"
                "Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\n"
                "Warning: True gmin stepping failed\nNote: Starting source stepping\n"
                "Note: Source stepping completed\nNo. of Data Rows : 1000\n")
    assert model_bench.main(["--jobs", "1"]) == 1
    error = capsys.readouterr().err
    assert "simulation failed" not in error
    assert "no waveform file" in error


def test_source_stepping_failed_fails_the_bench(signoff_run, capsys):
    signoff_run("Circuit: model decoder\nWarning: Dynamic gmin stepping failed\n"
                "Warning: True gmin stepping failed\nWarning: source stepping failed\n"
                "Note: Transient op started\nNo. of Data Rows : 1000\n")
    assert model_bench.main(["--jobs", "1"]) == 1
    assert "source stepping failed" in capsys.readouterr().err


def test_a_clean_log_gets_past_the_simulation(signoff_run, capsys):
    signoff_run("Circuit: model decoder\nNo. of Data Rows : 1000\n")
    assert model_bench.main(["--jobs", "1"]) == 1
    error = capsys.readouterr().err
    assert "simulation failed" not in error
    assert "no waveform file" in error
