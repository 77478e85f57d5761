"""Battery threshold figures from a bench's waveform table: thresholds, response, select, enable and early bat_ok."""

import argparse
import math
import os
import sys

import numpy as np

from vanbor.extract import LOGIC_SUPPLY, WaveformError, edges, load, report

# falling threshold of code k is BASE + STEP * k
BASE = 2.6
STEP = 0.1

# limits that bound where a threshold can lie, used to tell which state a select change must end in
FALLING_TOLERANCE = 0.015
HYSTERESIS_MAX = 0.14

# bat_sel bits that change together cross the logic threshold a few ns apart
CHANGE_GROUP = 100e-9

# gate delay from en, bat_en or rst_n to bat_ok, which early does not count
GATE_DELAY = 20e-9

SELECT_SETTLE = 10e-6
ENABLE_WATCH = 20e-6

CODE_COLUMNS = ("v(bat_sel0)", "v(bat_sel1)", "v(bat_sel2)")


def nominal(code):
    return BASE + STEP * code


def high(wave, name):
    # a logic pin counts as high above half the supply, and only while the supply can hold a level
    return (wave[name] > 0.5 * wave["v(vdd)"]) & (wave["v(vdd)"] >= LOGIC_SUPPLY)


def codes(wave):
    bits = [high(wave, name).astype(int) for name in CODE_COLUMNS]
    return bits[0] + 2 * bits[1] + 4 * bits[2]


def intervals(time, marker):
    """(start, stop) index pairs of every run of samples where a bench marker is above 0.5 V."""
    inside = np.concatenate(([False], marker > 0.5, [False]))
    change = np.nonzero(np.diff(inside.astype(int)))[0]
    return [(start, stop - 1) for start, stop in zip(change[::2], change[1::2]) if stop - 1 > start]


def marked(wave, name):
    found = intervals(wave["time"], wave[name])
    if not found:
        raise WaveformError(f"the bench marks no interval in {name}")
    return found


def one_code(wave, start, stop, what):
    code = codes(wave)[start:stop + 1]
    if np.any(code != code[0]):
        raise WaveformError(f"bat_sel changes during the {what} from {wave['time'][start] * 1e6:.1f} us")
    return int(code[0])


def crossing(time, ramp, level, start, stop):
    """First time after start at which the ramp falls through level."""
    below = np.nonzero(ramp[start:stop + 1] <= level)[0]
    if below.size == 0:
        raise WaveformError(f"VBAT never falls to {level:.4f} V")
    index = start + below[0]
    if index == start:
        raise WaveformError(f"VBAT is already below {level:.4f} V when the interval starts")
    before, after = ramp[index - 1], ramp[index]
    share = (before - level) / (before - after)
    return time[index - 1] + share * (time[index] - time[index - 1])


def sweep(wave):
    """Falling and rising threshold, hysteresis and transitions of bat_ok over each marked down-and-up ramp.

    Thresholds are read on the noise-free ramp, v(battery), at the first fall and the last rise of
    bat_ok, so chatter shows in the transition count rather than in the thresholds. Returns the
    figures and the falling threshold of each code.
    """
    time, ramp = wave["time"], wave["v(battery)"]
    ok = high(wave, "v(bat_ok)")
    figures, thresholds = {}, {}
    for start, stop in marked(wave, "v(sweep)"):
        code = one_code(wave, start, stop, "threshold ramp")
        if code in thresholds:
            raise WaveformError(f"code {code} is swept twice")
        if not ok[start]:
            raise WaveformError(f"bat_ok is low when the ramp of code {code} starts")
        changes = edges(time[start:stop + 1], ok[start:stop + 1])
        falls = [moment for moment, direction in changes if direction < 0]
        rises = [moment for moment, direction in changes if direction > 0]
        if not falls or not rises:
            raise WaveformError(f"bat_ok does not fall and rise again over the ramp of code {code}")
        fall = float(np.interp(falls[0], time, ramp))
        rise = float(np.interp(rises[-1], time, ramp))
        thresholds[code] = fall
        figures[f"bat_fall{code}_v"] = fall
        figures[f"bat_fall_err{code}_pct"] = (fall / nominal(code) - 1) * 100
        figures[f"bat_rise{code}_v"] = rise
        figures[f"bat_hyst{code}_mv"] = (rise - fall) * 1e3
        figures[f"bat_toggles{code}"] = float(len(changes))
    return figures, thresholds


