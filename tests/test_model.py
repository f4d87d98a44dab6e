"""The real-number model through model_run in Icarus, against its equations computed here."""
import math
import os
import re
import subprocess

import pytest
from scipy.stats import norm

ROOT = os.path.join(os.path.dirname(__file__), "..")
MODEL_RUN = os.path.join(ROOT, "build", "model", "model_run.vvp")
TYPED = os.path.join(ROOT, "tests", "cases", "model_equations.params")


@pytest.fixture(scope="module", autouse=True)
def model_run():
    subprocess.run(["make", "-s", "model-run"], cwd=ROOT, check=True)


def load(path):
    values = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split("#")[0].split()
            if fields:
                values[fields[0]] = float(fields[1])
    return values


def write(path, values):
    path.write_text("".join(f"{name} {value}\n" for name, value in values.items()))
    return str(path)


def run(params, **options):
    command = ["vvp", "-n", MODEL_RUN]
    if params is not None:
        command.append(f"+model_params={params}")
    command += [f"+{name}={value}" for name, value in options.items()]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return result.returncode, figures


def expected(values, fast):
    replica = values["t_rep_fast_ns"] if fast else values["t_rep_lv_ns"]
    split = values["slew_mv_per_ns"] * replica
    half = 500 * values["vdd_v"]
    regeneration = values["tau_ns"] * math.log(half / split) if split < half else 0.0
    return values["t_dec_ns"] + replica + regeneration + values["t_out_ns"], split


def p_wrong(values, input_mv):
    mean, sigma = values["offset_mean_mv"], values["offset_sigma_mv"]
    return 0.5 * (norm.sf((abs(input_mv) - mean) / sigma) + norm.sf((abs(input_mv) + mean) / sigma))


@pytest.mark.parametrize("fast", [0, 1])
def test_access_and_split(fast):
    values = load(TYPED)
    code, figures = run(TYPED, fast=fast, period_ns=10 if fast else 20)
    access, split = expected(values, fast)
    assert code == 0
    assert figures["access_ns"] == pytest.approx(access, abs=2e-4)
    assert figures["split_mv"] == pytest.approx(split, abs=2e-3)
    assert figures["bit_errors"] == 0


def test_no_regeneration_above_half_supply(tmp_path):
    values = load(TYPED)
    values["slew_mv_per_ns"] = 2000
    code, figures = run(write(tmp_path / "steep.params", values), fast=0, period_ns=20)
    access, split = expected(values, 0)
    assert code == 0 and split > 540
    assert figures["access_ns"] == pytest.approx(access, abs=2e-4)


@pytest.mark.parametrize("input_mv", [0, 1, 3, 5, 7])
def test_tail_against_scipy(tmp_path, input_mv):
    values = load(TYPED)
    values.update(offset_mean_mv=0, offset_sigma_mv=1)
    code, figures = run(write(tmp_path / "unit.params", values), input_mv=input_mv)
    assert code == 0
    assert figures["p_wrong"] == pytest.approx(norm.sf(input_mv), rel=2e-6)


@pytest.mark.parametrize("input_mv", [25, -25, 12.5])
def test_wrong_decisions(input_mv):
    values = load(TYPED)
    code, figures = run(TYPED, input_mv=input_mv, decisions=50000)
    assert code == 0
    assert figures["p_wrong"] == pytest.approx(p_wrong(values, input_mv), rel=2e-6)
    assert figures["wrong_expected"] == pytest.approx(50000 * p_wrong(values, input_mv), rel=2e-6)


# Seeded decisions: each of +decisions decisions at +input_mv of alternating sign draws its own offset
# from the file's mean and sigma, and wrong_decisions counts those that decide wrong.

def binomial_bounds(count, p, spread=4.5):
    """count x p within spread standard deviations of the binomial."""
    mean, sd = count * p, math.sqrt(count * p * (1 - p))
    return mean - spread * sd, mean + spread * sd


@pytest.mark.parametrize("seed", [None, 1, 2, 3])
def test_wrong_decisions_counted_at_one_sigma(tmp_path, seed):
    # sigma = 25 mV at 25 mV: p = Q(1) = 0.1587, 3173 +- 52 of 20,000 (4.5 sd is 7% of the mean)
    values = load(TYPED)
    values.update(offset_mean_mv=0, offset_sigma_mv=25)
    options = {"decisions": 20000} if seed is None else {"decisions": 20000, "model_seed": seed}
    code, figures = run(write(tmp_path / "one_sigma.params", values), **options)
    assert code == 0
    low, high = binomial_bounds(20000, norm.sf(1))
    assert low < figures["wrong_decisions"] < high
    assert figures["wrong_decisions"] == int(figures["wrong_decisions"])


def test_wrong_decisions_take_the_mean_and_alternate_the_sign(tmp_path):
    # A mean of +25 mV puts half the offsets above +25 mV and none below -25 mV (10 sigma), so only the
    # positive half of the inputs can decide wrong: 5000 +- 71 of 20,000. The same sign every time
    # would give about 10,000 or none.
    values = load(TYPED)
    values.update(offset_mean_mv=25, offset_sigma_mv=5)
    code, figures = run(write(tmp_path / "leaning.params", values), decisions=20000)
    assert code == 0
    low, high = binomial_bounds(10000, 0.5)
    assert low < figures["wrong_decisions"] < high


