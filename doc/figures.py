#!/usr/bin/env python3
# generates the datasheet figures in doc/ from spec/values.csv and the model's block runs

import argparse
import csv
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from drift import DriftError, box_drift  # noqa: E402
from vanbor import model  # noqa: E402

DOC = Path(__file__).resolve().parent
HEADER = ["row", "where", "value", "unit", "netlist"]

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
MARKERS = {"tt": "o", "ss_cold": "s", "ff_hot": "^"}
TEMP_ENDS = (-20, 85)
TEMPS = np.arange(-20, 86, 1.0)
MISMATCH_SEEDS = 30

FALL_LIMITS = (1.46, 1.54)
RISE_MAX = 1.60

# controller timing at the 2 MHz clock
CLOCK_US = 0.5
SETTLE_CLOCKS = 4
BIT_CLOCKS = 8
SETTLE_CODE = 16

SIZE = (6.4, 4.2)
DPI = 100


class FigureError(Exception):
    pass


# sign-off values

def read_values(path):
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise FigureError(f"cannot read {path}: {error.strerror}")
    except csv.Error as error:
        raise FigureError(f"{path} is not a readable csv file ({error})")

    if not lines or lines[0] != HEADER:
        raise FigureError(f"{path} does not start with the line {','.join(HEADER)}")
    table = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(HEADER):
            raise FigureError(f"{path} line {number} holds {len(fields)} fields, not {len(HEADER)}")
        row, where, text, unit, netlist = fields
        if (row, where) in table:
            raise FigureError(f"{path} line {number} repeats {row} at {where}")
        table[row, where] = {"text": text, "unit": unit, "netlist": netlist}
    return table


def value(table, row, where, unit="V"):
    entry = table.get((row, where))
    if entry is None:
        raise FigureError(f"values.csv has no {row} row at {where}")
    if entry["unit"] != unit:
        raise FigureError(f"{row} at {where} is in {entry['unit']!r}, not {unit}")
    try:
        number = float(entry["text"])
    except ValueError:
        raise FigureError(f"{row} at {where} is not a number: {entry['text']!r}")
    if not math.isfinite(number):
        raise FigureError(f"{row} at {where} is not finite")
    return number


def extracted_cells(values_path):
    """Cells that the run simulated from their extracted layout, by the netlists it kept beside spec/."""
    folder = Path(values_path).resolve().parent.parent / "netlists"
    return {path.name[:-len(".spice")] for path in folder.glob("*.spice")
            if path.is_file() and not path.name.endswith(".schematic.spice")}


def source(table, keys, extracted=()):
    """Legend text for the transistor rows, from their netlist column.

    signoff marks a row schematic when any block of it is, so a run with only
    the bandgap core extracted is told apart by the netlists of the run.
    """
    netlists = sorted({table[key]["netlist"] for key in keys})
    for netlist in netlists:
        if netlist not in ("extracted", "schematic"):
            raise FigureError(f"values.csv names an unknown netlist {netlist!r}")
    if netlists == ["extracted"] or "vanbor_bandgap" in extracted:
        return "transistors, extracted core"
    return "transistors, schematic"


def transistor_thresholds(table, extracted=()):
    """Falling and rising thresholds at both temperature ends of each corner, and function_tt."""
    points = {}
    for corner in CORNERS:
        points[corner] = {
            kind: [(temp, value(table, f"{kind}_threshold", f"{corner} temp={temp}")) for temp in TEMP_ENDS]
            for kind in ("falling", "rising")
        }
    keys = [(f"{kind}_threshold", f"{corner} temp={temp}")
            for corner in CORNERS for kind in ("falling", "rising") for temp in TEMP_ENDS]
    function_tt = value(table, "function_tt", "tt")
    return points, function_tt, source(table, keys + [("function_tt", "tt")], extracted)


def mismatch_thresholds(table, extracted=()):
    """Falling threshold of each transistor mismatch seed at tt, seeds 1 to 30 and no others."""
    wanted = [f"tt sample {seed}" for seed in range(1, MISMATCH_SEEDS + 1)]
    found = {where for row, where in table if row == "falling_threshold_mismatch"}
    extra = sorted(found - set(wanted))
    if extra:
        raise FigureError(f"values.csv has falling_threshold_mismatch rows outside tt seeds 1 to "
                          f"{MISMATCH_SEEDS}: {', '.join(extra)}")
    keys = [("falling_threshold_mismatch", where) for where in wanted]
    return np.array([value(table, *key) for key in keys]), source(table, keys, extracted)


# model

def model_runs(folder):
    runs = {}
    for corner in CORNERS:
        path = Path(folder) / corner / "blocks.json"
        blocks = model.read(path)
        if not isinstance(blocks, dict):
            raise FigureError(f"{path} is not a table")
        if blocks.get("corner") != corner:
            raise FigureError(f"{path} holds the runs of corner {blocks.get('corner')!r}, not {corner}")
        runs[corner] = {"params": model.parameters(blocks), "sigmas": model.sigmas(blocks)}
    return runs


