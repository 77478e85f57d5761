import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def test_echoed_lines_by_code():
    lines = ["noise", "block cal 3 0.70 0.699 1.24 0.64 0.60", "block run 3 1 2 3 4 5", "block cal 4 1 2 3 4 5"]
    rows = bench.echoed(lines, "cal")
    assert sorted(rows) == [3, 4]
    assert rows[3][1] == pytest.approx(0.699)


@pytest.mark.parametrize("lines", [
    ["block cal 3 0.70 0.6x 1.24 0.64 0.60"],
    ["block run 3 0.70 0.699 1.24 0.64 0.60"],
    [],
])
def test_garbled_or_missing_echoes_fail(lines):
    with pytest.raises(bench.DriftError):
        bench.echoed(lines, "cal")


def test_offsets_are_a_minus_b():
    rows = {16: [0.7003, 0.7001, 1.24, 0.64, 0.60], 17: [0.7001, 0.7003, 1.24, 0.64, 0.60]}
    offsets = bench.operating(rows, "cal")
    assert offsets[16] == pytest.approx(200e-6)
    assert offsets[17] == pytest.approx(-200e-6)


@pytest.mark.parametrize("row", [
    [0.75, 0.70, 1.24, 0.64, 0.60],
    [0.70, 0.70, 1.45, 0.64, 0.60],
    [0.70, 0.70, 1.24, 0.64],
])
def test_open_loop_or_short_rows_fail(row):
    with pytest.raises(bench.DriftError):
        bench.operating({16: row}, "cal")


def ramp_table(path, flips):
    """Divider ramp from 1.54 V down at 2 mV/us, rst_n high until the flip times given."""
    lines = ["time v(divider) v(vd) v(vr) v(rst_n) v(vdd) v(xvdddiv.tap_rise)"]
    fall, rise = flips
    for step in range(0, 1061):
        time = step * 0.1e-6
        divider = 1.54 - 2e3 * max(0.0, min(time, 45e-6) - 5e-6) + 2e3 * max(0.0, time - 46e-6)
        high = time < fall or time > rise
        lines.append(f"{time:.6e} {divider:.6e} {0.4 * divider:.6e} 0.6 {1.5 if high else 0.0} 1.5 "
                     f"{0.394 * divider:.6e}")
    path.write_text("\n".join(lines) + "\n")


def test_comparator_offsets_of_a_known_ramp(tmp_path):
    # falling flip at 25 us (divider 1.50 V), rising at 80 us (divider 1.528 V)
    ramp_table(tmp_path / "ramp.txt", (25.05e-6, 80.05e-6))
    result = bench.comparator_offsets(tmp_path, False)
    assert result["flip_fall_v"] == pytest.approx(1.500, abs=2e-4)
    assert result["comparator_fall"] == pytest.approx(0.4 * 1.500 - 0.6, abs=1e-4)
    assert result["flip_rise_v"] == pytest.approx(1.528, abs=2e-4)
    assert result["comparator_rise"] == pytest.approx(0.394 * 1.528 - 0.6, abs=1e-4)


def test_ramp_that_never_flips_fails(tmp_path):
    ramp_table(tmp_path / "ramp.txt", (1.0, 0.0))
    with pytest.raises(bench.DriftError):
        bench.comparator_offsets(tmp_path, True)


def test_missing_ramp_table_fails(tmp_path):
    with pytest.raises(bench.DriftError):
        bench.comparator_offsets(tmp_path, True)
