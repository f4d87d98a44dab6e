#!/usr/bin/env python3
"""kousa model bench: block runs at the corner, the model's parameters, and the model against a transistor read."""
import argparse
import concurrent.futures
import math
import os
import re
import subprocess
import sys

import model_params
import read_post
from model_params import ParameterError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = os.path.join(ROOT, "bench", "model")
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
BUFFERS = ["sg13g2_buf_1", "sg13g2_buf_2"]
MODEL = "build/model/model_run.vvp"

READ_WORDS = [0, 15, 10, 5]
REPLICA_ROW = 0
SEEDS = list(range(1, 9))
PERIOD_NS = {1: 10.0, 0: 20.0}
INPUT_MV = 25
DECISIONS = 800

ERROR = re.compile(r"^\s*error|error:|failed|timestep too small|simulation interrupted|aborted", re.IGNORECASE)
# ngspice tries source stepping after gmin stepping fails, and says so; only a failure of the last
# method (or the transient operating point it then falls back to) is a failed operating point.
GMIN_RETRIED = re.compile(r"^warning: (dynamic|true) gmin stepping failed$", re.IGNORECASE)
MISMATCH_SECTIONS = re.compile(r"^(\.lib\s+\S*corner(MOSlv|MOShv|RES|CAP|HBT)\.lib\s+)(\w+?)(_mismatch)?\s*$",
                               re.IGNORECASE)


class BenchError(Exception):
    pass


# decks

def kit_buffers(pdk_root):
    """The kit's buffers that the decks drive their inputs with, cut from its cell netlist."""
    path = os.path.join(pdk_root, KIT_CELLS)
    if not os.path.isfile(path):
        raise BenchError(f"no kit cell netlist at {path}")
    text = open(path).read()
    pieces = []
    for name in BUFFERS:
        match = re.search(rf"^\.subckt {name} .*?^\.ends.*?$", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if not match:
            raise BenchError(f"{path} has no {name}")
        pieces.append(match.group(0))
    return "\n".join(pieces) + "\n"


def mismatch_header(text, seed):
    """The corner's header with the kit's mismatch sections and a seed of our own."""
    lines, switched = [], 0
    for line in text.splitlines():
        match = MISMATCH_SECTIONS.match(line)
        if match:
            line = f"{match.group(1)}{match.group(3)}_mismatch"
            switched += 1
        lines.append(line)
    if switched == 0:
        raise BenchError("the header has no transistor library to switch to its mismatch section")
    body = "\n".join(lines)
    body, seeds = re.subn(r"\bseed\s*=\s*\d+", f"seed={seed}", body)
    if seeds == 0:
        body += f"\n.option seed={seed}"
    return body + "\n"


def compose(deck, includes, overrides=None):
    """A deck file with our includes after its title and the overrides ahead of its .end."""
    lines = open(deck).read().rstrip().splitlines()
    if not lines or lines[-1].strip().lower() != ".end":
        raise BenchError(f"{deck} does not end with .end")
    folder = os.path.dirname(os.path.abspath(deck))
    body = []
    for line in lines[1:-1]:
        match = re.match(r"^\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if match and not os.path.isabs(match.group(1)):
            line = f".include {os.path.normpath(os.path.join(folder, match.group(1)))}"
        body.append(line)
    head = [lines[0]] + [f".include {path}" for path in includes]
    tail = [f".param {name}={value}" for name, value in (overrides or {}).items()]
    return "\n".join(head + body + tail + [".end"]) + "\n"


# runs

def run_spice(job):
    name, folder, text = job
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "deck.sp"), "w") as handle:
        handle.write(text)
    with open(os.path.join(folder, "run.log"), "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                   stdin=subprocess.DEVNULL)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    with open(os.path.join(folder, "cpu.txt"), "w") as handle:
        handle.write(f"{cpu:.1f}\n")
    log_text = open(os.path.join(folder, "run.log")).read()
    errors = [line.strip() for line in log_text.splitlines()
              if ERROR.search(line) and not GMIN_RETRIED.match(line.strip())]
    if process.returncode != 0:
        errors.insert(0, f"ngspice exited with {process.returncode}")
    return name, errors, cpu


def run_all(jobs, workers):
    failures, cpu = [], 0.0
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run_spice, job) for job in jobs]
        for future in concurrent.futures.as_completed(futures):
            if future.cancelled():
                continue
            name, errors, seconds = future.result()
            cpu += seconds
            if errors:
                failures.append(f"{name}: {errors[0]}")
                for other in futures:
                    other.cancel()
    if failures:
        raise BenchError("simulation failed: " + "; ".join(sorted(failures)))
    return cpu


# the bench

def environment():
    values = {}
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_SPEED", "SIGNOFF_VDD",
                "SIGNOFF_VDD_FAST"):
        if not os.environ.get(key):
            raise BenchError(f"{key} is not set; the bench runs under signoff")
        values[key] = os.environ[key]
    speed = float(values["SIGNOFF_SPEED"])
    if speed not in (0.0, 1.0):
        raise BenchError(f"SIGNOFF_SPEED is {values['SIGNOFF_SPEED']}, 0 or 1 expected")
    values["fast"] = int(speed)
    values["vdd"] = float(values["SIGNOFF_VDD_FAST"] if speed else values["SIGNOFF_VDD"])
    return values


