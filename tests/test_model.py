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