def search_transient(offsets):
    """Trim code against time in us from the start of the settle clocks, as step edges."""
    steps = model.search_steps(offsets)
    times, codes = [0.0], [SETTLE_CODE]
    time = SETTLE_CLOCKS * CLOCK_US
    for trial, _ in steps:
        times.append(time)
        codes.append(trial)
        time += BIT_CLOCKS * CLOCK_US
    times.append(time)
    codes.append(steps[-1][1])
    return np.array(times), np.array(codes), steps


def reference_curves(runs):
    curves = {}
    for corner in CORNERS:
        params = runs[corner]["params"]
        vref = model.reference_at(params, TEMPS)
        curves[corner] = {"vref": vref, "drift": box_drift(TEMPS, vref), "code": params["code"]}
    return curves


def widest_spread(runs):
    """Model samples of the corner with the largest 3 sigma spread of the falling threshold."""
    spreads = {}
    for corner in CORNERS:
        samples = model.sample(runs[corner]["params"], runs[corner]["sigmas"])
        spreads[corner] = (model.spread_3sigma(samples), samples)
    worst = max(CORNERS, key=lambda corner: spreads[corner][0])
    return worst, *spreads[worst]


# figures

def thresholds_figure(plt, runs, points, function_tt, transistors):
    figure, (falling, rising) = plt.subplots(2, 1, sharex=True, figsize=SIZE, dpi=DPI, layout="constrained")
    for corner in CORNERS:
        vfall, vrise = model.thresholds(runs[corner]["params"], TEMPS)
        colour = COLOURS[corner]
        falling.plot(TEMPS, vfall, color=colour, linewidth=1.2)
        rising.plot(TEMPS, vrise, color=colour, linewidth=1.2)
        for axes, kind in ((falling, "falling"), (rising, "rising")):
            temps, volts = zip(*points[corner][kind])
            axes.plot(temps, volts, MARKERS[corner], color=colour, markersize=5, markerfacecolor="none")
    falling.plot([27], [function_tt], "*", color=COLOURS["tt"], markersize=9)

    for limit in FALL_LIMITS:
        falling.axhline(limit, color="grey", linewidth=0.6, linestyle="--")
    rising.axhline(RISE_MAX, color="grey", linewidth=0.6, linestyle="--")
    falling.set_ylim(1.45, 1.55)
    falling.set_yticks(np.arange(1.46, 1.545, 0.02))
    rising.set_ylim(1.51, 1.61)
    rising.set_yticks(np.arange(1.52, 1.605, 0.02))
    falling.set_ylabel("falling (V)")
    rising.set_ylabel("rising (V)")
    rising.set_xlabel("temperature (°C)")
    rising.set_xlim(-25, 90)
    for axes in (falling, rising):
        axes.grid(True, linewidth=0.3)

    handles = [plt.Line2D([], [], color=COLOURS[corner], marker=MARKERS[corner], markerfacecolor="none",
                          linewidth=1.2, label=corner) for corner in CORNERS]
    handles += [
        plt.Line2D([], [], color="grey", linewidth=1.2, label="line: model"),
        plt.Line2D([], [], color="grey", marker="o", markerfacecolor="none", linestyle="none",
                   label=f"markers: {transistors}"),
        plt.Line2D([], [], color="black", marker="*", markersize=9, linestyle="none", label="function_tt"),
        plt.Line2D([], [], color="grey", linewidth=0.6, linestyle="--", label="limit"),
    ]
    figure.legend(handles=handles, loc="outside lower center", ncol=4, fontsize=8, frameon=False)
    figure.suptitle("Thresholds after calibration, model and transistors", fontsize=10)
    return figure


def reference_figure(plt, curves):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI, layout="constrained")
    for corner in CORNERS:
        curve = curves[corner]
        axes.plot(TEMPS, curve["vref"], color=COLOURS[corner], linewidth=1.2,
                  label=f"{corner}, code {curve['code']}, {curve['drift']:.1f} ppm/°C")
    axes.set_xlabel("temperature (°C)")
    axes.set_ylabel("VREF (V)")
    axes.set_xlim(-25, 90)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8, loc="lower right", title="corner, code, box drift −20 to 85 °C", title_fontsize=8)
    axes.set_title("VREF after calibration at VDD 1.50 V, model", fontsize=10)
    return figure


