"""Largest voltage across the terminals of the 1.8 V devices of chosen blocks, from a bench's node table."""

import argparse
import os
import re
import sys
from dataclasses import dataclass

import numpy as np

GROUND = ("0", "gnd")
KIT_PREFIX = "sky130_fd_pr__"
CELL_PREFIX = "sky130_fd_sc_hd__"
MOS_TERMINALS = ("d", "g", "s", "b")
CELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                     "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")


class StressError(Exception):
    pass


@dataclass
class Instance:
    name: str
    nodes: list
    model: str
    where: str


@dataclass
class Subckt:
    name: str
    ports: list
    instances: list
    where: str


@dataclass
class Device:
    name: str
    model: str
    terminals: list
    nodes: list


def logical_lines(path):
    """Lines of a SPICE file with comments dropped and continuations joined, lower case as ngspice reads them."""
    try:
        with open(path) as handle:
            raw = handle.read().splitlines()
    except OSError as error:
        raise StressError(f"cannot read {path}: {error.strerror}")
    # a deck, which ends in .end, opens with its title line
    deck = any(line.strip().lower() == ".end" for line in raw)
    lines = []
    control = False
    for number, text in enumerate(raw, 1):
        if deck and number == 1:
            continue
        text = re.split(r"\s;|^;|\s\$\s", text, maxsplit=1)[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        card = text.split()[0].lower()
        if card == ".control":
            control = True
        if control:
            control = card != ".endc"
            continue
        if text.startswith("+"):
            if not lines:
                raise StressError(f"{path}:{number}: continuation with no line before it")
            lines[-1][1] += " " + text[1:].strip()
        else:
            lines.append([f"{path}:{number}", text.strip()])
    return [(where, text.lower()) for where, text in lines]


def split_nodes(where, tokens):
    """Node and model tokens of a card, up to its first parameter."""
    names = []
    for position, token in enumerate(tokens):
        if "=" in token or token == "params:" or (position + 1 < len(tokens) and tokens[position + 1].startswith("=")):
            break
        names.append(token)
    if any(re.search(r"[(){}]", name) for name in names):
        raise StressError(f"{where}: cannot read the nodes of '{' '.join(tokens)}'")
    return names


class Netlist:
    """Subcircuits and top-level instances of a set of SPICE files."""

    def __init__(self, paths, cells=None):
        self.subckts = {}
        self.top = []
        self.pins = cell_pins(cells) if cells else {}
        if not paths:
            raise StressError("no netlist given")
        for path in paths:
            self._read(path)

    def _read(self, path):
        current = None
        for where, text in logical_lines(path):
            tokens = text.split()
            card = tokens[0]
            if card == ".subckt":
                if current is not None:
                    raise StressError(f"{where}: .subckt inside {current.name}")
                names = split_nodes(where, tokens[1:])
                if not names:
                    raise StressError(f"{where}: .subckt without a name")
                if names[0] in self.subckts:
                    raise StressError(f"{where}: {names[0]} is defined twice")
                current = Subckt(names[0], names[1:], [], where)
            elif card == ".ends":
                if current is None:
                    raise StressError(f"{where}: .ends without .subckt")
                self.subckts[current.name] = current
                current = None
            elif card.startswith("x") or card.startswith("m"):
                names = split_nodes(where, tokens)
                if len(names) < (6 if card.startswith("m") else 3):
                    raise StressError(f"{where}: too few nodes in '{text}'")
                instance = Instance(names[0], names[1:-1], names[-1], where)
                (current.instances if current is not None else self.top).append(instance)
        if current is not None:
            raise StressError(f"{current.where}: {current.name} has no .ends")

    def cell(self, name, where):
        if name not in self.subckts:
            raise StressError(f"{where}: no subcircuit {name} in the netlists")
        return self.subckts[name]

    def resolve(self, path):
        """Cell and top-level nodes of a hierarchical instance path such as xdut.xbatsel."""
        parts = path.lower().split(".")
        level = self.top
        nodes = None
        prefix = ""
        for depth, part in enumerate(parts):
            found = [instance for instance in level if instance.name == part]
            if not found:
                inside = f" inside {prefix}" if prefix else " at the top level"
                raise StressError(f"no instance {part}{inside}")
            instance = found[0]
            local = [top_node(node) for node in instance.nodes] if nodes is None else [nodes(node) for node in instance.nodes]
            subckt = self.cell(instance.model, instance.where)
            check_ports(subckt, local, instance.where)
            prefix = ".".join(parts[:depth + 1])
            nodes = mapper(prefix, subckt, local)
            model, wired = instance.model, local
            level = subckt.instances
        return model, wired

    def devices(self, path, cell, wired, where="the command line"):
        """Every 1.8 V kit device and standard cell below the instance, with top-level node names."""
        path = path.lower()
        subckt = self.cell(cell.lower(), where)
        wired = [top_node(node.lower()) for node in wired]
        check_ports(subckt, wired, where)
        node = mapper(path, subckt, wired)
        found = []
        for instance in subckt.instances:
            name = f"{path}.{instance.name}"
            nodes = [node(net) for net in instance.nodes]
            model = instance.model
            if model.startswith(CELL_PREFIX):
                pins = self.pins.get(model, [f"pin{index + 1}" for index in range(len(nodes))])
                if len(pins) != len(nodes):
                    raise StressError(f"{instance.where}: {model} has {len(pins)} pins, wired to {len(nodes)} nodes")
                found.append(Device(name, model, pins, nodes))
            elif model.startswith(KIT_PREFIX):
                if "01v8" in model:
                    if len(nodes) != 4:
                        raise StressError(f"{instance.where}: {model} needs four nodes")
                    found.append(Device(name, model, list(MOS_TERMINALS), nodes))
            elif instance.name.startswith("m"):
                if "01v8" in model:
                    found.append(Device(name, model, list(MOS_TERMINALS), nodes))
            else:
                found += self.devices(name, model, nodes, instance.where)
        return found


def cell_pins(path):
    """Pin names of every standard cell in the kit's library."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise StressError(f"cannot read {path}: {error.strerror}")
    found = re.findall(r"^\.subckt\s+(" + CELL_PREFIX + r"\S+)([^\n]*)$", text, re.M | re.I)
    if not found:
        raise StressError(f"{path} defines no standard cell")
    return {name.lower(): pins.lower().split() for name, pins in found}


def top_node(net):
    return "0" if net in GROUND else net


def check_ports(subckt, nodes, where):
    if len(nodes) != len(subckt.ports):
        raise StressError(f"{where}: {subckt.name} has {len(subckt.ports)} ports, wired to {len(nodes)} nodes")


def mapper(path, subckt, wired):
    ports = dict(zip(subckt.ports, wired))

    def node(net):
        if net in GROUND:
            return "0"
        return ports.get(net, f"{path}.{net}")
    return node


def instance_devices(netlist, specs):
    """Devices of every instance spec, either a path (xdut.xbatsel) or a path, its nodes and its cell."""
    if not specs:
        raise StressError("no instance given")
    devices = []
    for spec in specs:
        words = spec.lower().split()
        if len(words) == 1:
            cell, wired = netlist.resolve(words[0])
        elif len(words) >= 3:
            cell, wired = words[-1], words[1:-1]
        else:
            raise StressError(f"cannot read the instance '{spec}'")
        found = netlist.devices(words[0], cell, wired)
        if not found:
            raise StressError(f"{words[0]} holds no 1.8 V device")
        devices += found
    return devices


def nodes_of(devices):
    seen = []
    for device in devices:
        for node in device.nodes:
            if node not in GROUND and node not in seen:
                seen.append(node)
    return seen


def load(path, nodes):
    """Node columns of an ngspice wrdata table written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise StressError(f"cannot read {path}: {error.strerror}")
    if len(lines) < 2:
        raise StressError(f"{path} has no rows")
    header = [re.sub(r"^v\((.*)\)$", r"\1", name.lower()) for name in lines[0]]
    if header[0] != "time":
        raise StressError(f"{path} does not start with a time column")
    missing = [node for node in nodes if node not in header]
    if missing:
        raise StressError(f"{path} has no column for {', '.join(missing[:5])}"
                          + (f" and {len(missing) - 5} more" if len(missing) > 5 else ""))
    if any(len(row) != len(header) for row in lines[1:]):
        raise StressError(f"{path} has ragged rows")
    try:
        rows = np.array([[float(value) for value in row] for row in lines[1:]])
    except ValueError:
        raise StressError(f"{path} holds a value that is not a number")
    if not np.all(np.isfinite(rows)):
        raise StressError(f"{path} holds nan or inf")
    if np.any(np.diff(rows[:, 0]) < 0):
        raise StressError(f"{path} has time running backwards")
    columns = {node: rows[:, header.index(node)] for node in nodes}
    return rows[:, 0], columns


def worst(devices, time, columns):
    """Largest terminal-to-terminal voltage of any device at any time, with where it happens."""
    zero = np.zeros_like(time)
    best = None
    for device in devices:
        waves = np.array([zero if node in GROUND else columns[node] for node in device.nodes])
        high = waves.argmax(axis=0)
        low = waves.argmin(axis=0)
        spread = waves.max(axis=0) - waves.min(axis=0)
        moment = int(spread.argmax())
        if best is None or spread[moment] > best["stress_v"]:
            best = {
                "stress_v": float(spread[moment]),
                "device": device,
                "high": int(high[moment]),
                "low": int(low[moment]),
                "time": float(time[moment]),
            }
    return best


def describe(result):
    device = result["device"]
    high, low = result["high"], result["low"]
    return (f"{device.name} ({device.model}): {device.terminals[high]} at {device.nodes[high]} against "
            f"{device.terminals[low]} at {device.nodes[low]}, {result['stress_v']:.4f} V at {result['time']:.6e} s")


def save_cards(nodes, per_line=6):
    cards = []
    for start in range(0, len(nodes), per_line):
        cards.append(".save " + " ".join(f"v({node})" for node in nodes[start:start + per_line]))
    return "\n".join(cards)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    listing = commands.add_parser("save", help="print the .save cards of every node the reading needs")
    reading = commands.add_parser("read", help="print stress_v from a wrdata table")
    reading.add_argument("table", help="wrdata table, relative to $SIGNOFF_DIR where that is set")
    for command in (listing, reading):
        command.add_argument("netlists", nargs="+", help="block netlists, and the top netlist and deck "
                             "where an instance is given by its path alone")
        command.add_argument("--instance", action="append", required=True,
                             help="a path such as xdut.xbatsel, or a path, the top-level nodes its ports "
                             "are wired to and its cell, as one quoted string")
        command.add_argument("--cells", default=CELLS if os.path.isfile(CELLS) else None,
                             help="standard cell library, for the pin names (default: the kit's)")
    args = parser.parse_args(argv)

    try:
        devices = instance_devices(Netlist(args.netlists, args.cells), args.instance)
        nodes = nodes_of(devices)
        if args.command == "save":
            print(save_cards(nodes))
            return 0
        table = args.table
        if not os.path.isabs(table) and os.environ.get("SIGNOFF_DIR"):
            table = os.path.join(os.environ["SIGNOFF_DIR"], table)
        time, columns = load(table, nodes)
        result = worst(devices, time, columns)
    except StressError as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    print(f"stress_v = {result['stress_v']:.4f}")
    print(f"worst: {describe(result)}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