def test_wrong_decisions_agree_with_the_expected_count(tmp_path):
    values = load(TYPED)
    values.update(offset_mean_mv=2, offset_sigma_mv=12)
    code, figures = run(write(tmp_path / "wide.params", values), decisions=20000)
    assert code == 0
    low, high = binomial_bounds(20000, figures["p_wrong"])
    assert low < figures["wrong_decisions"] < high


@pytest.mark.parametrize("seed", [None, 1, 7, 123456])
def test_no_wrong_decision_where_no_offset_reaches_the_input(tmp_path, seed):
    # Box-Muller on a 32-bit draw reaches at most sqrt(-2 ln(0.5 / 2^32)) = 6.77 sigma, so with
    # sigma 3 mV no offset gets beyond 20.3 mV and every decision at 25 mV must be right.
    values = load(TYPED)
    values.update(offset_mean_mv=0, offset_sigma_mv=3)
    options = {"decisions": 20000} if seed is None else {"decisions": 20000, "model_seed": seed}
    code, figures = run(write(tmp_path / "narrow.params", values), **options)
    assert code == 0
    assert figures["wrong_decisions"] == 0
    assert 0 < figures["wrong_expected"] < 1e-5


def test_wrong_decisions_repeat_with_the_seed(tmp_path):
    values = load(TYPED)
    values.update(offset_mean_mv=0, offset_sigma_mv=25)
    params = write(tmp_path / "one_sigma.params", values)
    counts = [run(params, model_seed=seed)[1]["wrong_decisions"] for seed in (5, 5, 6, 7, 8)]
    assert counts[0] == counts[1]
    assert len(set(counts[1:])) > 1
    # the count draws after the amplifiers' offsets and leaves the reads alone
    assert run(params, model_seed=5, decisions=0)[1]["wrong_decisions"] == 0
    assert run(params, model_seed=5, decisions=0)[1]["bit_errors"] == run(params, model_seed=5)[1]["bit_errors"]


def test_eight_hundred_decisions_by_default(tmp_path):
    values = load(TYPED)
    values.update(offset_mean_mv=0, offset_sigma_mv=25)
    code, figures = run(write(tmp_path / "one_sigma.params", values))
    assert code == 0
    assert figures["wrong_expected"] == pytest.approx(800 * norm.sf(1), rel=2e-6)
    low, high = binomial_bounds(800, norm.sf(1))
    assert low < figures["wrong_decisions"] < high
    assert run(TYPED, decisions=-1)[0] != 0


def test_parameters_echoed():
    code, figures = run(TYPED)
    assert code == 0
    assert {name: figures[f"param_{name}"] for name in load(TYPED)} == pytest.approx(load(TYPED))


def test_edge_inside_the_cycle_gives_unknown_data():
    code, figures = run(TYPED, fast=1, period_ns=5.9, words="0123")
    assert code == 0
    assert figures["bit_errors"] == 3 * 8


def test_offsets_decide_wrong_against_small_splits(tmp_path):
    values = load(TYPED)
    values["offset_sigma_mv"] = 500
    params = write(tmp_path / "wide.params", values)
    first = run(params)[1]["bit_errors"]
    assert first > 0
    assert run(params)[1]["bit_errors"] == first
    assert {run(params, model_seed=seed)[1]["bit_errors"] for seed in range(1, 6)} != {first}


@pytest.mark.parametrize("change", ["missing", "unknown", "garbled", "twice", "no_value", "negative"])
def test_bad_parameter_files_stop(tmp_path, change):
    text = open(TYPED).read()
    if change == "missing":
        text = re.sub(r"^tau_ns .*\n", "", text, flags=re.M)
    elif change == "unknown":
        text += "nokit_gain 3\n"
    elif change == "garbled":
        text = text.replace("tau_ns 0.085", "tau_ns 0.08S")
    elif change == "twice":
        text += "vdd_v 1.2\n"
    elif change == "negative":
        text = text.replace("slew_mv_per_ns 240", "slew_mv_per_ns -240")
    else:
        text = text.replace("tau_ns 0.085", "tau_ns")
    path = tmp_path / "bad.params"
    path.write_text(text)
    code, figures = run(str(path))
    assert code != 0 and "access_ns" not in figures


def test_missing_parameter_file_stops(tmp_path):
    assert run(str(tmp_path / "none.params"))[0] != 0
    assert run(None)[0] != 0


def test_image_with_comments(tmp_path):
    image = tmp_path / "image.hex"
    image.write_text("# header\n\n" + "".join(f"{word * 17:02X}  # word {word}\n" for word in range(16)))
    code, figures = run(TYPED, model_image=str(image), words="0123456789abcdef")
    assert code == 0 and figures["bit_errors"] == 0


@pytest.mark.parametrize("lines", [["55"] * 15, ["55"] * 15 + ["155"], ["55"] * 17])
def test_bad_images_stop(tmp_path, lines):
    image = tmp_path / "image.hex"
    image.write_text("\n".join(lines) + "\n")
    assert run(TYPED, model_image=str(image))[0] != 0
