#!/usr/bin/env python3
"""Datasheet plots from the run folders of a sign-off run (signoff run or signoff sim), and layout plots of the built GDS."""
import argparse
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import klayout.db as db  # noqa: E402
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ["tt", "ss_cold", "sf_cold", "fs_hot", "ff_hot"]
MODES = {0: "low-voltage", 1: "fast"}
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class PlotError(Exception):
    pass


def figures(log):
    log = Path(log)
    if not log.is_file():
        raise PlotError(f"missing {log}")
    values = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return values


def figure(log, name):
    values = figures(log)
    if name not in values:
        raise PlotError(f"{log}: no {name}")
    return values[name]


def run_folder(spec, bench, corner, speed):
    """A corner's run folder; signoff names it with the speed as 1 or 1.0."""
    for suffix in (f"speed_{speed}", f"speed_{speed}.0"):
        folder = spec / bench / f"{corner}_{suffix}"
        if folder.is_dir():
            return folder
    raise PlotError(f"no run of {bench} at {corner}, speed {speed} under {spec}")


def read_waves(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"missing {path}")
    with path.open() as stream:
        names = stream.readline().split()
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != len(names):
        raise PlotError(f"{path}: {data.shape} does not match its {len(names)} names")
    return {name: data[:, index] for index, name in enumerate(names)}


def rising_edges(time, wave, level):
    above = wave >= level
    return time[1:][above[1:] & ~above[:-1]]


# read at ss_cold, low-voltage mode
def plot_read(spec, out):
    waves = read_waves(run_folder(spec, "read", "ss_cold", 0) / "read_waves.txt")
    time = waves["time"] * 1e9
    supply = waves["supply"][0]

    # the read of word 5 (0xAA) after word 10 (0x55), so every bit of DOUT turns over
    half = supply / 2
    clk_edges = rising_edges(time, waves["clk"], half)
    word_line = "wl5"
    selected = rising_edges(time, waves[word_line], half)
    if not len(clk_edges) or not len(selected):
        raise PlotError("the ss_cold read has no clock edge or no read of word 5")
    edge = clk_edges[clk_edges < selected[-1]][-1]
    window = (time >= edge - 2.0) & (time <= edge + 22.0)

    fig, axes = plt.subplots(4, 1, sharex=True, figsize=(6.4, 6.0))
    axes[0].plot(time[window], waves["clk"][window], label="CLK")
    axes[0].plot(time[window], waves[word_line][window], label=word_line.upper())
    axes[1].plot(time[window], waves["sae_n"][window], label="SAE_N")
    axes[1].plot(time[window], waves["wlen"][window], label="WLEN")
    axes[2].plot(time[window], waves["bl0"][window], label="BL0")
    axes[2].plot(time[window], waves["blb0"][window], label="BLB0")
    axes[3].plot(time[window], waves["dout0"][window], label="DOUT0")
    axes[3].plot(time[window], waves["dout1"][window], label="DOUT1")
    for axis in axes:
        axis.set_ylabel("V")
        axis.set_ylim(-0.05 * supply, 1.1 * supply)
        axis.legend(loc="right", fontsize=8)
        axis.grid(alpha=0.3)
    axes[-1].set_xlabel("time (ns)")
    axes[0].set_title("Read at ss_cold, 0.9 V, low-voltage mode (extracted sa_row)", fontsize=10)
    fig.tight_layout()
    fig.savefig(out, dpi=100)
    plt.close(fig)


# access and split against corner
def plot_corners(spec, out):
    fig, axes = plt.subplots(1, 2, figsize=(8.0, 3.4))
    positions = np.arange(len(CORNERS))
    for speed, mode in MODES.items():
        access = [figure(run_folder(spec, "read", corner, speed) / "post.log", "access_ns") for corner in CORNERS]
        split = [figure(run_folder(spec, "read", corner, speed) / "post.log", "split_mv") for corner in CORNERS]
        axes[0].plot(positions, access, "o-", label=mode)
        axes[1].plot(positions, split, "o-", label=mode)
    axes[0].axhline(4, color="C1", linestyle="--", linewidth=1, label="fast limit")
    axes[0].axhline(15, color="C0", linestyle="--", linewidth=1, label="low-voltage limit")
    axes[1].axhline(80, color="k", linestyle="--", linewidth=1, label="limit")
    axes[0].set_ylabel("access (ns)")
    axes[1].set_ylabel("split at enable (mV)")
    for axis in axes:
        axis.set_xticks(positions, CORNERS, fontsize=8)
        axis.legend(fontsize=8)
        axis.grid(alpha=0.3)
    axes[0].set_ylim(bottom=0)
    axes[1].set_ylim(bottom=0)
    fig.suptitle("Read bench, extracted sa_row", fontsize=10)
    fig.tight_layout()
    fig.savefig(out, dpi=100)
    plt.close(fig)


