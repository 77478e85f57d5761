#!/usr/bin/env python3
import json
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from drift import DriftError, SPICEINIT, controller, read, run, table, top_level  # noqa: E402
from vanbor import extract, model  # noqa: E402

# the thresholds sit near 1.50 and 1.54 V, so the reference side is read there
TRIP_SUPPLY = 1.50
SWEEP = (-20, 85, 5)
SEEDS = 12
VREF_WINDOW = (1.15, 1.35)
LOOP_ERROR_MAX = 10e-3

# divider supply ramps at 2 mV/us as on the trip bench: down through the falling threshold on the
# falling tap, then up through the rising threshold on the rising tap
DIVIDER_RAMP = "0 1.54 5u 1.54 45u 1.46 46u 1.46 106u 1.58"
TAP_SWITCH = 45.5e-6
RAMP_STOP = 106e-6

# a seed's reference at code 16 can lie 40 mV off, so its falling ramp is wider and stays on the
# falling tap throughout
SEED_RAMP = "0 1.60 5u 1.60 105u 1.40"
SEED_STOP = 106e-6

# The comparator reads its own reference divider, fed from a source near the calibrated VREF of every
# corner, so that its term holds nothing of the core. Read against the core's own vr, the term
# carried the core, divider and offset terms of the same run, and the model gave back that run's
# flip point whatever those terms were.
COMPARE_REF = 1.244

# mismatch seed of the die comparison, which calibrates to code 17 at every corner
DIE_SEED = 12

# ngspice runs in the pool at once, each in a folder of its own with one thread, beside the die's block
# run in the bench's own thread, which waits for the nominal run's noise; no other run depends on another
WORKERS = 3

# controller lines of the die runs in the armed state, the code from level sources
DIE_LEVELS = {"cal": 0, "preset": 0, "miller_on": 1, "cal_src": 0, "hold_fall": 0, "force_rise": 0, "armed": 1,
              "cal_done": 1, **{f"code{bit}": f"v(level_code{bit})" for bit in range(5)}}


def block_deck(title, header, netlist, supply, ramp, tap_switch):
    return f"""{title}
.include {header}
.include {netlist}

* supply through the harness impedance
vsupply supply 0 dc {supply} ac 1
rsupply supply vdd 2
cdecouple vdd 0 100p
ren vdd en 10k
cen en 0 50f

* switches held in the run state
bon on 0 v=v(vdd)
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 {supply}
vcode_n0 code_n0 0 {supply}
vcode_n1 code_n1 0 {supply}
vcode_n2 code_n2 0 {supply}
vcode_n3 code_n3 0 {supply}
vcode_n4 code_n4 0 0

* bias, start-up, core and the loads on its nodes
xbias vdd 0 en vref pb_ptat nb_ptat pb_vref nb_vref vanbor_bias
xstartup vdd 0 en pb_ptat a vref bg_ready vanbor_startup
xbandgap vdd 0 nb_ptat pb_ptat pb_vref nb_vref vref a oa_out oa_out 0 on 0 on
+ on 0 0 on code0 code1 code2 code3 code4 code_n0 code_n1 code_n2 code_n3 code_n4 b n1 vref
+ vanbor_bandgap
xrefgood vdd 0 n1 a b nb_ptat pb_ptat 0 bg_ready ref_good ready vanbor_refgood

* dividers and comparator, the vdd divider on a supply of its own that ramps
xrefdiv vref 0 vr vanbor_refdiv
vdivider divider 0 pwl({ramp})
vsel sel_fall 0 pwl(0 {supply} {tap_switch:g} {supply} {tap_switch + 20e-9:g} 0)
vsel_n sel_fall_n 0 pwl(0 0 {tap_switch:g} 0 {tap_switch + 20e-9:g} {supply})
xvdddiv divider 0 en sel_fall sel_fall_n vd vanbor_vdddiv
xcomparator vdd 0 nb_ptat vd vr_compare sel_fall vdd_good vanbor_comparator

* reset gate in the armed state, its switch outputs left to their own buffers
xglue vdd 0 en on bg_ready ref_good vdd_good oa_out n1 nb_ptat
+ 0 0 on 0 0 0 on on 0 0 0 0 on
+ rst_n clear_n decision glue_sel_fall glue_sel_fall_n glue_cal_n glue_preset_n glue_miller_n glue_calsrc_n
+ glue_cal_done glue_code0 glue_code1 glue_code2 glue_code3 glue_code4
+ glue_code_n0 glue_code_n1 glue_code_n2 glue_code_n3 glue_code_n4
+ vanbor_glue
crst rst_n 0 20f

* reference of the comparator, placed last to leave the mismatch draws of the other blocks as they are
vcompare_ref compare_ref 0 dc {COMPARE_REF}
xrefdiv_compare compare_ref 0 vr_compare vanbor_refdiv
"""


