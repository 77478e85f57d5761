#!/usr/bin/env python3
"""Saturation margin of every analog transistor at the end of a transient.

Usage: headroom.py DECK --out DIR [corner options of recorded.py]

The deck's last analysis must end in steady state. Each transistor of the
kit's fet families under the deck's top-level instances is queried for vds,
vdsat and id at that point. Standard cells and minimum-length switches are left
out, because they work in triode by design.
"""
import argparse
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import recorded  # noqa: E402

ROOT = recorded.ROOT
FET = re.compile(r"sky130_fd_pr__([np])fet_\w+$")
SWITCH_LENGTH = 0.15
ON_CURRENT = 1e-9


def statements(text):
    joined = []
    for line in text.splitlines():
        line = line.split(";")[0].rstrip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        elif line and not line.startswith("*"):
            joined.append(line)
    return joined


def subcircuits(text):
    """Map each subcircuit name to its instance lines."""
    cells, current = {}, None
    for line in statements(text):
        words = line.split()
        if words[0].lower() == ".subckt":
            current = words[1].lower()
            cells[current] = []
        elif words[0].lower() == ".ends":
            current = None
        elif current and words[0][0].lower() == "x":
            cells[current].append(words)
    return cells


def instance_model(words):
    """The subcircuit an x line calls: the last word that is not a parameter."""
    names = [word for word in words[1:] if "=" not in word]
    return names[-1].lower()


def transistors(top, cells, path=""):
    """(ngspice name, type, length) of every kit fet below the instances in top."""
    found = []
    for words in top:
        model = instance_model(words)
        name = f"{path}{words[0].lower()}"
        match = FET.match(model)
        if match:
            length = next((float(word.split("=")[1]) for word in words if word.lower().startswith("l=")), None)
            found.append((f"m.{name}.m{model}", match.group(1), length))
        elif model in cells:
            found += transistors(cells[model], cells, f"{name}.")
    return found


def margins(log):
    """Parse the printed device values into {device: (vds, vdsat, id)}."""
    values = {}
    pattern = re.compile(r"^@(m\.[\w.]+)\[(vds|vdsat|id)\]\s*=\s*([-+0-9.eE]+)\s*$")
    for line in log.splitlines():
        match = pattern.match(line.strip())
        if match:
            values.setdefault(match.group(1), {})[match.group(2)] = float(match.group(3))
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("deck")
    parser.add_argument("--out", required=True)
    parser.add_argument("--process", default="tt")
    parser.add_argument("--res", default="typical")
    parser.add_argument("--cap", default="typical")
    parser.add_argument("--temp", type=float, default=27.0)
    parser.add_argument("--vdd", type=float, default=1.8)
    args = parser.parse_args(argv)

    folder = Path(args.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        text = recorded.body(args.deck)
        head = recorded.header(args.process, args.res, args.cap, args.temp, args.vdd, None)
    except recorded.RunError as error:
        print(f"headroom: {error}", file=sys.stderr)
        return 1

    library = "".join(path.read_text() for path in sorted((ROOT / "spice").glob("vanbor_*.spice")))
    cells = subcircuits(library)
    deck_lines = statements(text.split(".control")[0])
    top = [line.split() for line in deck_lines[1:] if line[0].lower() == "x"]
    devices = transistors(top, cells)
    if not devices:
        print("headroom: the deck instantiates no kit transistors", file=sys.stderr)
        return 1

    queries = "\n".join(f"print @{name}[{key}]" for name, _, _ in devices for key in ("vds", "vdsat", "id"))
    title, rest = text.split("\n", 1)
    rest = rest.replace(".endc", queries + "\n.endc", 1)
    (folder / "run.sp").write_text(title + "\n" + head + rest)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    log = (folder / "run.log").read_text()
    if result.returncode or re.search(r"^Error", log, re.M):
        print(f"headroom: ngspice failed, see {folder / 'run.log'}", file=sys.stderr)
        return 1

    values = margins(log)
    missing = [name for name, _, _ in devices if len(values.get(name, {})) != 3]
    if missing:
        print(f"headroom: no values for {len(missing)} devices, first {missing[0]}", file=sys.stderr)
        return 1

    print(f"{'device':58} {'vds':>8} {'vdsat':>8} {'margin':>8} {'id':>10}")
    for name, kind, length in devices:
        vds, vdsat, current = (values[name][key] for key in ("vds", "vdsat", "id"))
        if length is not None and length <= SWITCH_LENGTH or abs(current) < ON_CURRENT:
            continue
        margin = abs(vds) - abs(vdsat)
        label = name[2:].rsplit(".m", 1)[0]
        print(f"{label:58} {vds:8.3f} {vdsat:8.3f} {margin:8.3f} {current:10.3e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
