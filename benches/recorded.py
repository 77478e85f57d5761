#!/usr/bin/env python3
"""Run one bench at one corner, temperature and mismatch seed, outside sign-off.

The design review's recorded runs need a chosen seed at a chosen corner, which
the sign-off corners and samples do not offer. The header is built from the
kit's continuous models in the same order as the kit's own .lib sections.
"""
import argparse
import os
import re
import shlex
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
# the standard cells of the glue and the comparator's output, which signoff/vanbor.toml adds to its header
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
CELLS = ("por", "schmitt", "bias", "startup", "opamp", "trimdac", "bandgap", "refdiv", "vdddiv",
         "comparator", "glue", "refgood", "batdiv", "batcomp", "batsel")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
RESCAP = ("low", "typical", "high")


class RunError(Exception):
    pass


def header(process, res, cap, temp, vdd, seed):
    if process not in PROCESSES:
        raise RunError(f"unknown process {process}")
    if res not in RESCAP or cap not in RESCAP:
        raise RunError(f"unknown resistor or capacitor corner {res}/{cap}")
    rescap = "typical" if res == "typical" else res
    mismatch = 1 if seed is not None else 0
    lines = [
        f"* {process}, {vdd:g} V, {temp:g} C, res {res}, cap {cap}, seed {seed}",
        f".param MC_MM_SWITCH={mismatch}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {KIT}/continuous/parameters_fet_{process}.spice",
        f".include {KIT}/continuous/parameters_res_{'nom' if res == 'typical' else res}.spice",
        f".include {KIT}/continuous/parameters_cap_{'nom' if cap == 'typical' else cap}.spice",
    ]
    for name in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {KIT}/continuous/models_{name}.spice")
    lines += [
        f".include {KIT}/corners/{process}.spice",
        f".include {KIT}/corners/{process}/specialized_cells.spice",
        f".include {KIT}/rescap/res_{rescap}__cap_{cap}.spice",
        f".include {KIT}/rescap/res_{rescap}__cap_{cap}__lin.spice",
        f".option seed={seed if seed is not None else 1}",
        f".temp {temp:g}",
        f".param vdd={vdd:g}",
    ]
    for path in lines:
        if path.startswith(".include") and not Path(path.split(None, 1)[1]).is_file():
            raise RunError(f"the kit has no {path.split(None, 1)[1]}")
    return "\n".join(lines) + "\n"


def body(deck):
    """The deck without its own models and supply value, with paths made absolute."""
    try:
        text = Path(deck).read_text()
    except OSError as error:
        raise RunError(f"cannot read {deck}: {error.strerror}")
    lines = text.splitlines()
    if not lines or lines[0].startswith("."):
        raise RunError(f"{deck} has no title line")
    folder = Path(deck).resolve().parent
    out = [lines[0]]
    for line in lines[1:]:
        if re.match(r"\.lib\s", line, re.I) or re.match(r"\.param\s+vdd\s*=", line, re.I):
            continue
        match = re.match(r"(\.include\s+)(\S+)", line, re.I)
        if match and not match.group(2).startswith("/"):
            path = (folder / match.group(2)).resolve()
            if path.parent == folder:
                # a bench's own include, such as the harness, may name $ROOT
                out.append(path.read_text().replace("$ROOT", str(ROOT)))
                continue
            line = match.group(1) + str(path)
        out.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(out) + "\n"


def with_params(text, params):
    """The deck with .param lines for NAME=VALUE pairs put just before its .end, where they win."""
    if not params:
        return text
    lines = []
    for item in params:
        name, _, value = item.partition("=")
        if not re.fullmatch(r"[a-zA-Z_]\w*", name) or not value.strip():
            raise RunError(f"--param takes NAME=VALUE, not {item}")
        lines.append(f".param {name}={value.strip()}")
    ends = [index for index, line in enumerate(text.splitlines()) if re.fullmatch(r"\.end\s*", line, re.I)]
    if not ends:
        raise RunError("the deck has no .end line for --param to stand before")
    body_lines = text.splitlines()
    return "\n".join(body_lines[:ends[-1]] + lines + body_lines[ends[-1]:]) + "\n"


def core_text(core):
    """The bandgap core netlist given by --core, which must define vanbor_bandgap."""
    try:
        text = Path(core).read_text()
    except OSError as error:
        raise RunError(f"cannot read {core}: {error.strerror}")
    if not re.search(r"^\.subckt\s+vanbor_bandgap\s", text, re.M | re.I):
        raise RunError(f"{core} does not define vanbor_bandgap")
    return text


