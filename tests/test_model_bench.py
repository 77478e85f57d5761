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
    lines = ["time v(divider) v(vd) v(vr_compare) v(rst_n) v(vdd) v(xvdddiv.tap_rise)"]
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


def test_printed_figures():
    lines = ["Circuit: vanbor trip", "code = 12", "vref_v = 1.2441", "residual_uv = 5.8", "tdone = 5.5e-05"]
    assert bench.printed(lines, ("code", "vref_v")) == {"code": 12.0, "vref_v": pytest.approx(1.2441)}


@pytest.mark.parametrize("lines", [
    ["code = 12"],
    ["code = 12", "vref_v = "],
    ["code = 12", "vref_v = 1.2x"],
    ["code = 12", "vref_v = 1.24", "code = 11"],
])
def test_printed_missing_garbled_or_twice_fails(lines):
    with pytest.raises((bench.DriftError, bench.model.ModelError)):
        bench.printed(lines, ("code", "vref_v"))


def test_die_netlist_moves_only_nodes():
    top = bench.top_level()
    die = bench.die_netlist()
    assert "xvdddiv divider vss en sel_fall sel_fall_n vd vanbor_vdddiv" in die
    assert "xcomparator vdd vss nb_ptat vd vr_compare sel_fall vdd_good vanbor_comparator" in die
    assert ".subckt vanbor_reset vdd vss clk en rst_n cal_done code0 code1 code2 code3 code4 nb_ptat vr divider vr_compare" in die
    # the same instances in the same order, so the mismatch draws are those of the trip run
    names = [line.split()[0] for line in top.splitlines() if line[:1] == "x"]
    assert [line.split()[0] for line in die.split(".subckt vanbor ")[1].splitlines() if line[:1] == "x"] == names


def test_die_levels_hold_the_armed_state():
    wrapper = bench.controller(bench.DIE_LEVELS)
    assert "bfix_armed armed_l vss v=v(vdd,vss)*1" in wrapper
    assert "bfix_cal cal_l vss v=v(vdd,vss)*0" in wrapper
    assert "bfix_code4 code4_l vss v=v(vdd,vss)*v(level_code4)" in wrapper
    assert "actrl" not in wrapper


def test_code_lines_of_the_die():
    lines = bench.code_lines(0b01100, 1.5, bench.DIE_NODES)
    assert lines == [f"alter vlevel_code{bit} dc={level}" for bit, level in enumerate([0, 0, 1, 1, 0])]


def test_comparator_offsets_of_a_die_ramp(tmp_path):
    ramp_table(tmp_path / "ramp.txt", (25.05e-6, 80.05e-6))
    text = (tmp_path / "ramp.txt").read_text().replace("v(vd)", "v(xdut.vd)").replace(
        "v(xvdddiv.tap_rise)", "v(xdut.xvdddiv.tap_rise)")
    (tmp_path / "ramp.txt").write_text(text)
    result = bench.comparator_offsets(tmp_path, False, nodes=bench.DIE_NODES)
    assert result["comparator_fall"] == pytest.approx(0.4 * 1.500 - 0.6, abs=1e-4)
    with pytest.raises(bench.DriftError):
        bench.comparator_offsets(tmp_path, False)