# nodes of the block runs, which the die runs reach inside the whole circuit
BLOCK_NODES = {"a": "a", "b": "b", "e2": "xbandgap.e2", "vref": "vref", "vr": "vr", "vd": "vd",
               "tap_fall": "xvdddiv.tap_fall", "tap_rise": "xvdddiv.tap_rise"}
# vr is a port of the reset path, so it is a node of the die deck
DIE_NODES = {key: node if node == "vr" else f"xdut.{node}" for key, node in BLOCK_NODES.items()}


def probe(nodes, key):
    return f"v({nodes[key]})"


def code_lines(code, supply, nodes=BLOCK_NODES):
    lines = []
    for bit in range(5):
        high = (code >> bit) & 1
        if nodes is DIE_NODES:
            lines.append(f"alter vlevel_code{bit} dc={high}")
            continue
        lines.append(f"alter vcode{bit} dc={supply if high else 0}")
        lines.append(f"alter vcode_n{bit} dc={0 if high else supply}")
    return lines


def offsets_control(name, codes, supply, nodes=BLOCK_NODES):
    values = " ".join(f"$&{probe(nodes, key)}" for key in ("a", "b", "vref", "e2", "vr"))
    lines = [f"alter vsupply dc={supply}"]
    for code in codes:
        lines += code_lines(code, supply, nodes)
        lines += ["op", f'echo "block {name} {code} {values}"']
    return lines


def sweep_names(nodes=BLOCK_NODES):
    return [probe(nodes, "a"), probe(nodes, "b"), probe(nodes, "e2"), probe(nodes, "vref"), probe(nodes, "vr"),
            "v(divider)", probe(nodes, "tap_fall"), probe(nodes, "tap_rise")]


def ramp_names(nodes=BLOCK_NODES):
    return ["v(divider)", probe(nodes, "vd"), "v(vr_compare)", "v(rst_n)", "v(vdd)", probe(nodes, "tap_rise")]


def sweep_control(nodes=BLOCK_NODES):
    low, high, step = SWEEP
    return code_lines(16, TRIP_SUPPLY, nodes) + [
        f"dc temp {low} {high} {step}",
        "wrdata sweep.txt " + " ".join(sweep_names(nodes)),
    ]


def ramp_control(stop, nodes=BLOCK_NODES):
    return code_lines(16, TRIP_SUPPLY, nodes) + [
        f"tran 50n {stop:g}",
        "wrdata ramp.txt " + " ".join(ramp_names(nodes)),
    ]


def noise_control():
    return [
        "noise v(vr) vsupply dec 10 1 1meg",
        "setplot noise2",
        'echo "block noise 0 $&onoise_total"',
    ]


def make(header, netlist, supply, control, name, ramp=DIVIDER_RAMP, tap_switch=TAP_SWITCH):
    body = block_deck(f"vanbor model: {name} block runs", header, netlist, supply, ramp, tap_switch)
    return "\n".join([body, ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                      *control, ".endc", ".end", ""])


def echoed(lines, name):
    rows = {}
    for line in lines:
        fields = line.split()
        if len(fields) >= 3 and fields[0] == "block" and fields[1] == name:
            try:
                rows[int(fields[2])] = [float(value) for value in fields[3:]]
            except ValueError:
                raise DriftError(f"block line not read: {line.strip()}")
    if not rows:
        raise DriftError(f"the run printed no {name} lines")
    return rows


