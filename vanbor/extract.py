"""Reset thresholds, escape and release times from a bench's waveform table."""

import argparse
import math
import os
import sys

import numpy as np

STEP = 1e-9

# a supply set to exactly 1.62 V settles a few uV below it behind the source resistance
REACH = 1e-3

LOGIC_SUPPLY = 0.9

# a reference that ends outside this band has not started, or has railed
VREF_WINDOW = (1.15, 1.35)


class WaveformError(Exception):
    pass


def load(path, names=("time", "v(vdd)", "v(rst_n)")):
    """Read an ngspice wrdata table written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error.strerror}")
    if not lines:
        raise WaveformError(f"{path} is empty")

    header = [name.lower() for name in lines[0]]
    missing = [name for name in names if name not in header]
    if missing:
        raise WaveformError(f"{path} has no column {', '.join(missing)}")

    try:
        rows = np.array([[float(value) for value in row] for row in lines[1:]])
    except ValueError:
        raise WaveformError(f"{path} holds a value that is not a number")
    if rows.ndim != 2 or rows.shape[0] < 2 or rows.shape[1] != len(header):
        raise WaveformError(f"{path} has too few rows or ragged rows")
    if not np.all(np.isfinite(rows)):
        raise WaveformError(f"{path} holds nan or inf")
    if np.any(np.diff(rows[:, header.index("time")]) < 0):
        raise WaveformError(f"{path} has time running backwards")

    return {name: rows[:, header.index(name)] for name in names}


def resample(wave, step=STEP, supply="v(vdd)"):
    time = wave["time"]
    grid = np.arange(time[0], time[-1], step)
    columns = [np.interp(grid, time, wave[name]) for name in ("v(vdd)", "v(rst_n)")]
    if supply != "v(vdd)":
        columns.append(np.interp(grid, time, wave[supply]))
    return (grid, *columns)


def reset_high(vdd, rst):
    # rst_n counts as released above half the supply
    return rst > 0.5 * vdd


def edges(time, high):
    """Times and directions (+1 rise, -1 fall) of every change of a logic trace."""
    change = np.nonzero(np.diff(high.astype(int)))[0]
    return [(time[index + 1], 1 if high[index + 1] else -1) for index in change]


def trip(wave, start, supply="v(vdd)"):
    """Falling and rising thresholds over the slow down-and-up ramp after start.

    The thresholds are read on the supply column, which may be the ramp ahead
    of its seeded noise, while reset_n is judged against the pin's own VDD.
    """
    time, pin, rst, *ramp = resample(wave, supply=supply)
    vdd = ramp[0] if ramp else pin
    keep = time >= start
    time, pin, rst, vdd = time[keep], pin[keep], rst[keep], vdd[keep]
    high = reset_high(pin, rst)
    if not high[0]:
        raise WaveformError("reset_n is low when the threshold ramp starts")

    changes = edges(time, high)
    falls = [moment for moment, direction in changes if direction < 0]
    rises = [moment for moment, direction in changes if direction > 0]
    if not falls or not rises:
        raise WaveformError("reset_n does not fall and rise again over the ramp")

    # thresholds are taken at the first fall and the last rise, chatter shows in toggles
    vfall = float(np.interp(falls[0], time, vdd))
    vrise = float(np.interp(rises[-1], time, vdd))
    return {
        "vfall_v": vfall,
        "vrise_v": vrise,
        "hyst_mv": (vrise - vfall) * 1e3,
        "toggles": len(changes),
    }


def escape(wave, low=0.9, high=1.46, armed=False):
    """Time reset_n is high while low <= VDD < high.

    With armed, reset_n must be released before VDD first falls below high after power-up.
    """
    time, vdd, rst = resample(wave)
    if armed:
        start, _ = dip_window(vdd, 0, high - 0.01, high)
        released_before(vdd, rst, start, "the supply falls")
    inside = (vdd >= low) & (vdd < high) & reset_high(vdd, rst)
    return {"escape_ns": float(np.count_nonzero(inside) * STEP * 1e9)}


def dip_window(vdd, start, level, back):
    """Indices from VDD first at or below level until it is back at back, searched from start.

    The search begins once VDD has been at back, so the power-up ramp is never taken for a dip.
    """
    up = np.nonzero(vdd[start:] >= back)[0]
    if up.size == 0:
        raise WaveformError(f"VDD never reaches {back} V before the dip to {level} V")
    ready = start + up[0]
    below = np.nonzero(vdd[ready:] <= level)[0]
    if below.size == 0:
        raise WaveformError(f"VDD never falls to {level} V")
    first = ready + below[0]
    after = np.nonzero(vdd[first:] >= back)[0]
    if after.size == 0:
        raise WaveformError(f"VDD does not come back to {back} V after the dip to {level} V")
    return first, first + after[0]


def released_before(vdd, rst, index, what="the dip"):
    """Fail unless reset_n is high on the supply's plateau just before index.

    A dip or brown-out bench judges the reset from the armed state; a bench that never
    released reset_n would read 0 ns however the reset behaves, so it must fail instead.
    The plateau is the last sample before index within 10 mV of the highest supply so far.
    """
    if index <= 0:
        raise WaveformError(f"no supply before {what}")
    top = vdd[:index].max()
    plateau = np.nonzero(vdd[:index] >= top - 0.01)[0][-1]
    if not reset_high(vdd[plateau], rst[plateau]):
        raise WaveformError(f"reset_n is not released before {what}")


def dip_escape(wave, first=1.41, back=1.46):
    """Time reset_n is high from VDD first at or below first until VDD is back at back."""
    time, vdd, rst = resample(wave)
    start, stop = dip_window(vdd, 0, first, back)
    released_before(vdd, rst, start)
    inside = reset_high(vdd[start:stop], rst[start:stop])
    return {"escape_ns": float(np.count_nonzero(inside) * STEP * 1e9)}


def dips(wave, levels, back=1.46):
    """Escape of each dip in turn, counted from VDD first within 10 mV of its level until VDD is back."""
    time, vdd, rst = resample(wave)
    figures = {}
    stop = 0
    for level in levels:
        start, stop = dip_window(vdd, stop, level + 0.01, back)
        released_before(vdd, rst, start, f"the dip to {level} V")
        inside = reset_high(vdd[start:stop], rst[start:stop])
        name = f"escape_{level:.1f}".replace(".", "v") + "_ns"
        figures[name] = float(np.count_nonzero(inside) * STEP * 1e9)
    return figures


def powerup(wave):
    """VDD at the power-up release, the falling threshold that follows it, and their difference.

    The release is the first rise of reset_n with VDD able to hold a logic level, and the falling
    threshold the first fall after it.
    """
    time, vdd, rst = resample(wave)
    high = (vdd >= LOGIC_SUPPLY) & reset_high(vdd, rst)
    changes = edges(time, high)
    rises = [moment for moment, direction in changes if direction > 0]
    if not rises:
        raise WaveformError("reset_n is never released")
    falls = [moment for moment, direction in changes if direction < 0 and moment > rises[0]]
    if not falls:
        raise WaveformError("reset_n does not fall after its release")
    vrelease = float(np.interp(rises[0], time, vdd))
    vfall = float(np.interp(falls[0], time, vdd))
    return {"release_v": vrelease, "vfall_v": vfall, "margin_mv": (vrelease - vfall) * 1e3}


def sequence(wave):
    """First rise of cal, how often the search started again, and whether calibration ended."""
    time, vdd = wave["time"], wave["v(vdd)"]
    # logic levels count only once the supply can hold them, so power-up dust is no edge
    alive = vdd >= LOGIC_SUPPLY
    cal = alive & (wave["v(xdut.cal)"] > 0.5 * vdd)
    done = alive & (wave["v(cal_done)"] > 0.5 * vdd)
    rises = [moment for moment, direction in edges(time, cal) if direction > 0]
    if not rises:
        raise WaveformError("cal never rises")
    return {
        "cal_rise_us": float(rises[0]) * 1e6,
        "restarts": float(len(rises) - 1),
        "completed": float(done[-1]),
    }


def early_release(wave):
    """Time reset_n is high, with VDD able to hold a logic level, before cal_done first rises."""
    time, vdd, rst = resample(wave)
    done = np.interp(time, wave["time"], wave["v(cal_done)"])
    alive = vdd >= LOGIC_SUPPLY
    rises = [moment for moment, direction in edges(time, alive & (done > 0.5 * vdd)) if direction > 0]
    if not rises:
        raise WaveformError("cal_done never rises")
    early = alive & reset_high(vdd, rst) & (time < rises[0])
    return {"early_release_ns": float(np.count_nonzero(early) * STEP * 1e9)}


def hold(wave, start):
    """Time reset_n is low from start on, which must find it released."""
    time, vdd, rst = resample(wave)
    after = np.nonzero(time >= start)[0]
    if after.size == 0:
        raise WaveformError(f"the run ends before {start * 1e6:g} us")
    released_before(vdd, rst, after[0], "the steps")
    low = ~reset_high(vdd[after], rst[after])
    return {"low_ns": float(np.count_nonzero(low) * STEP * 1e9)}


def release(wave, level=1.62):
    """Time from VDD first at level until reset_n is released for good (zero if it already is)."""
    time, vdd, rst = resample(wave)
    reached = np.nonzero(vdd >= level - REACH)[0]
    if reached.size == 0:
        raise WaveformError(f"VDD never reaches {level} V")
    high = reset_high(vdd, rst)
    if not high[-1]:
        raise WaveformError("reset_n is never released")
    low = np.nonzero(~high)[0]
    released = time[low[-1] + 1] if low.size else time[0]
    return {"release_us": max(0.0, float(released - time[reached[0]])) * 1e6}


def settle(wave, level=1.62, tolerance=0.01):
    """Time from VDD first at level until VREF stays within tolerance of its final value.

    The final value must lie in VREF_WINDOW with bg_ready high, since a core stuck at zero or
    railed at VDD is as flat as a working one and would read as settled at once.
    """
    time, vdd, vref = wave["time"], wave["v(vdd)"], wave["v(vref)"]
    if "v(bg_ready)" not in wave:
        raise WaveformError("the table has no bg_ready column")
    reached = np.nonzero(vdd >= level - REACH)[0]
    if reached.size == 0:
        raise WaveformError(f"VDD never reaches {level} V")
    final = vref[-1]
    if not VREF_WINDOW[0] <= final <= VREF_WINDOW[1]:
        raise WaveformError(f"VREF ends at {final:.4f} V, outside {VREF_WINDOW[0]} to {VREF_WINDOW[1]} V")
    if not wave["v(bg_ready)"][-1] > 0.5 * vdd[-1]:
        raise WaveformError("bg_ready is low at the end of the run")
    # the last fifth of the run must be flat, or final is not final
    tail = time >= time[0] + 0.8 * (time[-1] - time[0])
    if np.any(np.abs(vref[tail] / final - 1) > tolerance / 2):
        raise WaveformError("VREF is still moving at the end of the run")
    outside = np.nonzero(np.abs(vref / final - 1) > tolerance)[0]
    settled = time[outside[-1] + 1] if outside.size else time[0]
    return max(0.0, float(settled - time[reached[0]])) * 1e6


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["trip", "ramp", "escape", "dip", "dips", "sequence", "stall", "settle",
                                           "hold", "powerup"])
    parser.add_argument("table", nargs="+", help="one table, or several for settle (the worst is printed)")
    parser.add_argument("--start", type=float, default=0.0, help="start of the threshold ramp, or of the steps, s")
    parser.add_argument("--supply", default="v(vdd)", help="column the trip thresholds are read on")
    parser.add_argument("--levels", type=float, nargs="+", default=[1.2, 1.0], help="bottoms of the dips, V")
    parser.add_argument("--high", type=float, default=1.46, help="top of the escape window, V")
    parser.add_argument("--armed", action="store_true",
                        help="escape: reset_n must be released before the supply first falls below --high")
    args = parser.parse_args(argv)

    tables = [
        os.path.join(os.environ["SIGNOFF_DIR"], table)
        if not os.path.isabs(table) and os.environ.get("SIGNOFF_DIR") else table
        for table in args.table
    ]
    if args.kind != "settle" and len(tables) != 1:
        parser.error(f"{args.kind} takes one table")

    try:
        if args.kind == "settle":
            columns = ("time", "v(vdd)", "v(vref)", "v(bg_ready)")
            figures = {"settle_us": max(settle(load(table, columns)) for table in tables)}
        elif args.kind == "trip":
            columns = tuple(dict.fromkeys(("time", "v(vdd)", "v(rst_n)", args.supply.lower())))
            figures = trip(load(tables[0], columns), args.start, args.supply.lower())
        elif args.kind == "ramp":
            wave = load(tables[0], ("time", "v(vdd)", "v(rst_n)", "v(cal_done)"))
            figures = {**escape(wave), **release(wave), **early_release(wave)}
        elif args.kind == "escape":
            figures = escape(load(tables[0]), high=args.high, armed=args.armed)
        elif args.kind == "dips":
            figures = dips(load(tables[0]), args.levels)
        elif args.kind == "powerup":
            figures = powerup(load(tables[0]))
        elif args.kind == "hold":
            figures = hold(load(tables[0]), args.start)
        elif args.kind == "sequence":
            figures = sequence(load(tables[0], ("time", "v(vdd)", "v(xdut.cal)", "v(cal_done)")))
        elif args.kind == "stall":
            wave = load(tables[0], ("time", "v(vdd)", "v(rst_n)", "v(xdut.cal)", "v(cal_done)"))
            figures = {**escape(wave, high=args.high), **sequence(wave)}
        else:
            figures = dip_escape(load(tables[0]))
    except WaveformError as error:
        print(f"extract: {error}", file=sys.stderr)
        return 1
    return report(figures, "extract")


def report(figures, tool):
    """Print each figure as "name = value"; exit status 1, after what was printed, on one that is not finite."""
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"{tool}: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
