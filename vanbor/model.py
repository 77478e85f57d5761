"""Falling and rising thresholds of vanbor from the parameters of its block runs.

The reference is the Kuijk core with the op-amp offset left by the search,

    VREF = Vbe1 + (R2/R1) * dVbe - (1 + R2/R1) * Vos,    Vos = v(a) - v(b)

and the comparator trips when the VDD divider's tap crosses the reference tap,

    VDD_fall = (k_ref * VREF + Vcmp_fall) / k_fall
    VDD_rise = (k_ref * VREF + Vcmp_rise) / k_rise

where Vcmp is the comparator's input offset on the slow ramp, its delay included.
Over temperature, Vbe1 follows the usual bandgap form, dVbe = VT (ln N + m
ln(T/T0)) with a small m for the branches' unequal base currents, and R2/R1
and the divider ratios are straight lines. The residual offset is set at
the calibration temperature and moves with temperature as the offset at a held
code does, a parabola in temperature. The comparator terms are read at the
calibration temperature and held over temperature. The reference noise is an estimate from .noise, because ngspice's
devices are silent in transient.
"""

import argparse
import json
import math
import sys

import numpy as np

BOLTZMANN_OVER_Q = 8.617333262e-5
KELVIN = 273.15
T0 = 300.15
CODES = 32
SAMPLES = 2000
SAMPLE_SEED = 1

SWEEP_KEYS = ("temp", "vbe", "dvbe", "ratio", "offset", "k_ref", "k_fall", "k_rise")
SEED_KEYS = ("offset", "carry", "vbe", "dvbe", "ratio", "k_ref", "k_fall", "comparator_fall")


class ModelError(Exception):
    pass


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (np.asarray(temp_c, dtype=float) + KELVIN)


# temperature fits

def fit_vbe(temps, vbe):
    """Vbe(T) = VG0 (1 - T/T0) + Vbe0 T/T0 - c VT ln(T/T0), least squares in VG0, Vbe0, c."""
    kelvin = np.asarray(temps, dtype=float) + KELVIN
    ratio = kelvin / T0
    basis = np.column_stack([1 - ratio, ratio, -BOLTZMANN_OVER_Q * kelvin * np.log(ratio)])
    (vg0, vbe0, curvature), *_ = np.linalg.lstsq(basis, np.asarray(vbe, dtype=float), rcond=None)
    return {"vg0": float(vg0), "vbe0": float(vbe0), "curvature": float(curvature)}


def vbe(temp_c, fit):
    kelvin = np.asarray(temp_c, dtype=float) + KELVIN
    ratio = kelvin / T0
    return (fit["vg0"] * (1 - ratio) + fit["vbe0"] * ratio
            - fit["curvature"] * BOLTZMANN_OVER_Q * kelvin * np.log(ratio))


def fit_dvbe(temps, values):
    """dVbe = VT (ln N + m ln(T/T0)), least squares in ln N and m."""
    kelvin = np.asarray(temps, dtype=float) + KELVIN
    vt = BOLTZMANN_OVER_Q * kelvin
    basis = np.column_stack([vt, vt * np.log(kelvin / T0)])
    (ln_n, curvature), *_ = np.linalg.lstsq(basis, np.asarray(values, dtype=float), rcond=None)
    return {"ln_n": float(ln_n), "curvature": float(curvature)}


def dvbe(temp_c, fit):
    kelvin = np.asarray(temp_c, dtype=float) + KELVIN
    return BOLTZMANN_OVER_Q * kelvin * (fit["ln_n"] + fit["curvature"] * np.log(kelvin / T0))


def offset_drift(temps, offsets, temp_cal):
    """Offset at a held code, offset(T) - offset(Tcal) = a (T - Tcal) + b (T - Tcal)^2, least squares."""
    away = np.asarray(temps, dtype=float) - temp_cal
    square, linear, _ = np.polyfit(away, np.asarray(offsets, dtype=float), 2)
    return float(linear), float(square)


def fit_line(temps, values):
    """value(T) = value0 (1 + tc (T - T0)), least squares."""
    kelvin = np.asarray(temps, dtype=float) + KELVIN
    slope, intercept = np.polyfit(kelvin - T0, np.asarray(values, dtype=float), 1)
    return {"value0": float(intercept), "tc": float(slope / intercept)}