def operating(rows, name):
    """Offset a - b at each code, after checking that the loop regulates."""
    offsets = {}
    for code, values in rows.items():
        if len(values) != 5:
            raise DriftError(f"{name} line for code {code} holds {len(values)} values")
        a, b, vref, _, _ = values
        if not VREF_WINDOW[0] <= vref <= VREF_WINDOW[1]:
            raise DriftError(f"{name}: vref is {vref:.4f} V at code {code}")
        if abs(a - b) > LOOP_ERROR_MAX:
            raise DriftError(f"{name}: the loop is open at code {code}, a - b is {(a - b) * 1e3:.2f} mV")
        offsets[code] = a - b
    return offsets


def crossing(time, values, target, falling, after, before):
    for index in range(1, len(time)):
        if time[index] <= after or time[index - 1] >= before:
            continue
        low, high = values[index - 1], values[index]
        if (falling and low > target >= high) or (not falling and low < target <= high):
            return time[index - 1] + (time[index] - time[index - 1]) * (target - low) / (high - low)
    raise DriftError("rst_n did not cross half the supply in its window")


def comparator_offsets(folder, falling_only, stop=TAP_SWITCH, nodes=BLOCK_NODES):
    """Comparator offset at each edge of rst_n on the ramp, as the divider's dc tap there less the settled
    reference tap.

    The reference tap is the comparator's own divider from a fixed source. The comparator kicks vd
    and that tap as it flips, so neither is read at the flip itself. The divider's lag behind the
    ramp, the comparator's delay and the reset gate's release delay are all in the offset read this way.
    """
    names = ["time"] + ramp_names(nodes)
    wave = table(folder / "ramp.txt", names)
    time = wave["time"]
    good = [g / s for g, s in zip(wave["v(rst_n)"], wave["v(vdd)"])]
    if good[0] < 0.9:
        raise DriftError("rst_n is not high at the start of the ramp")
    divider, vr = wave["v(divider)"][0], wave["v(vr_compare)"][0]
    k_fall, k_rise = wave[probe(nodes, "vd")][0] / divider, wave[probe(nodes, "tap_rise")][0] / divider

    fall = extract_at(time, wave["v(divider)"], crossing(time, good, 0.5, True, 0, stop))
    result = {"comparator_fall": k_fall * fall - vr, "flip_fall_v": fall}
    if not falling_only:
        rise = extract_at(time, wave["v(divider)"], crossing(time, good, 0.5, False, TAP_SWITCH + 1e-6, RAMP_STOP))
        result["comparator_rise"] = k_rise * rise - vr
        result["flip_rise_v"] = rise
    return result


def extract_at(time, values, moment):
    for index in range(1, len(time)):
        if time[index] >= moment:
            t0, t1 = time[index - 1], time[index]
            return values[index - 1] + (values[index] - values[index - 1]) * (moment - t0) / (t1 - t0)
    raise DriftError("moment past the end of the waveform")


def sweep_columns(folder, nodes=BLOCK_NODES):
    names = sweep_names(nodes)
    wave = table(folder / "sweep.txt", ["temp-sweep"] + names)
    low, high, step = SWEEP
    temps = [round(t, 6) for t in wave["temp-sweep"]]
    if temps != [float(t) for t in range(low, high + 1, step)]:
        raise DriftError("the temperature sweep stopped or skipped points")
    columns = {key: [] for key in model.SWEEP_KEYS}
    for index, temp in enumerate(temps):
        a, b, e2, vref, vr, divider, fall, rise = (wave[name][index] for name in names)
        if not VREF_WINDOW[0] <= vref <= VREF_WINDOW[1] or abs(a - b) > LOOP_ERROR_MAX:
            raise DriftError(f"the loop is out of regulation at {temp:g} C")
        columns["temp"].append(temp)
        columns["vbe"].append(a)
        columns["dvbe"].append(a - e2)
        columns["ratio"].append((vref - b) / (b - e2))
        columns["offset"].append(a - b)
        columns["k_ref"].append(vr / vref)
        columns["k_fall"].append(fall / divider)
        columns["k_rise"].append(rise / divider)
    return columns


