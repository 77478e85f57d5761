import importlib.util
import math
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parent.parent / "benches" / "drift.py"
spec = importlib.util.spec_from_file_location("drift", BENCH)
drift = importlib.util.module_from_spec(spec)
spec.loader.exec_module(drift)


def grid():
    return list(range(-20, 86))


def test_box_of_a_parabola():
    # 1.2 V at 27 C, 2 mV below at both ends of the parabola through 27 C
    temps = grid()
    vref = [1.2 - 2e-3 * ((t - 27) / 58) ** 2 for t in temps]
    spread = 1.2 - min(vref)
    assert drift.box_drift(temps, vref) == pytest.approx(spread / 1.2 / 105 * 1e6, rel=1e-9)


def test_box_of_a_line():
    temps = grid()
    vref = [1.25 + 10e-6 * (t - 27) for t in temps]
    assert drift.box_drift(temps, vref) == pytest.approx(10e-6 / 1.25 * 1e6, rel=1e-9)


def test_box_is_positive_for_either_slope():
    temps = grid()
    rising = [1.25 + 10e-6 * t for t in temps]
    falling = [1.25 - 10e-6 * t for t in temps]
    assert drift.box_drift(temps, rising) > 0
    assert drift.box_drift(temps, falling) > 0


def test_box_normalises_to_the_calibration_temperature():
    temps = grid()
    vref = [1.2 + 1e-3 * (t == 85) for t in temps]
    assert drift.box_drift(temps, vref) == pytest.approx(1e-3 / 1.2 / 105 * 1e6, rel=1e-9)


def test_box_of_a_flat_curve_is_zero():
    assert drift.box_drift(grid(), [1.23] * 106) == 0


@pytest.mark.parametrize("temps, vref", [
    (list(range(-20, 86, 5)), [1.2] * 22),
    ([27], [1.2]),
    ([-20, 27, 85], [1.2, 1.2]),
    ([27, 27], [1.2, 1.2]),
    ([-20, 27, 85], [1.2, math.nan, 1.2]),
    ([-20, 27, 85], [1.2, -1.2, 1.2]),
    ([-20, 27, 85], [1.2, "garbled", 1.2]),
])
def test_box_refuses_bad_sweeps(temps, vref):
    with pytest.raises(drift.DriftError):
        drift.box_drift(temps, vref)


def test_table_refuses_garbled_and_missing(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("temp-sweep v(xdut.vref)\n-20 1.23\n27 1.24\n")
    assert drift.table(good, ["temp-sweep", "v(xdut.vref)"])["v(xdut.vref)"] == [1.23, 1.24]

    garbled = tmp_path / "garbled.txt"
    garbled.write_text("temp-sweep v(xdut.vref)\n-20 1.23\n27 nan\n")
    with pytest.raises(drift.DriftError):
        drift.table(garbled, ["temp-sweep", "v(xdut.vref)"])

    ragged = tmp_path / "ragged.txt"
    ragged.write_text("temp-sweep v(xdut.vref)\n-20 1.23\n27\n")
    with pytest.raises(drift.DriftError):
        drift.table(ragged, ["temp-sweep", "v(xdut.vref)"])

    with pytest.raises(drift.DriftError):
        drift.table(good, ["temp-sweep", "v(xdut.a)"])
    with pytest.raises(drift.DriftError):
        drift.table(tmp_path / "absent.txt", ["temp-sweep"])


def test_average_of_a_ramp():
    time = [0.0, 1.0, 3.0, 4.0]
    values = [0.0, 1.0, 3.0, 4.0]
    assert drift.average(time, values, 2.0) == pytest.approx(3.0)
    with pytest.raises(drift.DriftError):
        drift.average(time, values, 4.0)


CASES = Path(__file__).resolve().parent / "cases"


def log_lines(name):
    return (CASES / name).read_text().splitlines()


def test_clean_log_passes():
    lines = ["Circuit: vanbor drift", "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
             "Note: Starting dynamic gmin stepping", "Note: Dynamic gmin stepping completed",
             "No. of Data Rows : 1"]
    drift.check_log("sweep", lines, 0, "sweep.log")


@pytest.mark.parametrize("name", ["ngspice_transient_op.log", "ngspice_stepping_failed.log",
                                  "ngspice_line_ignored.log"])
def test_fallback_or_ignored_line_fails(name):
    # ngspice 45 exits with status 0 in each of these
    with pytest.raises(drift.DriftError):
        drift.check_log("trial4", log_lines(name), 0, name)


@pytest.mark.parametrize("line", ["Error: measure  tdone  when(WHEN) : out of interval",
                                  "fatal: cannot open the raw file", "doAnalyses: TRAN:  Timestep too small; "
                                  "aborted"])
def test_error_lines_fail(line):
    with pytest.raises(drift.DriftError):
        drift.check_log("sweep", ["Circuit: vanbor drift", line], 0, "sweep.log")


def test_exit_status_fails():
    with pytest.raises(drift.DriftError):
        drift.check_log("sweep", ["Circuit: vanbor drift"], 1, "sweep.log")


def test_missing_log_fails(tmp_path):
    with pytest.raises(drift.DriftError):
        drift.read(tmp_path / "trial4.log")
