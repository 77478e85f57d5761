#!/usr/bin/env python3
import os
import sys
from pathlib import Path

from drift import (CAL_TEMP, LOOP_ERROR_MAX, ROOT, SPICEINIT, SWEEP_TEMPS, SWEEP_VDD, VREF_WINDOW,
                   DriftError, box_drift, deck, run, table)

BITS = 5
PROBES = ["v(vref)", "v(a)", "v(b)", "v(oa_out)", "v(n1)"]

# The bias, start-up and reference divider around the core are not drawn, so they come from their
# schematics. The core itself is the one signoff hands over, extracted.
SURROUNDINGS = ["vanbor_bias", "vanbor_startup", "vanbor_refdiv"]

CORE = """
vsupply supply 0 dc {vdd}
rsupply supply vdd 2
xbias vdd 0 vdd vref pb_ptat nb_ptat pb_vref nb_vref vanbor_bias
xstartup vdd 0 vdd pb_ptat a vref bg_ready vanbor_startup
xbandgap vdd 0 nb_ptat pb_ptat pb_vref nb_vref vref a oa_out oa_out cal cal_n preset preset_n
+ miller_on miller_n cal_src calsrc_n code0 code1 code2 code3 code4 code_n0 code_n1 code_n2 code_n3 code_n4 b n1 vref
+ vanbor_bandgap
xrefdiv vref 0 vr vanbor_refdiv
"""

# switch states as the controller holds them, 1 for a line at vdd
SEARCH = {"cal": 1, "preset": 0, "miller_on": 0, "cal_src": 1}
RUN = {"cal": 0, "preset": 0, "miller_on": 1, "cal_src": 0}


def lines(state, code):
    """Control lines and their complements as sources that follow the supply."""
    levels = dict(state)
    for bit in range(BITS):
        levels[f"code{bit}"] = (code >> bit) & 1
    complements = {"cal": "cal_n", "preset": "preset_n", "miller_on": "miller_n", "cal_src": "calsrc_n"}
    complements.update({f"code{bit}": f"code_n{bit}" for bit in range(BITS)})
    sources = []
    for name, level in levels.items():
        sources.append(f"bline_{name} {name} 0 v=v(vdd)*{level}")
        sources.append(f"bline_{complements[name]} {complements[name]} 0 v=v(vdd)*{1 - level}")
    return "\n".join(sources)


def body(vdd, state, code):
    includes = [f".include {ROOT / 'spice' / name}.spice" for name in SURROUNDINGS]
    return "\n".join(includes + [f".temp {CAL_TEMP:g}", CORE.replace("{vdd}", f"{vdd:g}"), lines(state, code)])


def operating_point(folder, header, netlist, vdd, state, code, name):
    control = "\n".join([
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        f"wrdata {name}.txt " + " ".join(PROBES),
    ])
    log = run(folder, name, deck(f"vanbor core drift: {name}, code {code}", header, netlist,
                                 body(vdd, state, code), control))
    if not any(line.startswith(f"Doing analysis at TEMP = {CAL_TEMP:f}") for line in log):
        raise DriftError(f"{name} did not run at {CAL_TEMP:g} C")
    values = table(folder / f"{name}.txt", PROBES)
    return {probe: values[probe][0] for probe in PROBES}


def search(folder, header, netlist, vdd):
    """Successive approximation as the controller runs it: each bit is tried high and kept
    while the op-amp output ends above n1, as the decision reader compares them."""
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        point = operating_point(folder, header, netlist, vdd, SEARCH, trial, f"trial{bit}")
        if point["v(oa_out)"] > point["v(n1)"]:
            code = trial
    return code


def sweep(folder, header, netlist, vdd, code):
    low, high = SWEEP_TEMPS
    control = "\n".join([
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        "wrdata run.txt " + " ".join(PROBES),
        f"alter vsupply dc={SWEEP_VDD:g}",
        f"dc temp {low} {high} 1",
        "wrdata sweep.txt " + " ".join(PROBES),
    ])
    run(folder, "sweep", deck(f"vanbor core drift: reference over temperature, code {code}", header,
                              netlist, body(vdd, RUN, code), control))

    vref_run = table(folder / "run.txt", PROBES)["v(vref)"][0]
    wave = table(folder / "sweep.txt", ["temp-sweep"] + PROBES)
    temps = [round(t, 6) for t in wave["temp-sweep"]]
    if temps != [float(t) for t in range(low, high + 1)]:
        raise DriftError(f"the sweep stopped or skipped points ({len(temps)} of {high - low + 1})")
    for temp, vref, a, b in zip(temps, wave["v(vref)"], wave["v(a)"], wave["v(b)"]):
        if not VREF_WINDOW[0] <= vref <= VREF_WINDOW[1]:
            raise DriftError(f"vref is {vref:.4f} V at {temp:g} C")
        if abs(a - b) > LOOP_ERROR_MAX:
            raise DriftError(f"the loop is open at {temp:g} C, a - b is {(a - b) * 1e3:.2f} mV")
    return vref_run, temps, wave["v(vref)"]


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"core_drift: environment incomplete ({error})", file=sys.stderr)
        return 1

    try:
        (folder / ".spiceinit").write_text(SPICEINIT)
        code = search(folder, header, netlist, vdd)
        vref_run, temps, vref = sweep(folder, header, netlist, vdd, code)
        ppm_c = box_drift(temps, vref)
    except (DriftError, OSError) as error:
        print(f"core_drift: {error}", file=sys.stderr)
        return 1

    print(f"code = {code}")
    print(f"vref_run_v = {vref_run:.6f}")
    print(f"vref_27_v = {vref[temps.index(CAL_TEMP)]:.6f}")
    print(f"vref_min_v = {min(vref):.6f}")
    print(f"vref_max_v = {max(vref):.6f}")
    print(f"ppm_c = {ppm_c:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
