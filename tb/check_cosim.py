#!/usr/bin/env python3
"""Compare the figures of tb/ctrl_cosim.sp with the sequence the controller must follow."""
import re
import sys

EXPECTED = {
    "code_reset": 16,
    "settle_clocks": 4,
    "bit_clocks": 8,
    "bit_clocks_mean": 8,
    "search_clocks": 44,
    "source_off_clocks": 2,
    "force_clocks": 8,
    "armed_after_force_clocks": 4,
    "code_first": 22,
    "restart": 1,
    "abort_preset_clocks": 1,
    "abort_loop_clocks": 2,
    "abort_source_off_clocks": 2,
    "code_dip": 22,
    "search_clocks_dip": 44,
}

# edges fall on the clock to within the bridge and buffer delays
TOLERANCE = 0.05


def read_figures(path):
    figures = {}
    with open(path) as log:
        for line in log:
            match = re.match(r"^(\w+) = (\S+)\s*$", line)
            if match:
                figures[match.group(1)] = float(match.group(2))
    return figures


def main(path):
    figures = read_figures(path)
    failures = 0
    for name, value in EXPECTED.items():
        if name not in figures:
            print(f"FAIL {name}: not printed")
            failures += 1
        elif abs(figures[name] - value) > TOLERANCE:
            print(f"FAIL {name} = {figures[name]:g}, expected {value}")
            failures += 1
        else:
            print(f"pass {name} = {figures[name]:g}")
    print(f"cosim_failures = {failures}")
    return 1 if failures else 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: check_cosim.py LOG")
    sys.exit(main(sys.argv[1]))
