#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

CAL_TEMP = 27.0
SWEEP_VDD = 1.50
SWEEP_TEMPS = (-20, 85)
VREF_WINDOW = (1.15, 1.35)
LOOP_ERROR_MAX = 5e-3
MATCH_MAX = 1e-3
RAMP = 10e-6
CAL_STOP = 80e-6

CONTROL_LINES = (
    "cal", "preset", "miller_on", "cal_src", "hold_fall", "force_rise", "armed", "cal_done",
    "code0", "code1", "code2", "code3", "code4",
)

# the kit needs hsa compatibility before the netlist is read, so it goes in the run folder; xtrtol keeps
# the default truncation tolerance in the runs with the controller's XSPICE devices (benches/harness.spice)
SPICEINIT = """set num_threads=1
set xtrtol=7
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
"""


class DriftError(Exception):
    pass


def box_drift(temps, vref, reference=CAL_TEMP):
    """Box-method drift in ppm/C over the span of temps.

    The spread is divided by vref at the reference temperature, which must
    be one of the sweep points, so the figure is tied to the calibration point.
    """
    try:
        temps = [float(t) for t in temps]
        vref = [float(v) for v in vref]
    except (TypeError, ValueError):
        raise DriftError("the sweep holds a value that is not a number")
    if len(temps) != len(vref) or len(temps) < 2:
        raise DriftError("temperature and reference lists differ in length or hold under two points")
    if any(v != v or abs(v) == float("inf") for v in temps + vref):
        raise DriftError("nan or inf in the sweep")
    span = max(temps) - min(temps)
    if span <= 0:
        raise DriftError("the sweep covers no temperature range")
    matches = [v for t, v in zip(temps, vref) if abs(t - reference) < 1e-6]
    if len(matches) != 1:
        raise DriftError(f"the sweep has no single point at {reference:g} C")
    if matches[0] <= 0:
        raise DriftError(f"the reference is not positive at {reference:g} C")
    return (max(vref) - min(vref)) / matches[0] / span * 1e6


# netlist pieces

def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise DriftError(f"cannot read {path}: {error.strerror}")