# offset histogram of the extracted row
def plot_offset(spec, out):
    fig, axis = plt.subplots(figsize=(6.0, 3.4))
    for temp in (-40, 125):
        logs = sorted((spec / "offset").glob(f"tt_temp_{temp}_vdd_0.9_sample_*/run.log"))
        if len(logs) < 2:
            raise PlotError(f"no offset samples at {temp} C under {spec}")
        offsets = np.array([figure(log, "offset_mv") for log in logs])
        axis.hist(offsets, bins=np.arange(-16, 17, 2), alpha=0.6,
                  label=f"{temp} C: sigma {offsets.std(ddof=1):.2f} mV, {len(offsets)} samples")
    axis.set_xlabel("input offset (mV)")
    axis.set_ylabel("samples")
    axis.set_title("Amplifier input offset, tt, 0.9 V (extracted sa_row)", fontsize=10)
    axis.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(out, dpi=100)
    plt.close(fig)


# model against transistors
def plot_model(spec, out):
    fig, axis = plt.subplots(figsize=(6.0, 3.4))
    positions = np.arange(len(CORNERS))
    for speed, mode in MODES.items():
        runs = [figures(run_folder(spec, "model", corner, speed) / "command.log") for corner in CORNERS]
        for name in ("read_access_ns", "model_access_ns"):
            if any(name not in run for run in runs):
                raise PlotError(f"a model run has no {name}")
        axis.plot(positions, [run["read_access_ns"] for run in runs], "o-", label=f"{mode}, transistors")
        axis.plot(positions, [run["model_access_ns"] for run in runs], "x--", label=f"{mode}, model")
    axis.set_xticks(positions, CORNERS, fontsize=8)
    axis.set_ylabel("access (ns)")
    axis.set_ylim(bottom=0)
    axis.set_title("Model bench: model against the four-word transistor read", fontsize=10)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out, dpi=100)
    plt.close(fig)


def plot_layout(gds, out, width=1200):
    script = Path(__file__).with_name("plot_layout.py")
    result = subprocess.run(["klayout", "-zz", "-rd", f"gds={gds}", "-rd", f"png={out}", "-rd", f"width={width}",
                             "-r", str(script)], capture_output=True, text=True)
    if result.returncode != 0 or not Path(out).is_file():
        raise PlotError(f"klayout could not plot {gds}: {result.stderr.strip()}")


def read_cell(layout, gds, name):
    if not Path(gds).is_file():
        raise PlotError(f"missing {gds}")
    layout.read(str(gds))
    if not layout.has_cell(name):
        raise PlotError(f"{gds} has no cell {name}")
    return layout.cell(name)


# sa_row, rom_array abutted above it and rt_column beside the array
def stack_column(layouts, gds):
    layout = db.Layout()
    row = read_cell(layout, layouts / "sa_row.gds", "sa_row")
    array = read_cell(layout, layouts / "rom_array.gds", "rom_array")
    replica = read_cell(layout, layouts / "rt_column.gds", "rt_column")
    row_box, array_box = row.dbbox(), array.dbbox()
    array_at = db.DVector(0, row_box.top - array_box.bottom)
    replica_at = array_at + db.DVector(array_box.right, array_box.bottom)

    top = layout.create_cell("column_stack")
    top.insert(db.DCellInstArray(row.cell_index(), db.DTrans()))
    top.insert(db.DCellInstArray(array.cell_index(), db.DTrans(array_at)))
    top.insert(db.DCellInstArray(replica.cell_index(), db.DTrans(replica_at)))
    gds.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(gds))


def plot_column_stack(layouts, work, out):
    gds = work / "column_stack.gds"
    stack_column(layouts, gds)
    plot_layout(gds, out, width=800)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True, help="output folder of signoff run signoff/kousa.toml")
    parser.add_argument("--gds", default="build/layout/sa_row.gds")
    parser.add_argument("--layouts", default="build/layout", help="folder of sa_row, rom_array and rt_column GDS")
    parser.add_argument("--work", default="build/plots", help="folder for the assembled column stack GDS")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)
    spec = Path(args.run) / "spec"
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        plot_read(spec, out / "read_ss_cold_lv.png")
        plot_corners(spec, out / "access_split_corners.png")
        plot_offset(spec, out / "offset_histogram.png")
        plot_model(spec, out / "model_agreement.png")
        plot_layout(args.gds, out / "sa_row_layout.png")
        plot_column_stack(Path(args.layouts), Path(args.work), out / "column_stack_layout.png")
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    print(f"plots written to {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