def response(wave, thresholds):
    """Time from VBAT falling through the code's falling threshold to the fall of bat_ok, worst of the marked ramps."""
    time, ramp = wave["time"], wave["v(battery)"]
    ok = high(wave, "v(bat_ok)")
    worst = -math.inf
    for start, stop in marked(wave, "v(respond)"):
        code = one_code(wave, start, stop, "response ramp")
        if code not in thresholds:
            raise WaveformError(f"no falling threshold of code {code} to time the response from")
        if not ok[start]:
            raise WaveformError(f"bat_ok is low when the response ramp of code {code} starts")
        cross = crossing(time, ramp, thresholds[code], start, stop)
        falls = [moment for moment, direction in edges(time[start:stop + 1], ok[start:stop + 1]) if direction < 0]
        if not falls:
            raise WaveformError(f"bat_ok does not fall on the response ramp of code {code}")
        worst = max(worst, falls[0] - cross)
    return {"bat_response_us": worst * 1e6}


def expected(level, code):
    """State bat_ok must settle in with VBAT at level, or None inside the band that the limits allow."""
    falling = nominal(code)
    if level <= falling * (1 - FALLING_TOLERANCE):
        return False
    if level >= falling * (1 + FALLING_TOLERANCE) + HYSTERESIS_MAX:
        return True
    return None


def select(wave):
    """Transitions of bat_ok after each change of bat_sel, the time the last one takes, and wrong end states.

    A change is observed until the next one, which must leave at least SELECT_SETTLE, so a late
    transition cannot fall outside the window.
    """
    time, ramp = wave["time"], wave["v(battery)"]
    ok = high(wave, "v(bat_ok)")
    code = codes(wave)
    most, slowest, wrong, seen = 0, 0.0, 0, 0
    for start, stop in marked(wave, "v(select)"):
        moments = [index for index in range(start + 1, stop + 1) if code[index] != code[index - 1]]
        grouped = []
        for index in moments:
            if grouped and time[index] - time[grouped[-1][-1]] < CHANGE_GROUP:
                grouped[-1].append(index)
            else:
                grouped.append([index])
        for number, group in enumerate(grouped):
            first, last = group[0], group[-1]
            end = grouped[number + 1][0] if number + 1 < len(grouped) else stop
            if time[end] - time[first] < SELECT_SETTLE:
                raise WaveformError(f"the change of bat_sel at {time[first] * 1e6:.1f} us is watched for less than 10 us")
            changes = edges(time[first:end + 1], ok[first:end + 1])
            most = max(most, len(changes))
            if changes:
                slowest = max(slowest, changes[-1][0] - time[first])
            state = expected(ramp[end], int(code[last]))
            if state is not None and bool(ok[end]) != state:
                wrong += 1
            seen += 1
    if seen == 0:
        raise WaveformError("bat_sel never changes in the select intervals")
    return {
        "bat_select_transitions": float(most),
        "bat_select_settle_us": slowest * 1e6,
        "bat_select_wrong": float(wrong),
        "bat_select_changes": float(seen),
    }