def signs_of(word):
    return [1 if (word >> bit) & 1 else -1 for bit in range(model_params.BITS)]


def same_supply(waves, supply, run):
    if abs(model_params.supply_of(waves) - supply) > 1e-3:
        raise BenchError(f"{run} ran at {model_params.supply_of(waves):.3f} V, the decoder at {supply:.3f} V")


def parameters_from_runs(folder, fast, image, row_of):
    word_on_row = {row: word for word, row in row_of.items()}
    replica_signs = signs_of(image[word_on_row[REPLICA_ROW]])

    decoder = model_params.load(os.path.join(folder, "decoder", "waves.txt"), model_params.DECODER_WAVES)
    t_dec, _ = model_params.decoder_delay(decoder, [row_of[word] for word in READ_WORDS])

    supply = model_params.supply_of(decoder)
    replica = {}
    for mode, label in ((1, "fast"), (0, "lv")):
        waves = model_params.load(os.path.join(folder, f"replica_{label}", "waves.txt"), model_params.REPLICA_WAVES)
        same_supply(waves, supply, f"replica_{label}")
        replica[mode] = model_params.replica_read(waves, replica_signs)

    waves = model_params.load(os.path.join(folder, "sense", "waves.txt"), model_params.SENSE_WAVES)
    same_supply(waves, supply, "sense")
    sense = model_params.sense_fit(waves)

    samples, clipped = [], 0
    for seed in SEEDS:
        values, ends = model_params.offset_samples(open(os.path.join(folder, f"offset_{seed}", "run.log")).read())
        samples += values
        clipped += ends
    mean, sigma = model_params.offset_statistics(samples)

    parameters = {
        "vdd_v": supply,
        "t_dec_ns": t_dec * 1e9,
        "t_rep_fast_ns": replica[1]["t_rep"] * 1e9,
        "t_rep_lv_ns": replica[0]["t_rep"] * 1e9,
        "slew_mv_per_ns": replica[fast]["slew"] * 1e-6,
        "tau_ns": sense["tau"] * 1e9,
        "t_out_ns": sense["t_out"] * 1e9,
        "offset_mean_mv": mean,
        "offset_sigma_mv": sigma,
        "t_cycle_fast_ns": replica[1]["t_cycle"] * 1e9,
        "t_cycle_lv_ns": replica[0]["t_cycle"] * 1e9,
    }
    return parameters, len(samples), clipped


def full_path_decoder_delay(folder, row_of):
    """CLK to the selected wordline in the transistor read, beside the decoder deck's figure."""
    waves = model_params.load(os.path.join(folder, "read_waves.txt"), model_params.DECODER_WAVES)
    delay, _ = model_params.decoder_delay(waves, [row_of[word] for word in READ_WORDS])
    return delay