def statements(text):
    """Join continuation lines, keeping comments and blank lines as they are."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def top_level():
    text = read(ROOT / "spice/vanbor.spice")
    found = re.search(r"^\.subckt vanbor .*?^\.ends\b.*$", text, re.M | re.S)
    if not found:
        raise DriftError("spice/vanbor.spice holds no .subckt vanbor")
    return found.group(0)


def controller(levels=None):
    """The d_cosim wrapper, or with levels the same wrapper driven by fixed logic.

    The fixed version keeps every buffer in its place and drops only the
    bridges and the cosim instance. Mismatch is drawn in instance order, so the
    calibrated circuit and the swept circuit then carry the same draw.
    """
    text = read(ROOT / "cosim/vanbor_ctrl_cosim.spice")
    if levels is None:
        return text

    kept = []
    outputs = None
    for line in statements(text):
        word = line.split()[0].lower() if line.split() else ""
        if word == "aout":
            groups = re.findall(r"\[([^\]]*)\]", line)
            if len(groups) != 2:
                raise DriftError("cannot read the output bridge of the controller wrapper")
            outputs = groups[1].split()
            continue
        if word.startswith("a") or word == ".model":
            continue
        kept.append(line)

    if outputs is None or len(outputs) != len(CONTROL_LINES):
        raise DriftError("the controller wrapper has no output bridge of 13 lines")
    sources = []
    for node in outputs:
        name = node[:-2] if node.endswith("_l") else None
        if name not in levels:
            raise DriftError(f"no fixed level for controller line {node}")
        sources.append(f"bfix_{name} {node} vss v=v(vdd,vss)*{levels[name]}")

    ends = [i for i, line in enumerate(kept) if line.strip().lower().startswith(".ends")]
    if len(ends) != 1:
        raise DriftError("the controller wrapper does not hold exactly one subcircuit")
    end = ends[0]
    return "\n".join(kept[:end] + sources + kept[end:]) + "\n"


def harness():
    text = read(ROOT / "benches/harness.spice").replace("$ROOT", str(ROOT))
    return ".param clock_start=200n\n" + text


def deck(title, header, netlist, body, control):
    return "\n".join([
        title,
        f".include {header}",
        f".include {netlist}",
        body,
        ".control",
        "set num_threads=1",
        control,
        ".endc",
        ".end",
        "",
    ])


# running and reading

# ngspice goes on with exit status 0 after both: an operating point that failed every stepping
# method and was taken from a pseudo-transient run instead, and a netlist line that it dropped
FAILURES = (
    re.compile(r"\s*(error|fatal)", re.I),
    re.compile(r".*aborted", re.I),
    re.compile(r".*transient op started", re.I),
    re.compile(r".*\bline\b.*\bignored\b", re.I),
)


def check_log(name, lines, status, log):
    """Fail on a non-zero exit status, an error line, a transient operating point or an ignored line."""
    failures = [line for line in lines if any(pattern.match(line) for pattern in FAILURES)]
    if status != 0 or failures:
        detail = failures[0].strip() if failures else f"exit status {status}"
        raise DriftError(f"{name} failed ({detail}), see {log}")


def run(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    lines = read(log).splitlines()
    check_log(name, lines, result.returncode, log)
    return lines


def table(path, names):
    """Read a wrdata table written with wr_singlescale and wr_vecnames."""
    lines = [line.split() for line in read(path).splitlines() if line.strip()]
    if len(lines) < 2:
        raise DriftError(f"{path} has no rows")
    header = [name.lower() for name in lines[0]]
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise DriftError(f"{path} has no column {', '.join(missing)}")
    try:
        rows = [[float(value) for value in row] for row in lines[1:]]
    except ValueError:
        raise DriftError(f"{path} holds a value that is not a number")
    if any(len(row) != len(header) for row in rows):
        raise DriftError(f"{path} has ragged rows")
    if any(v != v or abs(v) == float("inf") for row in rows for v in row):
        raise DriftError(f"{path} holds nan or inf")
    return {name: [row[header.index(name.lower())] for row in rows] for name in names}


def average(time, values, start):
    """Time average of a waveform from start to its end, by the trapezoid rule."""
    if time[-1] <= start:
        raise DriftError("the waveform ends before the averaging window")
    area = 0.0
    for index in range(1, len(time)):
        t0, t1 = time[index - 1], time[index]
        v0, v1 = values[index - 1], values[index]
        if t1 <= start:
            continue
        if t0 < start:
            v0 += (v1 - v0) * (start - t0) / (t1 - t0)
            t0 = start
        area += (t1 - t0) * (v0 + v1) / 2
    return area / (time[-1] - start)


def logic_level(value, supply, name):
    if value > 0.9 * supply:
        return 1
    if value < 0.1 * supply:
        return 0
    raise DriftError(f"{name} sits at {value:.3f} V, neither low nor high")


# calibration on the whole circuit

def calibrate(folder, header, netlist, vdd):
    probes = ["v(vdd)", "v(cal_done)", "v(xdut.vref)"]
    probes += [f"v(code{bit})" for bit in range(5)]
    probes += [f"v(xdut.xctrl.{line}_l)" for line in CONTROL_LINES]
    body = "\n".join([
        f".temp {CAL_TEMP:g}",
        controller(),
        top_level(),
        f"vsupply noisy 0 pwl(0 0 {RAMP:g} {vdd:g})",
        harness(),
    ])
    control = "\n".join([
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(probe[2:-1] for probe in probes),
        f"tran 20n {CAL_STOP:g}",
        "wrdata calibration.txt " + " ".join(probes),
    ])
    log = run(folder, "calibration", deck("vanbor drift: calibration at 27 C, whole circuit",
                                          header, netlist, body, control))

    # the header carries the corner temperature, overridden by the later .temp
    if not any(line.startswith(f"Doing analysis at TEMP = {CAL_TEMP:f}") for line in log):
        raise DriftError(f"the calibration did not run at {CAL_TEMP:g} C")

    wave = table(folder / "calibration.txt", ["time"] + probes)
    time = wave["time"]
    if abs(time[-1] - CAL_STOP) > 1e-9:
        raise DriftError("the calibration run stopped early")
    done = [t for t, v, s in zip(time, wave["v(cal_done)"], wave["v(vdd)"]) if t > RAMP and v > 0.5 * s]
    if not done:
        raise DriftError("cal_done never rose")
    if any(v < 0.5 * s for t, v, s in zip(time, wave["v(cal_done)"], wave["v(vdd)"]) if t > done[0]):
        raise DriftError("cal_done fell again after calibration")
    if done[0] + 10e-6 > CAL_STOP - 5e-6:
        raise DriftError(f"cal_done rose at {done[0] * 1e6:.1f} us, too late to read the code")

    # controller state at the end, the code as its pins and as the inner lines
    supply = wave["v(vdd)"][-1]
    levels = {line: logic_level(wave[f"v(xdut.xctrl.{line}_l)"][-1], supply, line) for line in CONTROL_LINES}
    pins = [logic_level(wave[f"v(code{bit})"][-1], supply, f"code{bit}") for bit in range(5)]
    if pins != [levels[f"code{bit}"] for bit in range(5)]:
        raise DriftError("code pins and controller lines disagree")
    for bit in range(5):
        held = [v for t, v in zip(time, wave[f"v(code{bit})"]) if t >= done[0] + 1e-6]
        if len({logic_level(v, supply, f"code{bit}") for v in held}) != 1:
            raise DriftError(f"code{bit} moved after cal_done")
    code = sum(bit << index for index, bit in enumerate(pins))

    return code, levels, average(time, wave["v(xdut.vref)"], CAL_STOP - 5e-6), done[0]


# temperature sweep with the code held

def sweep(folder, header, netlist, vdd, levels):
    probes = ["v(xdut.vref)", "v(xdut.a)", "v(xdut.b)"]
    body = "\n".join([
        f".temp {CAL_TEMP:g}",
        controller(levels),
        top_level(),
        f"vsupply noisy 0 dc {vdd:g}",
        harness(),
    ])
    low, high = SWEEP_TEMPS
    control = "\n".join([
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(probe[2:-1] for probe in probes),
        "op",
        "wrdata match.txt " + " ".join(probes),
        f"alter vsupply dc={SWEEP_VDD:g}",
        f"dc temp {low} {high} 1",
        "wrdata sweep.txt " + " ".join(probes),
    ])
    run(folder, "sweep", deck("vanbor drift: reference over temperature with the code held",
                              header, netlist, body, control))

    match = table(folder / "match.txt", probes)["v(xdut.vref)"]
    if len(match) != 1:
        raise DriftError("match.txt holds more than one operating point")
    wave = table(folder / "sweep.txt", ["temp-sweep"] + probes)
    temps = [round(t, 6) for t in wave["temp-sweep"]]
    if temps != [float(t) for t in range(low, high + 1)]:
        raise DriftError(f"the sweep stopped or skipped points ({len(temps)} of {high - low + 1})")

    # an operating point can settle on a dead or railed loop without an error
    for temp, vref, a, b in zip(temps, wave["v(xdut.vref)"], wave["v(xdut.a)"], wave["v(xdut.b)"]):
        if not VREF_WINDOW[0] <= vref <= VREF_WINDOW[1]:
            raise DriftError(f"vref is {vref:.4f} V at {temp:g} C")
        if abs(a - b) > LOOP_ERROR_MAX:
            raise DriftError(f"the loop is open at {temp:g} C, a - b is {(a - b) * 1e3:.2f} mV")
    return match[0], temps, wave["v(xdut.vref)"]


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"drift: environment incomplete ({error})", file=sys.stderr)
        return 1

    try:
        if not (ROOT / "build/cosim/vanbor_ctrl.so").is_file():
            raise DriftError("build/cosim/vanbor_ctrl.so is missing, run sh cosim/build.sh")
        (folder / ".spiceinit").write_text(SPICEINIT)

        code, levels, vref_cal, done = calibrate(folder, header, netlist, vdd)
        vref_match, temps, vref = sweep(folder, header, netlist, vdd, levels)

        # the held circuit must reproduce the calibrated one at 27 C and the run's supply
        if abs(vref_match - vref_cal) > MATCH_MAX:
            raise DriftError(f"vref with the code held is {vref_match:.5f} V against "
                             f"{vref_cal:.5f} V after calibration")
        ppm_c = box_drift(temps, vref)
        vref_27 = vref[temps.index(CAL_TEMP)]
    except (DriftError, OSError) as error:
        print(f"drift: {error}", file=sys.stderr)
        return 1

    print(f"code = {code}")
    print(f"cal_done_us = {done * 1e6:.2f}")
    print(f"vref_cal_v = {vref_cal:.6f}")
    print(f"vref_27_v = {vref_27:.6f}")
    print(f"vref_min_v = {min(vref):.6f}")
    print(f"vref_max_v = {max(vref):.6f}")
    print(f"ppm_c = {ppm_c:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
