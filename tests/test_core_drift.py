import re
import sys
from pathlib import Path

BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))

import core_drift  # noqa: E402


def levels(text):
    found = re.findall(r"^bline_(\w+) (\w+) 0 v=v\(vdd\)\*([01])$", text, re.M)
    assert all(source == node for source, node, _ in found)
    return {node: int(level) for _, node, level in found}


def test_every_line_has_its_complement():
    lines = levels(core_drift.lines(core_drift.SEARCH, 0b10110))
    assert len(lines) == 18
    pairs = [("cal", "cal_n"), ("preset", "preset_n"), ("miller_on", "miller_n"), ("cal_src", "calsrc_n")]
    pairs += [(f"code{bit}", f"code_n{bit}") for bit in range(5)]
    for line, complement in pairs:
        assert lines[line] + lines[complement] == 1


def test_code_bits_in_order():
    lines = levels(core_drift.lines(core_drift.RUN, 0b10110))
    assert [lines[f"code{bit}"] for bit in range(5)] == [0, 1, 1, 0, 1]


def test_search_and_run_states():
    search = levels(core_drift.lines(core_drift.SEARCH, 16))
    run = levels(core_drift.lines(core_drift.RUN, 16))
    assert (search["cal"], search["cal_src"], search["miller_on"], search["preset"]) == (1, 1, 0, 0)
    assert (run["cal"], run["cal_src"], run["miller_on"], run["preset"]) == (0, 0, 1, 0)