def line(temp_c, fit):
    return fit["value0"] * (1 + fit["tc"] * (np.asarray(temp_c, dtype=float) + KELVIN - T0))


# search

def search(offsets):
    """Code the five-bit search ends at, from the op-amp offset at each code.

    Each trial keeps its bit while the offset at the trial code still has the
    sign of the offset at code 0. The decision sits half a step past the trial
    code, so the search ends at the code whose offset is nearest zero.
    """
    offsets = np.asarray(offsets, dtype=float)
    if offsets.shape != (CODES,):
        raise ModelError(f"the offset table holds {offsets.size} codes, not {CODES}")
    sign = 1.0 if offsets[-1] < offsets[0] else -1.0
    code = 0
    for bit in reversed(range(5)):
        trial = code | (1 << bit)
        half_step = (offsets[trial] - offsets[trial - 1]) / 2
        if sign * (offsets[trial] - half_step) > 0:
            code = trial
    return code


def search_steps(offsets):
    """Trial code of each bit and the code kept after it, most significant bit first."""
    offsets = np.asarray(offsets, dtype=float)
    final = search(offsets)
    steps = []
    code = 0
    for bit in reversed(range(5)):
        trial = code | (1 << bit)
        code = trial if final & (1 << bit) else code
        steps.append((trial, code))
    return steps


# thresholds

def reference(vbe1, dvbe, ratio, offset):
    return vbe1 + ratio * dvbe - (1 + ratio) * offset


def reference_at(params, temp_c, residual=None):
    """VREF at temp_c with the code held from the search at the calibration temperature."""
    if residual is None:
        residual = params["residual"]
    away = np.asarray(temp_c, dtype=float) - params["temp"]
    linear, square = params["offset_drift"]
    offset = residual + linear * away + square * away ** 2
    return reference(vbe(temp_c, params["vbe"]), dvbe(temp_c, params["dvbe"]), line(temp_c, params["ratio"]),
                     offset)


def thresholds(params, temp_c, residual=None):
    """Falling and rising VDD thresholds at temp_c, with the residual offset after the search."""
    vref = reference_at(params, temp_c, residual)
    tap = line(temp_c, params["k_ref"]) * vref
    vfall = (tap + params["comparator_fall"]) / line(temp_c, params["k_fall"])
    vrise = (tap + params["comparator_rise"]) / line(temp_c, params["k_rise"])
    return vfall, vrise


# parameters from the block runs

def number(value, what):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{what} is not a number")
    if not math.isfinite(value):
        raise ModelError(f"{what} is not finite")
    return value


def numbers(values, what, length=None):
    if not isinstance(values, list):
        raise ModelError(f"{what} is not a list")
    values = [number(value, what) for value in values]
    if length is not None and len(values) != length:
        raise ModelError(f"{what} holds {len(values)} values, not {length}")
    return np.array(values)


def field(blocks, key):
    if key not in blocks:
        raise ModelError(f"the block runs have no {key}")
    return blocks[key]


def parameters(blocks):
    """Fit the model to the nominal block runs of one corner."""
    sweep = field(blocks, "sweep")
    if not isinstance(sweep, dict):
        raise ModelError("sweep is not a table")
    columns = {key: numbers(field(sweep, key), f"sweep {key}") for key in SWEEP_KEYS}
    if len({len(values) for values in columns.values()}) != 1 or len(columns["temp"]) < 4:
        raise ModelError("the sweep columns differ in length or hold under four points")

    offsets_cal = numbers(field(blocks, "offset_cal"), "offset_cal", CODES)
    offsets_run = numbers(field(blocks, "offset_run"), "offset_run", CODES)
    code = search(offsets_cal)
    temps = columns["temp"]
    return {
        "temp": number(field(blocks, "temp"), "temp"),
        "vbe": fit_vbe(temps, columns["vbe"]),
        "dvbe": fit_dvbe(temps, columns["dvbe"]),
        "ratio": fit_line(temps, columns["ratio"]),
        "offset_drift": offset_drift(temps, columns["offset"], number(field(blocks, "temp"), "temp")),
        "k_ref": fit_line(temps, columns["k_ref"]),
        "k_fall": fit_line(temps, columns["k_fall"]),
        "k_rise": fit_line(temps, columns["k_rise"]),
        "offsets_cal": offsets_cal,
        "offsets_run": offsets_run,
        "code": code,
        "residual": float(offsets_run[code]),
        "comparator_fall": number(field(blocks, "comparator_fall"), "comparator_fall"),
        "comparator_rise": number(field(blocks, "comparator_rise"), "comparator_rise"),
        "noise_vr": number(field(blocks, "noise_vr"), "noise_vr"),
    }