def nominal(folder, header, netlist, vdd):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    codes = range(model.CODES)
    # the temperature sweep starts from the code 16 operating point, and the ramp follows it
    control = (offsets_control("cal", codes, vdd) + offsets_control("run", list(codes) + [16], TRIP_SUPPLY)
               + sweep_control() + ramp_control(RAMP_STOP))
    lines = run(folder, "blocks", make(header, netlist, TRIP_SUPPLY, control, "nominal"))
    cal = operating(echoed(lines, "cal"), "cal")
    trip_side = operating(echoed(lines, "run"), "run")
    if sorted(cal) != list(codes) or sorted(trip_side) != list(codes):
        raise DriftError("the offset tables miss codes")
    result = {
        "offset_cal": [cal[code] for code in codes],
        "offset_run": [trip_side[code] for code in codes],
        "sweep": sweep_columns(folder),
        **comparator_offsets(folder, False),
    }

    # .noise needs the default solver and a run of its own
    noise_folder = folder / "noise"
    noise_folder.mkdir(exist_ok=True)
    (noise_folder / ".spiceinit").write_text(SPICEINIT)
    lines = run(noise_folder, "noise", make(header, netlist, TRIP_SUPPLY,
                                            offsets_control("noise_op", [16], TRIP_SUPPLY) + noise_control(),
                                            "noise"))
    noise = echoed(lines, "noise")[0]
    if len(noise) != 1 or not 0 < noise[0] < 1e-2:
        raise DriftError("the integrated reference noise is missing or out of range")
    result["noise_vr"] = noise[0]
    return result


def die_netlist():
    """The whole circuit as the trip bench has it, the controller held, the VDD divider on a supply of
    its own and the comparator on an outside reference tap.

    Only nodes change, so every device draws its mismatch as in the trip run of the same seed.
    """
    top = top_level()
    first = ".subckt vanbor_reset vdd vss clk en rst_n cal_done code0 code1 code2 code3 code4 nb_ptat vr"
    if top.count(first + "\n") != 1:
        raise DriftError("the top level has no single reset path with the expected ports")
    top = top.replace(first + "\n", first + " divider vr_compare\n", 1)
    for old, new in (("xvdddiv vdd vss en ", "xvdddiv divider vss en "),
                     ("xcomparator vdd vss nb_ptat vd vr ", "xcomparator vdd vss nb_ptat vd vr_compare ")):
        if top.count(old) != 1:
            raise DriftError(f"the top level has no single line starting {old.strip()}")
        top = top.replace(old, new)
    return controller(DIE_LEVELS) + top