def transistor_read(folder, image_path, map_path):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "read_post.py"), "--dir", folder,
                             "--image", image_path, "--map", map_path,
                             "--order", ",".join(str(word) for word in READ_WORDS)],
                            capture_output=True, text=True, cwd=ROOT)
    with open(os.path.join(folder, "post.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"read post failed: {result.stderr.strip()}")
    figures = model_params.parse_figures(result.stdout, ("bit_errors", "access_ns", "split_mv"))
    if figures["bit_errors"] != 0:
        raise BenchError(f"the four-word read has {figures['bit_errors']:.0f} wrong bits, so its access means nothing")
    return figures


def run_model(model, parameter_file, fast, folder):
    # Corners run at once, so the bench never builds the model itself; it only refuses a stale one.
    if not os.path.isfile(os.path.join(ROOT, model)):
        raise BenchError(f"no model at {model}; build it first (make model-run)")
    if model == MODEL and subprocess.run(["make", "-s", "-q", MODEL], cwd=ROOT).returncode != 0:
        raise BenchError(f"{model} is older than its sources; run make model-run")
    command = ["vvp", "-n", model, f"+model_params={parameter_file}", f"+fast={fast}",
               "+words=" + "".join(f"{word:X}" for word in READ_WORDS),
               f"+period_ns={PERIOD_NS[fast]:g}", f"+input_mv={INPUT_MV}", f"+decisions={DECISIONS}"]
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT, stdin=subprocess.DEVNULL)
    with open(os.path.join(folder, "model.log"), "w") as handle:
        handle.write(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"model exited with {result.returncode}: {(result.stderr or result.stdout).strip()[-200:]}")
    figures = model_params.parse_figures(result.stdout, ("access_ns", "split_mv", "bit_errors", "p_wrong",
                                                         "wrong_expected", "wrong_decisions"))
    count = figures["wrong_decisions"]
    if count != int(count) or not 0 <= count <= DECISIONS:
        raise BenchError(f"the model counted {count} wrong decisions of {DECISIONS}")
    return figures


def check_echo(figures, parameters):
    """Each parameter the model says it read must be the one written."""
    for name in model_params.PARAMETERS:
        echoed = figures.get(f"param_{name}")
        if echoed is None:
            raise BenchError(f"the model did not print param_{name}")
        if not math.isclose(echoed, parameters[name], rel_tol=1e-4, abs_tol=1e-6):
            raise BenchError(f"the model read {name} = {echoed}, the file holds {parameters[name]:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once (default 2)")
    parser.add_argument("--model", default=MODEL)
    parser.add_argument("--image", default="rom/image.hex")
    parser.add_argument("--map", default="rom/row_map.csv")
    args = parser.parse_args(argv)

    try:
        env = environment()
        folder = env["SIGNOFF_DIR"]
        fast = env["fast"]
        image_path = os.path.join(ROOT, args.image)
        map_path = os.path.join(ROOT, args.map)
        image = read_post.load_image(image_path)
        row_of = read_post.load_row_map(map_path)

        # decks
        buffers = os.path.join(folder, "buffers.spice")
        with open(buffers, "w") as handle:
            handle.write(kit_buffers(os.environ.get("PDK_ROOT", "/opt/pdk")))
        header_text = open(env["SIGNOFF_HEADER"]).read()
        plain = [env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], buffers]

        def deck(name):
            return os.path.join(DECKS, f"{name}.spice")

        def place(name):
            return os.path.join(folder, name)

        jobs = [("read", place("read"), compose(deck("read"), plain)),
                ("decoder", place("decoder"), compose(deck("decoder"), plain))]
        for seed in SEEDS:
            header = place(f"header_seed_{seed}.spice")
            with open(header, "w") as handle:
                handle.write(mismatch_header(header_text, seed))
            jobs.append((f"offset seed {seed}", place(f"offset_{seed}"),
                         compose(deck("offset"), [header, env["SIGNOFF_NETLIST"], buffers])))
        jobs += [("replica fast", place("replica_fast"), compose(deck("replica"), plain, {"mode": 1})),
                 ("replica lv", place("replica_lv"), compose(deck("replica"), plain, {"mode": 0})),
                 ("sense", place("sense"), compose(deck("sense"), plain))]
        spice_cpu = run_all(jobs, args.jobs)

        # parameters
        parameters, samples, clipped = parameters_from_runs(folder, fast, image, row_of)
        if abs(parameters["vdd_v"] - env["vdd"]) > 1e-3:
            raise BenchError(f"the block runs ran at {parameters['vdd_v']:.3f} V, the corner's mode at {env['vdd']} V")
        parameter_file = place("model_params.txt")
        model_params.write_parameters(parameter_file, parameters, [
            f"kousa model parameters, {os.environ.get('SIGNOFF_CORNER', 'unnamed corner')}, "
            f"{'fast' if fast else 'low-voltage'} mode, written by scripts/model_bench.py",
            "both replica delays and cycles are from block runs at vdd_v; the slew is this mode's",
            f"offset over {samples} amplifiers, eight of sa_row at each of {len(SEEDS)} seeds, "
            f"{clipped} of them at an end of the +-64 mV bisection"])

        # the transistor read and the model on the same words
        read = transistor_read(place("read"), image_path, map_path)
        t_dec_full = full_path_decoder_delay(place("read"), row_of) * 1e9
        model = run_model(args.model, parameter_file, fast, folder)
        check_echo(model, parameters)

        # The decoder delay comes from its own block run, so the error after the wordline is shown apart.
        error_pct = model_params.access_error_pct(model["access_ns"], read["access_ns"])
        after_wordline_pct = model_params.access_error_pct(model["access_ns"] - parameters["t_dec_ns"],
                                                           read["access_ns"] - t_dec_full)
        margin = model_params.offset_margin(parameters["offset_mean_mv"], parameters["offset_sigma_mv"])
    except (BenchError, ParameterError, read_post.ReadError, OSError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1

    formula, formula_split = model_params.model_access(parameters, fast)
    figures = [("access_error_pct", error_pct), ("access_less_dec_error_pct", after_wordline_pct),
               ("read_access_ns", read["access_ns"]), ("model_access_ns", model["access_ns"]),
               ("formula_access_ns", formula), ("t_dec_full_ns", t_dec_full),
               ("read_split_mv", read["split_mv"]), ("model_split_mv", model["split_mv"]),
               ("formula_split_mv", formula_split),
               ("model_bit_errors", model["bit_errors"]),
               ("offset_samples", samples), ("offset_clipped", clipped), ("offset_margin_mv", margin),
               ("p_wrong", model["p_wrong"]), ("wrong_expected", model["wrong_expected"]),
               ("wrong_decisions", model["wrong_decisions"])]
    figures += [(name, parameters[name]) for name in model_params.PARAMETERS]
    figures.append(("spice_cpu_s", spice_cpu))
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