def cells(core=None):
    """The block netlists, with the bandgap core taken from core where given."""
    texts = []
    for name in CELLS:
        path = ROOT / f"spice/vanbor_{name}.spice"
        if name == "bandgap" and core:
            texts.append(core_text(core))
        elif path.is_file():
            texts.append(path.read_text())
    return "".join(texts)


def spice_copy(folder, core):
    """A copy of spice/ in the run folder with the core replaced, for a deck that includes the top."""
    text = core_text(core)
    copy = folder / "spice"
    copy.mkdir(exist_ok=True)
    for path in (ROOT / "spice").glob("*.spice"):
        (copy / path.name).write_text(text if path.name == "vanbor_bandgap.spice" else path.read_text())
    # the top level includes the controller wrapper as ../cosim/
    cosim = folder / "cosim"
    if not cosim.exists():
        cosim.symlink_to(ROOT / "cosim")
    return copy / "vanbor.spice"


def show(text, label):
    for line in text.splitlines():
        if line.strip():
            print(f"{label}{': ' if label else ''}{line.strip()}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", help="a deck (benches/NAME.sp) or, with --command, a command bench")
    parser.add_argument("--out", required=True, help="run folder")
    parser.add_argument("--process", default="tt")
    parser.add_argument("--res", default="typical")
    parser.add_argument("--cap", default="typical")
    parser.add_argument("--temp", type=float, default=27.0)
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--seed", type=int, help="mismatch seed; none runs without mismatch")
    parser.add_argument("--post", help="command run in the folder after the deck")
    parser.add_argument("--label", default="", help="text put before each printed figure")
    parser.add_argument("--core", help="netlist of vanbor_bandgap to run instead of spice/vanbor_bandgap.spice, "
                        "such as the extracted core that signoff writes")
    parser.add_argument("--command", action="store_true", help="the bench is a command given "
                        "SIGNOFF_HEADER and SIGNOFF_NETLIST")
    parser.add_argument("--param", action="append", default=[], metavar="NAME=VALUE",
                        help="a deck parameter set after the deck's own, which it overrides")
    args = parser.parse_args(argv)

    folder = Path(args.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        head = header(args.process, args.res, args.cap, args.temp, args.vdd, args.seed)
        if args.command:
            if not STDCELLS.is_file():
                raise RunError(f"the kit has no {STDCELLS}")
            (folder / "header.spice").write_text(head + f".include {STDCELLS}\n")
            (folder / "cells.spice").write_text(cells(args.core))
            env = dict(os.environ, SIGNOFF_HEADER=str(folder / "header.spice"),
                       SIGNOFF_NETLIST=str(folder / "cells.spice"), SIGNOFF_DIR=str(folder),
                       SIGNOFF_VDD=f"{args.vdd:g}", SIGNOFF_TEMP=f"{args.temp:g}",
                       SIGNOFF_PROCESS=args.process, SIGNOFF_SEED=str(args.seed or 1))
            result = subprocess.run(shlex.split(args.bench), cwd=ROOT, env=env,
                                    stdout=subprocess.PIPE, text=True)
            show(result.stdout, args.label)
            return result.returncode
        text = body(args.bench)
        if args.core:
            top = str(ROOT / "spice/vanbor.spice")
            if top not in text:
                raise RunError(f"{args.bench} does not include spice/vanbor.spice, so --core has nothing to replace")
            text = text.replace(top, str(spice_copy(folder, args.core)))
        text = with_params(text, args.param)
        title, rest = text.split("\n", 1)
        (folder / "run.sp").write_text(title + "\n" + head + rest)
    except RunError as error:
        print(f"recorded: {error}", file=sys.stderr)
        return 1

    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    log_text = (folder / "run.log").read_text()
    if result.returncode or re.search(r"^Error", log_text, re.M):
        print(f"recorded: ngspice failed, see {folder / 'run.log'}", file=sys.stderr)
        return 1
    show("\n".join(line for line in log_text.splitlines()
                   if re.match(r"\s*\w+\s*=\s*[-+0-9.eE]+\s*$", line)), args.label)
    if args.post:
        env = dict(os.environ, PYTHONPATH=str(ROOT))
        result = subprocess.run(args.post, shell=True, cwd=folder, env=env,
                                stdout=subprocess.PIPE, text=True)
        show(result.stdout, args.label)
        return result.returncode
    return 0


if __name__ == "__main__":
    sys.exit(main())