def enable(wave):
    """High time of bat_ok after rises of bat_en and en below the threshold, and the rise time above it.

    Each marked interval starts with exactly one rise of en or bat_en. VBAT below the selected falling
    threshold counts bat_ok's high time to the end of the interval, which must find rst_n released,
    so the gate by the reset cannot hide a pulse. VBAT above it times bat_ok's rise from that rise.
    """
    time, ramp = wave["time"], wave["v(battery)"]
    ok = high(wave, "v(bat_ok)")
    enabled = high(wave, "v(en)") & high(wave, "v(bat_en)")
    released = high(wave, "v(rst_n)")
    pulse, rise, below, above = 0.0, -math.inf, 0, 0
    step = np.diff(time, append=time[-1])
    for start, stop in marked(wave, "v(enable)"):
        rises = [moment for moment, direction in edges(time[start:stop + 1], enabled[start:stop + 1]) if direction > 0]
        if len(rises) != 1:
            raise WaveformError(f"the enable interval from {time[start] * 1e6:.1f} us holds {len(rises)} rises of the enables")
        code = one_code(wave, start, stop, "enable interval")
        level = float(np.interp(rises[0], time, ramp))
        if not released[stop]:
            raise WaveformError(f"rst_n is low at the end of the enable interval from {time[start] * 1e6:.1f} us")
        after = slice(int(np.searchsorted(time, rises[0])), stop + 1)
        if level < nominal(code):
            pulse += float(np.sum(step[after] * ok[after]))
            below += 1
        else:
            # a bat_ok that never rises reads as the whole watch, which the bench makes longer than the limit
            if time[stop] - rises[0] < ENABLE_WATCH:
                raise WaveformError(f"the enable at {rises[0] * 1e6:.1f} us is watched for less than 20 us")
            up = [moment for moment, direction in edges(time[after], ok[after]) if direction > 0]
            rise = max(rise, (up[0] if up and ok[stop] else time[stop]) - rises[0])
            above += 1
    if below == 0 or above == 0:
        raise WaveformError("the enable intervals need VBAT both below and above the threshold")
    return {"bat_enable_pulse_ns": pulse * 1e9, "bat_enable_rise_us": rise * 1e6}


def gate_low(time, logic):
    """Where a gating input is low, from GATE_DELAY after each fall."""
    low = ~logic
    for moment, direction in edges(time, logic):
        if direction < 0:
            low &= ~((time >= moment) & (time < moment + GATE_DELAY))
    return low


def early(wave, need_high=False):
    """Time bat_ok is high while cal_done, en, bat_en or rst_n is low, with VDD able to hold a level.

    With need_high, bat_ok must also be high somewhere, so a bench that never enables it cannot pass.
    """
    time = wave["time"]
    ok = high(wave, "v(bat_ok)")
    alive = wave["v(vdd)"] >= LOGIC_SUPPLY
    gated = np.zeros_like(ok)
    for name in ("v(cal_done)", "v(en)", "v(bat_en)", "v(rst_n)"):
        gated |= gate_low(time, high(wave, name)) & alive
    if need_high and not np.any(ok):
        raise WaveformError("bat_ok is never high")
    step = np.diff(time, append=time[-1])
    return {"bat_early_ns": float(np.sum(step * (ok & gated))) * 1e9}


KINDS = {
    "sweep": ("time", "v(vdd)", "v(battery)", "v(bat_ok)", "v(sweep)") + CODE_COLUMNS,
    "threshold": ("time", "v(vdd)", "v(battery)", "v(bat_ok)", "v(sweep)", "v(respond)") + CODE_COLUMNS,
    "modes": ("time", "v(vdd)", "v(battery)", "v(bat_ok)", "v(cal_done)", "v(en)", "v(bat_en)", "v(rst_n)",
              "v(select)", "v(enable)") + CODE_COLUMNS,
    "early": ("time", "v(vdd)", "v(bat_ok)", "v(cal_done)", "v(en)", "v(bat_en)", "v(rst_n)"),
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=sorted(KINDS))
    parser.add_argument("table")
    args = parser.parse_args(argv)

    table = args.table
    if not os.path.isabs(table) and os.environ.get("SIGNOFF_DIR"):
        table = os.path.join(os.environ["SIGNOFF_DIR"], table)

    try:
        wave = load(table, KINDS[args.kind])
        if args.kind == "sweep":
            figures, _ = sweep(wave)
        elif args.kind == "threshold":
            figures, thresholds = sweep(wave)
            figures.update(response(wave, thresholds))
        elif args.kind == "modes":
            figures = {**select(wave), **enable(wave), **early(wave, need_high=True)}
        else:
            figures = early(wave)
    except WaveformError as error:
        print(f"battery: {error}", file=sys.stderr)
        return 1
    return report(figures, "battery")


if __name__ == "__main__":
    sys.exit(main())