def sigmas(blocks):
    """Mismatch sigma of each term from the seeded block runs.

    The core's own part, Vbe1 + (R2/R1) dVbe, is taken as one term, because a
    pnp or resistor draw moves Vbe1, dVbe and the ratio together.
    """
    seeds = field(blocks, "seeds")
    if not isinstance(seeds, list) or len(seeds) < 3:
        raise ModelError("the block runs hold under three mismatch seeds")
    for index, seed in enumerate(seeds):
        if not isinstance(seed, dict):
            raise ModelError(f"seed {index} is not a table")
    values = {key: numbers([field(seed, key) for seed in seeds], f"seeds {key}") for key in SEED_KEYS}
    values["core"] = values["vbe"] + values["ratio"] * values["dvbe"]
    return {key: float(np.std(column, ddof=1)) for key, column in values.items()}


# mismatch samples

def sample(params, spread, count=SAMPLES, seed=SAMPLE_SEED):
    """Falling thresholds of count dies at the calibration temperature.

    Each die draws its op-amp offset and a step error at the code 16 carry, is
    searched on the shifted table, and draws its core, divider and comparator
    terms. Terms are taken as independent, and the reference noise is added as
    one more draw, which makes the spread pessimistic.
    """
    generator = np.random.default_rng(seed)
    temp = params["temp"]
    upper = np.arange(CODES) >= CODES // 2
    result = np.empty(count)
    for index in range(count):
        shift = generator.normal(0, spread["offset"])
        carry = generator.normal(0, spread["carry"]) * upper
        code = search(params["offsets_cal"] + shift + carry)
        residual = params["offsets_run"][code] + shift + carry[code]

        vref = reference_at(params, temp, residual)
        vref += generator.normal(0, spread["core"])
        tap = (line(temp, params["k_ref"]) + generator.normal(0, spread["k_ref"])) * vref
        tap += params["comparator_fall"] + generator.normal(0, spread["comparator_fall"])
        tap += generator.normal(0, params["noise_vr"])
        result[index] = tap / (line(temp, params["k_fall"]) + generator.normal(0, spread["k_fall"]))
    return result


def spread_3sigma(values):
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise ModelError("the samples are too few or not finite")
    return 3 * float(np.std(values, ddof=1))


def read(path):
    try:
        with open(path) as handle:
            return json.load(handle)
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error.strerror}")
    except json.JSONDecodeError as error:
        raise ModelError(f"{path} is not valid block-run output ({error.msg})")


# records from stored block runs

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("kind", choices=["curve", "spread", "search"])
    parser.add_argument("blocks", nargs="+", help="blocks.json written by the model bench, one a corner")
    parser.add_argument("--step", type=float, default=1.0, help="curve: temperature step, C")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    args = parser.parse_args(argv)

    try:
        for path in args.blocks:
            blocks = read(path)
            if not isinstance(blocks, dict):
                raise ModelError(f"{path} is not a table")
            params = parameters(blocks)
            corner = blocks.get("corner", path)
            if args.kind == "curve":
                for temp in np.arange(-20, 85 + args.step / 2, args.step):
                    vfall, vrise = thresholds(params, temp)
                    print(f"{corner} {temp:6.1f} C  fall {vfall:.5f} V  rise {vrise:.5f} V")
            elif args.kind == "search":
                steps = " ".join(f"{trial:05b}>{kept:05b}" for trial, kept in search_steps(params["offsets_cal"]))
                print(f"{corner}  trials {steps}  code {params['code']}  residual {params['residual'] * 1e6:.1f} uV")
            else:
                values = sample(params, sigmas(blocks), args.samples)
                print(f"{corner}  mean {values.mean():.5f} V  3 sigma {spread_3sigma(values) * 1e3:.2f} mV"
                      f"  min {values.min():.5f} V  max {values.max():.5f} V  ({args.samples} samples)")
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