def calibration_figure(plt, params, times, codes, steps):
    bit_us = BIT_CLOCKS * CLOCK_US
    end = times[-1] + 2 * bit_us
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI, layout="constrained")
    axes.step(np.append(times, end), np.append(codes, codes[-1]), where="post", color="black", linewidth=1.2)
    axes.axvspan(0, times[1], color="grey", alpha=0.15, linewidth=0)
    axes.text(times[1] / 2, 2, "settle", ha="center", fontsize=8)
    for bit, (start, (trial, _)) in enumerate(zip(times[1:], steps)):
        axes.axvline(start, color="grey", linewidth=0.5, linestyle=":")
        axes.text(start + bit_us / 2, 2, f"bit {4 - bit}", ha="center", fontsize=8)
        axes.annotate(f"{trial:05b}", (start + bit_us / 2, trial), xytext=(0, 4), textcoords="offset points",
                      ha="center", fontsize=8)
    axes.axvline(times[-1], color="grey", linewidth=0.5, linestyle=":")
    axes.text((times[-1] + end) / 2, 2, "final code", ha="center", fontsize=8)
    axes.annotate(f"{codes[-1]:05b}", ((times[-1] + end) / 2, codes[-1]), xytext=(0, 4),
                  textcoords="offset points", ha="center", fontsize=8)

    axes.set_xlim(0, end)
    axes.set_ylim(0, 32)
    axes.set_yticks(range(0, 33, 4))
    axes.set_xlabel("time from the start of the search sequence (µs), 2 MHz clock")
    axes.set_ylabel("trim code")
    axes.grid(True, axis="y", linewidth=0.3)
    axes.set_title(f"Calibration at tt, the model's search on the block runs (code {codes[-1]}, "
                   f"offset left {params['residual'] * 1e6:.0f} µV)", fontsize=10)
    return figure


def histogram_figure(plt, worst, spread, samples, seeds, transistors):
    mean = samples.mean()
    low = math.floor(min(samples.min(), seeds.min()) * 1e3) / 1e3
    high = math.ceil(max(samples.max(), seeds.max()) * 1e3) / 1e3
    bins = np.arange(low, high + 0.5e-3, 1e-3)

    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI, layout="constrained")
    model_counts, _, _ = axes.hist(samples, bins=bins, weights=np.full(samples.size, 100 / samples.size),
                                   color="tab:blue", alpha=0.45, label=f"model, {worst}, {samples.size} samples")
    seed_counts, _, _ = axes.hist(seeds, bins=bins, weights=np.full(seeds.size, 100 / seeds.size),
                                  histtype="step", color="black", linewidth=1.2,
                                  label=f"{transistors}, tt, {seeds.size} seeds")
    axes.axvline(mean, color="tab:blue", linewidth=1.0, label=f"model mean {mean:.4f} V")
    for edge in (mean - spread, mean + spread):
        axes.axvline(edge, color="tab:blue", linewidth=1.0, linestyle="--")
    axes.plot([], [], color="tab:blue", linewidth=1.0, linestyle="--", label=f"model 3σ, ±{spread * 1e3:.1f} mV")

    # headroom above the bars keeps the legend clear of them
    axes.set_ylim(0, 1.25 * max(model_counts.max(), seed_counts.max()))
    axes.set_xlabel("falling threshold (V)")
    axes.set_ylabel("share of dies per 1 mV bin (%)")
    axes.legend(fontsize=8, loc="upper left")
    axes.set_title(f"Falling threshold over mismatch, model at {worst} (widest model spread)", fontsize=10)
    return figure


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet figures into doc/.")
    parser.add_argument("values", nargs="?", default="build/signoff/vanbor/spec/values.csv")
    parser.add_argument("model_runs", nargs="?", default="build/signoff/vanbor/spec/model",
                        help="folder with the tt, ss_cold and ff_hot block runs of the model bench")
    args = parser.parse_args(argv)

    # every input is read and every figure computed before the first file is written
    try:
        table = read_values(args.values)
        extracted = extracted_cells(args.values)
        points, function_tt, transistors = transistor_thresholds(table, extracted)
        seeds, seed_source = mismatch_thresholds(table, extracted)
        runs = model_runs(args.model_runs)
        curves = reference_curves(runs)
        times, codes, steps = search_transient(runs["tt"]["params"]["offsets_cal"])
        worst, spread, samples = widest_spread(runs)
    except (FigureError, DriftError, model.ModelError) as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    drawings = {
        "thresholds_temperature.png": lambda: thresholds_figure(plt, runs, points, function_tt, transistors),
        "vref_temperature.png": lambda: reference_figure(plt, curves),
        "calibration_code.png": lambda: calibration_figure(plt, runs["tt"]["params"], times, codes, steps),
        "threshold_histogram.png": lambda: histogram_figure(plt, worst, spread, samples, seeds, seed_source),
    }
    for name, draw in drawings.items():
        figure = draw()
        figure.savefig(DOC / name, dpi=DPI)
        plt.close(figure)
        print(f"wrote doc/{name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