def die_deck(title, header, netlist, supply, control):
    levels = [f"level_code{bit}" for bit in range(5)]
    sources = [f"vlevel_code{bit} level_code{bit} 0 dc {1 if bit == 4 else 0}" for bit in range(5)]
    return "\n".join([f"""{title}
.include {header}
.include {netlist}
.global {" ".join(levels)}
{die_netlist()}

* supply through the harness impedance, clock held low
vsupply supply 0 dc {supply} ac 1
rsupply supply vdd 2
cdecouple vdd 0 100p
ren vdd en 10k
cen en 0 50f
vclock clock_source 0 dc 0
rclock clock_source clk 1k

* code lines, 1 for a line at vdd
{chr(10).join(sources)}

xdut vdd 0 clk en rst_n cal_done code0 code1 code2 code3 code4 nb_ptat vr divider vr_compare vanbor_reset
crst rst_n 0 20f
vdivider divider 0 pwl({DIVIDER_RAMP})

* reference of the comparator, after the circuit so that the draws inside it stay as in the trip run
vcompare_ref compare_ref 0 dc {COMPARE_REF}
xrefdiv_compare compare_ref 0 vr_compare vanbor_refdiv
""", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", *control, ".endc", ".end", ""])


def die(folder, header, netlist, vdd, temp, seed, noise_vr, pool):
    """Model and transistor trip run of one seeded die, every model term from a block run of that die.

    The trip run goes to pool and runs beside the block run.
    """
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    seeded = seeded_header(header, folder, seed)
    trip_run = pool.submit(trip, folder / "trip", seeded, netlist)
    codes = range(model.CODES)
    control = (offsets_control("cal", codes, vdd, DIE_NODES) + offsets_control("run", codes, TRIP_SUPPLY, DIE_NODES)
               + sweep_control(DIE_NODES) + ramp_control(RAMP_STOP, DIE_NODES))
    lines = run(folder, "blocks", die_deck(f"vanbor model: die of seed {seed}", seeded, netlist, TRIP_SUPPLY,
                                           control))
    cal = operating(echoed(lines, "cal"), "cal")
    trip_side = operating(echoed(lines, "run"), "run")
    if sorted(cal) != list(codes) or sorted(trip_side) != list(codes):
        raise DriftError("the die's offset tables miss codes")
    blocks = {
        "temp": temp,
        "offset_cal": [cal[code] for code in codes],
        "offset_run": [trip_side[code] for code in codes],
        "sweep": sweep_columns(folder, DIE_NODES),
        **comparator_offsets(folder, False, nodes=DIE_NODES),
        "noise_vr": noise_vr,
    }
    params = model.parameters(blocks)
    vfall, _ = model.thresholds(params, temp)
    transistors, printed = trip_run.result()
    return {
        "blocks": blocks, "code": params["code"], "residual": params["residual"], "vfall": vfall,
        "vref": float(model.reference_at(params, temp)), "trip": transistors, "trip_code": int(printed["code"]),
        "trip_vref": printed["vref_v"], "trip_residual_uv": printed["residual_uv"],
    }


def seeded_header(header, folder, seed):
    text = read(header)
    if ".param MC_MM_SWITCH=0" not in text or not re.search(r"^\.option seed=\d+", text, re.M):
        raise DriftError("the corner header has no mismatch switch or seed line to set")
    text = text.replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1")
    text = re.sub(r"^\.option seed=\d+", f".option seed={seed}", text, flags=re.M)
    path = folder / "header.spice"
    path.write_text(text)
    return path


def mismatch(folder, header, netlist, vdd, seed):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    seeded = seeded_header(header, folder, seed)
    control = (offsets_control("cal", [15, 16], vdd) + offsets_control("run", [16], TRIP_SUPPLY)
               + ramp_control(SEED_STOP))
    lines = run(folder, "blocks", make(seeded, netlist, TRIP_SUPPLY, control, f"seed {seed}", SEED_RAMP,
                                       SEED_STOP + 1e-6))
    cal = operating(echoed(lines, "cal"), "cal")
    rows = echoed(lines, "run")
    operating(rows, "run")
    a, b, vref, e2, vr = rows[16]
    wave = table(folder / "ramp.txt", ["time", "v(divider)", "v(vd)"])
    divider, vd = wave["v(divider)"][0], wave["v(vd)"][0]
    return {
        "offset": cal[16],
        "carry": cal[16] - cal[15],
        "vbe": a,
        "dvbe": a - e2,
        "ratio": (vref - b) / (b - e2),
        "k_ref": vr / vref,
        "k_fall": vd / divider,
        **{key: value for key, value in comparator_offsets(folder, True, SEED_STOP).items() if key == "comparator_fall"},
    }


# the transistor trip run, the trip bench's own deck with this corner's models

def trip(folder, header, netlist):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    kept = []
    for line in read(ROOT / "benches/trip.sp").splitlines():
        word = line.split()[0].lower() if line.split() else ""
        if word == ".lib" or (word == ".param" and line.split()[1].startswith("vdd=")):
            continue
        if word == ".include":
            target = line.split()[1]
            if target == "harness.spice":
                kept.append(read(ROOT / "benches/harness.spice").replace("$ROOT", str(ROOT)))
            elif target.endswith("vanbor.spice"):
                kept += [controller(), top_level()]
            elif "sky130_fd_sc_hd" not in target:
                raise DriftError(f"the trip deck includes {target}, which this bench does not know")
            continue
        kept.append(line)
    text = "\n".join([kept[0], f".include {header}", f".include {netlist}", *kept[1:], ""])
    lines = run(folder, "trip", text)
    wave = extract.load(folder / "trip.txt", ("time", "v(supply)", "v(vdd)", "v(rst_n)"))
    return extract.trip(wave, 70e-6, "v(supply)"), printed(lines, ("code", "vref_v", "residual_uv"))


def printed(lines, names):
    """Figures that a deck echoes as name = number, each exactly once."""
    figures = {}
    for line in lines:
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if not match or match[1] not in names:
            continue
        if match[1] in figures:
            raise DriftError(f"{match[1]} printed twice")
        figures[match[1]] = model.number(match[2], match[1])
    missing = [name for name in names if name not in figures]
    if missing:
        raise DriftError(f"the deck printed no {', '.join(missing)}")
    return figures


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
        corner = os.environ["SIGNOFF_CORNER"]
    except (KeyError, ValueError) as error:
        print(f"model: environment incomplete ({error})", file=sys.stderr)
        return 1

    try:
        if not (ROOT / "build/cosim/vanbor_ctrl.so").is_file():
            raise DriftError("build/cosim/vanbor_ctrl.so is missing, run sh cosim/build.sh")
        with ThreadPoolExecutor(WORKERS) as pool:
            nominal_run = pool.submit(nominal, folder / "nominal", header, netlist, vdd)
            seed_runs = [pool.submit(mismatch, folder / f"seed_{seed}", header, netlist, vdd, seed)
                         for seed in range(1, SEEDS + 1)]
            trip_run = pool.submit(trip, folder / "trip", header, netlist)
            blocks = {"corner": corner, "temp": temp, "vdd": vdd, **nominal_run.result()}
            seeded = die(folder / f"die_{DIE_SEED}", header, netlist, vdd, temp, DIE_SEED,
                         model.parameters(blocks)["noise_vr"], pool)
            blocks["seeds"] = [run.result() for run in seed_runs]
            transistors, _ = trip_run.result()
        blocks["trip"] = transistors
        (folder / "blocks.json").write_text(json.dumps(blocks, indent=1))
        (folder / "die.json").write_text(json.dumps(seeded, indent=1))

        params = model.parameters(blocks)
        vfall, vrise = model.thresholds(params, temp)
        samples = model.sample(params, model.sigmas(blocks))
        spread = model.spread_3sigma(samples)
    except (DriftError, model.ModelError, extract.WaveformError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print(f"vfall_v = {vfall:.6f}")
    print(f"vrise_v = {vrise:.6f}")
    print(f"hyst_mv = {(vrise - vfall) * 1e3:.3f}")
    print(f"code = {params['code']}")
    print(f"residual_uv = {params['residual'] * 1e6:.2f}")
    print(f"noise_uv = {params['noise_vr'] / params['k_fall']['value0'] * 1e6:.2f}")
    print(f"trip_vfall_v = {transistors['vfall_v']:.6f}")
    print(f"trip_vrise_v = {transistors['vrise_v']:.6f}")
    print(f"agreement_uv = {abs(vfall - transistors['vfall_v']) * 1e6:.1f}")
    print(f"spread_3sigma_mv = {spread * 1e3:.3f}")
    print(f"die_seed = {DIE_SEED}")
    print(f"die_code = {seeded['code']}")
    print(f"die_trip_code = {seeded['trip_code']}")
    print(f"die_vref_v = {seeded['vref']:.6f}")
    print(f"die_trip_vref_v = {seeded['trip_vref']:.6f}")
    print(f"die_residual_uv = {seeded['residual'] * 1e6:.2f}")
    print(f"die_trip_residual_uv = {seeded['trip_residual_uv']:.2f}")
    print(f"die_comparator_fall_uv = {seeded['blocks']['comparator_fall'] * 1e6:.1f}")
    print(f"die_vfall_v = {seeded['vfall']:.6f}")
    print(f"die_trip_vfall_v = {seeded['trip']['vfall_v']:.6f}")
    print(f"die_agreement_uv = {abs(seeded['vfall'] - seeded['trip']['vfall_v']) * 1e6:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
