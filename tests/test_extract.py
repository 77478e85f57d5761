import numpy as np
import pytest

from vanbor import extract
from vanbor.extract import WaveformError

CASES = __file__.rsplit("/", 1)[0] + "/cases/"


def table(tmp_path, time, vdd, rst):
    path = tmp_path / "wave.txt"
    rows = np.column_stack([time, vdd, rst])
    np.savetxt(path, rows, header="time v(vdd) v(rst_n)", comments="")
    return str(path)


def down_and_up(fall=1.50, rise=1.545):
    # 1.70 V to 1.40 V and back at 2 mV/us, reset_n follows ideal thresholds
    time = np.linspace(0, 300e-6, 30001)
    vdd = np.where(time < 150e-6, 1.70 - 2e3 * time, 1.40 + 2e3 * (time - 150e-6))
    falling = time < 150e-6
    high = np.where(falling, vdd > fall, vdd > rise)
    high[time >= 150e-6] &= np.cumsum(vdd[time >= 150e-6] > rise) > 0
    return time, vdd, np.where(high, vdd, 0.0)


def test_trip_known_thresholds(tmp_path):
    wave = extract.load(table(tmp_path, *down_and_up()))
    figures = extract.trip(wave, 0.0)
    assert figures["vfall_v"] == pytest.approx(1.500, abs=1e-3)
    assert figures["vrise_v"] == pytest.approx(1.545, abs=1e-3)
    assert figures["hyst_mv"] == pytest.approx(45, abs=1)
    assert figures["toggles"] == 2


def test_trip_takes_first_fall_and_last_rise(tmp_path):
    time, vdd, rst = down_and_up()
    falling = time < 150e-6

    # a 1 us glitch low at 1.52 V on the way down moves the falling threshold there
    glitch_down = rst.copy()
    glitch_down[falling & (vdd <= 1.52) & (vdd > 1.518)] = 0.0
    figures = extract.trip(extract.load(table(tmp_path, time, vdd, glitch_down)), 0.0)
    assert figures["vfall_v"] == pytest.approx(1.52, abs=1e-3)
    assert figures["vrise_v"] == pytest.approx(1.545, abs=1e-3)
    assert figures["toggles"] == 4

    # a 1 us glitch high at 1.53 V on the way up leaves the rising threshold at the last rise
    glitch_up = rst.copy()
    window = ~falling & (vdd >= 1.53) & (vdd < 1.532)
    glitch_up[window] = vdd[window]
    figures = extract.trip(extract.load(table(tmp_path, time, vdd, glitch_up)), 0.0)
    assert figures["vfall_v"] == pytest.approx(1.50, abs=1e-3)
    assert figures["vrise_v"] == pytest.approx(1.545, abs=1e-3)
    assert figures["toggles"] == 4


def test_trip_needs_reset_high_at_start(tmp_path):
    time, vdd, rst = down_and_up()
    rst[:10] = 0.0
    with pytest.raises(WaveformError):
        extract.trip(extract.load(table(tmp_path, time, vdd, rst)), 0.0)


def test_trip_reads_thresholds_on_the_supply_column(tmp_path):
    # the pin sits 5 mV above the clean ramp, as a noise sample would put it
    time, ramp_vdd, rst = down_and_up()
    pin = ramp_vdd + 5e-3
    rst = np.where(rst > 0, pin, 0.0)
    path = tmp_path / "wave.txt"
    np.savetxt(path, np.column_stack([time, pin, rst, ramp_vdd]),
               header="time v(vdd) v(rst_n) v(supply)", comments="")
    columns = ("time", "v(vdd)", "v(rst_n)", "v(supply)")

    clean = extract.trip(extract.load(str(path), columns), 0.0, "v(supply)")
    assert clean["vfall_v"] == pytest.approx(1.500, abs=5e-4)
    assert clean["vrise_v"] == pytest.approx(1.545, abs=5e-4)

    at_pin = extract.trip(extract.load(str(path), columns), 0.0)
    assert at_pin["vfall_v"] == pytest.approx(1.505, abs=5e-4)
    assert at_pin["vrise_v"] == pytest.approx(1.550, abs=5e-4)


def test_trip_supply_column_missing(tmp_path):
    path = table(tmp_path, *down_and_up())
    assert extract.main(["trip", path, "--supply", "v(supply)"]) == 1


def ramp(release_at, high_from=None):
    # 0 to 1.8 V in 10 us, then flat
    time = np.linspace(0, 60e-6, 60001)
    vdd = np.minimum(1.8, 0.18e6 * time)
    high = time >= release_at
    if high_from is not None:
        high |= vdd >= high_from
    return time, vdd, np.where(high, vdd, 0.0)


def test_escape_known_window(tmp_path):
    # reset_n high from 1.40 V: 60 mV of a 0.18 V/us ramp below 1.46 V is 333 ns
    wave = extract.load(table(tmp_path, *ramp(40e-6, high_from=1.40)))
    assert extract.escape(wave)["escape_ns"] == pytest.approx(333.3, abs=2)


def test_escape_zero_when_held(tmp_path):
    wave = extract.load(table(tmp_path, *ramp(30e-6)))
    assert extract.escape(wave)["escape_ns"] == 0


def test_release_known_delay(tmp_path):
    # VDD is at 1.62 V at 9 us
    wave = extract.load(table(tmp_path, *ramp(30e-6)))
    assert extract.release(wave)["release_us"] == pytest.approx(21.0, abs=0.01)


def test_release_at_a_supply_just_under_the_level(tmp_path):
    # supply ramps to 1.62 V and settles 20 uV under it: reached at the end of the ramp, 10 us
    time = np.linspace(0, 60e-6, 60001)
    vdd = np.minimum(1.61998, 0.162e6 * time)
    rst = np.where(time >= 30e-6, vdd, 0.0)
    assert extract.release(extract.load(table(tmp_path, time, vdd, rst)))["release_us"] == pytest.approx(20.0, abs=0.05)


def test_release_never_at_level(tmp_path):
    # 1.60 V is more than the tolerance below 1.62 V
    time = np.linspace(0, 60e-6, 60001)
    vdd = np.minimum(1.60, 0.16e6 * time)
    with pytest.raises(WaveformError):
        extract.release(extract.load(table(tmp_path, time, vdd, vdd)))


def test_release_never(tmp_path):
    wave = extract.load(table(tmp_path, *ramp(1.0)))
    with pytest.raises(WaveformError):
        extract.release(wave)


RAMP_COLUMNS = ("time", "v(vdd)", "v(rst_n)", "v(cal_done)")


def ramp_table(tmp_path, time, vdd, rst, done_at):
    path = tmp_path / "ramp_done.txt"
    done = np.where(time >= done_at, vdd, 0.0)
    np.savetxt(path, np.column_stack([time, vdd, rst, done]), header=" ".join(RAMP_COLUMNS), comments="")
    return str(path)


def test_early_release_known_time(tmp_path):
    # reset_n released at 20 us, cal_done at 30 us: 10 us early
    wave = extract.load(ramp_table(tmp_path, *ramp(20e-6), done_at=30e-6), RAMP_COLUMNS)
    assert extract.early_release(wave)["early_release_ns"] == pytest.approx(10000, abs=2)


def test_release_after_cal_done_is_not_early(tmp_path):
    wave = extract.load(ramp_table(tmp_path, *ramp(30e-6), done_at=20e-6), RAMP_COLUMNS)
    assert extract.early_release(wave)["early_release_ns"] == 0


def test_early_release_ignores_the_power_up(tmp_path):
    # reset_n a logic high below 0.9 V, from 1 us to 4 us (0.18 to 0.72 V), then held until cal_done
    time, vdd, rst = ramp(40e-6)
    rst = np.where((time > 1e-6) & (time < 4e-6), vdd, rst)
    wave = extract.load(ramp_table(tmp_path, time, vdd, rst, done_at=30e-6), RAMP_COLUMNS)
    assert extract.early_release(wave)["early_release_ns"] == 0


def test_early_release_counts_from_the_first_rise_of_cal_done(tmp_path):
    # a release at 20 us, cal_done high from 30 us, then low from 35 to 40 us: only the 10 us before 30 count
    time, vdd, rst = ramp(20e-6)
    path = ramp_table(tmp_path, time, vdd, rst, done_at=30e-6)
    rows = np.loadtxt(path, skiprows=1)
    rows[(rows[:, 0] > 35e-6) & (rows[:, 0] < 40e-6), 3] = 0.0
    np.savetxt(path, rows, header=" ".join(RAMP_COLUMNS), comments="")
    wave = extract.load(path, RAMP_COLUMNS)
    assert extract.early_release(wave)["early_release_ns"] == pytest.approx(10000, abs=2)


def test_early_release_without_cal_done_fails(tmp_path, capsys):
    wave = extract.load(ramp_table(tmp_path, *ramp(20e-6), done_at=1.0), RAMP_COLUMNS)
    with pytest.raises(WaveformError):
        extract.early_release(wave)
    assert extract.main(["ramp", ramp_table(tmp_path, *ramp(20e-6), done_at=1.0)]) == 1
    # a table without the cal_done column fails too
    assert extract.main(["ramp", table(tmp_path, *ramp(20e-6))]) == 1


def test_command_line_ramp_prints_early_release(tmp_path, capsys):
    assert extract.main(["ramp", ramp_table(tmp_path, *ramp(20e-6), done_at=25e-6)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["early_release_ns"]) == pytest.approx(5000, abs=2)
    assert float(figures["release_us"]) == pytest.approx(11.0, abs=0.01)
    assert float(figures["escape_ns"]) == 0


def test_dip_escape(tmp_path):
    time = np.linspace(0, 60e-6, 6001)
    vdd = np.interp(time, [0, 10e-6, 15e-6, 35e-6, 40e-6, 60e-6], [1.8, 1.8, 1.4, 1.4, 1.8, 1.8])
    late = (time > 37e-6)
    rst = np.where((vdd > 1.50) & ((time < 12e-6) | late), vdd, 0.0)
    # reset_n high again at 37 us, VDD back at 1.46 V at 35.75 us: no escape
    assert extract.dip_escape(extract.load(table(tmp_path, time, vdd, rst)))["escape_ns"] == 0
    early = np.where((vdd > 1.50) | ((time > 34e-6) & (time < 50e-6)), vdd, 0.0)
    # released at 34 us, 1.75 us before VDD is back at 1.46 V
    figures = extract.dip_escape(extract.load(table(tmp_path, time, vdd, early)))
    assert figures["escape_ns"] == pytest.approx(1750, abs=15)


def test_dip_escape_skips_the_power_up(tmp_path):
    # a power-up ramp from 0 V, with reset_n a hair above zero at 0 s and high for 1 us at 1.0 V
    time = np.linspace(0, 100e-6, 10001)
    vdd = np.interp(time, [0, 10e-6, 50e-6, 55e-6, 75e-6, 80e-6, 100e-6], [0, 1.8, 1.8, 1.4, 1.4, 1.8, 1.8])
    rst = np.where(vdd > 1.50, vdd, 0.0)
    rst[0] = 1e-18
    rst[(time > 5e-6) & (time < 6e-6)] = 1.0
    assert extract.dip_escape(extract.load(table(tmp_path, time, vdd, rst)))["escape_ns"] == 0
    assert extract.dips(extract.load(table(tmp_path, time, vdd, rst)), [1.4]) == {"escape_1v4_ns": 0}
    # released 3 us before VDD is back at 1.46 V, at 75.75 us
    rst[(time > 72.75e-6) & (time < 80e-6)] = 1.0
    assert extract.dip_escape(extract.load(table(tmp_path, time, vdd, rst)))["escape_ns"] == pytest.approx(3000, abs=15)


def test_dip_without_a_supply_at_level_fails(tmp_path):
    time = np.linspace(0, 60e-6, 6001)
    vdd = np.minimum(1.40, 0.18e6 * time)
    with pytest.raises(WaveformError):
        extract.dip_escape(extract.load(table(tmp_path, time, vdd, vdd)))


@pytest.mark.parametrize("name", ["garbled.txt", "missing_column.txt", "no_such_file.txt"])
def test_bad_input_fails(name):
    with pytest.raises(WaveformError):
        extract.load(CASES + name)


def test_command_line_fails_on_bad_input(capsys):
    assert extract.main(["ramp", CASES + "garbled.txt"]) == 1


def test_command_line_escape_without_release(tmp_path, capsys):
    # a stall below the threshold never releases, which escape alone must accept
    assert extract.main(["escape", table(tmp_path, *ramp(1.0, high_from=1.40))]) == 0
    assert "escape_ns = " in capsys.readouterr().out
    assert extract.main(["ramp", ramp_table(tmp_path, *ramp(1.0), done_at=30e-6)]) == 1


def test_command_line_prints_figures(tmp_path, capsys):
    assert extract.main(["trip", table(tmp_path, *down_and_up())]) == 0
    out = capsys.readouterr().out
    assert "vfall_v = 1.5" in out and "toggles = 2" in out


SETTLE_COLUMNS = ("time", "v(vdd)", "v(vref)", "v(bg_ready)")


def settling(tmp_path, name, ramp_time, settle_after, final=1.234, ready=True):
    # VDD to 1.8 V over ramp_time, VREF off by 5% until settle_after past 1.62 V, then final
    time = np.linspace(0, ramp_time + 40e-6, 20001)
    vdd = np.minimum(1.8, 1.8 * time / ramp_time)
    at_level = 0.9 * ramp_time
    vref = np.where(time < at_level + settle_after, final * 0.95, final)
    bg_ready = vdd if ready else np.zeros_like(vdd)
    path = tmp_path / name
    np.savetxt(path, np.column_stack([time, vdd, vref, bg_ready]), header=" ".join(SETTLE_COLUMNS),
               comments="")
    return str(path)


def test_settle_known_time(tmp_path):
    wave = extract.load(settling(tmp_path, "a.txt", 1e-6, 3e-6), SETTLE_COLUMNS)
    assert extract.settle(wave) == pytest.approx(3.0, abs=0.01)


def test_settle_prints_the_worst_in_either_order(tmp_path, capsys):
    fast = settling(tmp_path, "fast.txt", 1e-6, 2e-6)
    slow = settling(tmp_path, "slow.txt", 100e-6, 7e-6)
    for tables in ([fast, slow], [slow, fast]):
        assert extract.main(["settle", *tables]) == 0
        assert "settle_us = 7" in capsys.readouterr().out


def test_settle_still_moving_fails(tmp_path):
    wave = extract.load(settling(tmp_path, "b.txt", 1e-6, 3e-6), SETTLE_COLUMNS)
    wave["v(vref)"] = wave["v(vref)"] * (1 + 0.05 * wave["time"] / wave["time"][-1])
    with pytest.raises(WaveformError):
        extract.settle(wave)


@pytest.mark.parametrize("final", [0.02, 1.8, 1.14, 1.36])
def test_settle_on_a_stuck_or_railed_reference_fails(tmp_path, final):
    # flat at the end, so only the window tells a dead core from a settled one
    wave = extract.load(settling(tmp_path, "stuck.txt", 1e-6, 3e-6, final=final), SETTLE_COLUMNS)
    with pytest.raises(WaveformError):
        extract.settle(wave)


@pytest.mark.parametrize("final", [1.16, 1.34])
def test_settle_inside_the_window_passes(tmp_path, final):
    wave = extract.load(settling(tmp_path, "edge.txt", 1e-6, 3e-6, final=final), SETTLE_COLUMNS)
    assert extract.settle(wave) == pytest.approx(3.0, abs=0.01)


def test_settle_with_bg_ready_low_fails(tmp_path, capsys):
    path = settling(tmp_path, "unready.txt", 1e-6, 3e-6, ready=False)
    with pytest.raises(WaveformError):
        extract.settle(extract.load(path, SETTLE_COLUMNS))
    good = settling(tmp_path, "good.txt", 1e-6, 3e-6)
    assert extract.main(["settle", good, path]) == 1
    assert extract.main(["settle", path, good]) == 1


def test_settle_without_bg_ready_column_fails(tmp_path):
    path = tmp_path / "old.txt"
    time = np.linspace(0, 41e-6, 2001)
    vdd = np.minimum(1.8, 1.8e6 * time)
    np.savetxt(path, np.column_stack([time, vdd, np.full_like(time, 1.234)]), header="time v(vdd) v(vref)",
               comments="")
    assert extract.main(["settle", str(path)]) == 1
    with pytest.raises(WaveformError):
        extract.settle(extract.load(str(path), ("time", "v(vdd)", "v(vref)")))


def two_dips(release_late):
    # dips to 1.2 V and 1.0 V with 5 us edges, 20 us at the bottom
    time = np.linspace(0, 200e-6, 20001)
    points = [0, 20e-6, 25e-6, 45e-6, 50e-6, 100e-6, 105e-6, 125e-6, 130e-6, 200e-6]
    vdd = np.interp(time, points, [1.8, 1.8, 1.2, 1.2, 1.8, 1.8, 1.0, 1.0, 1.8, 1.8])
    high = vdd > 1.5
    # reset_n high for 2 us at the bottom of the second dip only
    high |= (time > 110e-6) & (time < 112e-6) & release_late
    return time, vdd, np.where(high, vdd, 0.0)


def test_dips_counts_each_dip(tmp_path):
    held = extract.dips(extract.load(table(tmp_path, *two_dips(False))), [1.2, 1.0])
    assert held == {"escape_1v2_ns": 0, "escape_1v0_ns": 0}
    figures = extract.dips(extract.load(table(tmp_path, *two_dips(True))), [1.2, 1.0])
    assert figures["escape_1v2_ns"] == 0
    assert figures["escape_1v0_ns"] == pytest.approx(2000, abs=15)


def test_dips_in_the_wrong_order_fails(tmp_path):
    wave = extract.load(table(tmp_path, *two_dips(False)))
    with pytest.raises(WaveformError):
        extract.dips(wave, [1.0, 1.2])


def test_escape_window_top(tmp_path):
    # reset_n high from 1.40 V: 130 mV of a 0.18 V/us ramp below 1.53 V is 722 ns
    wave = extract.load(table(tmp_path, *ramp(40e-6, high_from=1.40)))
    assert extract.escape(wave, high=1.53)["escape_ns"] == pytest.approx(722.2, abs=2)


def sequence_table(tmp_path, cal_rises, done):
    # cal pulses of 4 us starting at each time in cal_rises, cal_done high from done on
    time = np.linspace(0, 100e-6, 10001)
    vdd = np.full_like(time, 1.8)
    cal = np.zeros_like(time)
    for start in cal_rises:
        cal[(time >= start) & (time < start + 4e-6)] = 1.8
    finished = np.where(time >= done, 1.8, 0.0)
    path = tmp_path / "sequence.txt"
    np.savetxt(path, np.column_stack([time, vdd, cal, finished]),
               header="time v(vdd) v(xdut.cal) v(cal_done)", comments="")
    return str(path)


def test_sequence_counts_restarts(tmp_path):
    columns = ("time", "v(vdd)", "v(xdut.cal)", "v(cal_done)")
    once = extract.sequence(extract.load(sequence_table(tmp_path, [20e-6], 30e-6), columns))
    assert once == {"cal_rise_us": pytest.approx(20, abs=0.02), "restarts": 0, "completed": 1}
    again = extract.sequence(extract.load(sequence_table(tmp_path, [12e-6, 30e-6, 60e-6], 200e-6), columns))
    assert again == {"cal_rise_us": pytest.approx(12, abs=0.02), "restarts": 2, "completed": 0}


def test_sequence_ignores_the_power_up(tmp_path):
    # cal a hair above half of a near-zero supply at 0 s is no search
    path = sequence_table(tmp_path, [20e-6], 30e-6)
    rows = np.loadtxt(path, skiprows=1)
    rows[:50, 1] = np.linspace(0, 0.5, 50)
    rows[0, 1:3] = [0.0, 0.0]
    rows[1, 1:3] = [1e-12, 1e-9]
    np.savetxt(path, rows, header="time v(vdd) v(xdut.cal) v(cal_done)", comments="")
    figures = extract.sequence(extract.load(path, ("time", "v(vdd)", "v(xdut.cal)", "v(cal_done)")))
    assert figures["restarts"] == 0
    assert figures["cal_rise_us"] == pytest.approx(20, abs=0.02)


def test_sequence_without_calibration_fails(tmp_path, capsys):
    assert extract.main(["sequence", sequence_table(tmp_path, [], 200e-6)]) == 1
    assert extract.main(["sequence", table(tmp_path, *ramp(30e-6))]) == 1


def test_stall_prints_escape_and_sequence(tmp_path, capsys):
    # VDD held at 1.52 V, reset_n released for 2 us at 60 us, one search started at 20 us and ended
    time = np.linspace(0, 100e-6, 10001)
    vdd = np.minimum(1.52, 0.152e6 * time)
    rst = np.where((time > 60e-6) & (time < 62e-6), vdd, 0.0)
    cal = np.where((time >= 20e-6) & (time < 45e-6), vdd, 0.0)
    done = np.where(time >= 46e-6, vdd, 0.0)
    path = tmp_path / "stall.txt"
    np.savetxt(path, np.column_stack([time, vdd, rst, cal, done]),
               header="time v(vdd) v(rst_n) v(xdut.cal) v(cal_done)", comments="")
    assert extract.main(["stall", str(path), "--high", "1.53"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["escape_ns"]) == pytest.approx(2000, abs=20)
    assert float(figures["cal_rise_us"]) == pytest.approx(20, abs=0.02)
    assert figures["restarts"] == "0" and figures["completed"] == "1"
    # the default window stops at 1.46 V and does not see the stall
    assert extract.main(["stall", str(path)]) == 0
    assert "escape_ns = 0" in capsys.readouterr().out


def test_stall_without_cal_column_fails(tmp_path):
    assert extract.main(["stall", table(tmp_path, *ramp(1.0)), "--high", "1.53"]) == 1


def test_dip_without_release_fails(tmp_path):
    # reset_n never released before the dip: 0 ns would say nothing of the armed state
    time = np.linspace(0, 60e-6, 6001)
    vdd = np.interp(time, [0, 10e-6, 15e-6, 35e-6, 40e-6, 60e-6], [1.8, 1.8, 1.4, 1.4, 1.8, 1.8])
    held = np.zeros_like(time)
    with pytest.raises(WaveformError):
        extract.dip_escape(extract.load(table(tmp_path, time, vdd, held)))
    assert extract.main(["dip", table(tmp_path, time, vdd, held)]) == 1


def test_dips_needs_release_before_each_dip(tmp_path):
    # released before the first dip, never again before the second
    time, vdd, rst = two_dips(False)
    rst[time > 45e-6] = 0.0
    with pytest.raises(WaveformError):
        extract.dips(extract.load(table(tmp_path, time, vdd, rst)), [1.2, 1.0])


def brownout(released):
    # 1.8 V, down to 0.6 V and back at 5 mV/us; reset_n follows an ideal 1.5 V threshold once released
    time = np.linspace(0, 600e-6, 60001)
    vdd = np.interp(time, [0, 10e-6, 60e-6, 300e-6, 305e-6, 545e-6, 600e-6], [0, 1.8, 1.8, 0.6, 0.6, 1.8, 1.8])
    high = (vdd > 1.5) & (time > 40e-6) & released
    return time, vdd, np.where(high, vdd, 0.0)


def test_escape_armed(tmp_path):
    wave = extract.load(table(tmp_path, *brownout(True)))
    assert extract.escape(wave, armed=True)["escape_ns"] == 0
    # never released: the armed escape fails, the plain one reads 0
    wave = extract.load(table(tmp_path, *brownout(False)))
    assert extract.escape(wave)["escape_ns"] == 0
    with pytest.raises(WaveformError):
        extract.escape(wave, armed=True)
    assert extract.main(["escape", "--armed", table(tmp_path, *brownout(False))]) == 1


def test_escape_armed_counts_a_late_fall(tmp_path):
    # reset_n still high down to 1.40 V on the way down: 60 mV at 5 mV/us is 12 us
    time, vdd, rst = brownout(True)
    late = (time > 60e-6) & (time < 300e-6) & (vdd > 1.40)
    rst = np.where(late, vdd, rst)
    wave = extract.load(table(tmp_path, time, vdd, rst))
    assert extract.escape(wave, armed=True)["escape_ns"] == pytest.approx(12000, abs=20)


def steps(low_from=None, low_to=None, released=True):
    # 0 to 1.8 V in 10 us, release at 40 us, 0.36 V steps from 60 us
    time = np.linspace(0, 110e-6, 11001)
    vdd = np.interp(time, [0, 10e-6, 60e-6, 60.5e-6, 70e-6, 70.5e-6, 110e-6],
                    [0, 1.8, 1.8, 1.98, 1.98, 1.62, 1.62])
    high = time >= 40e-6 if released else np.zeros_like(time, dtype=bool)
    if low_from is not None:
        high &= ~((time >= low_from) & (time < low_to))
    return time, vdd, np.where(high, vdd, 0.0)


def test_hold_counts_time_low_after_start(tmp_path):
    wave = extract.load(table(tmp_path, *steps(70.2e-6, 70.7e-6)))
    assert extract.hold(wave, 60e-6)["low_ns"] == pytest.approx(500, abs=5)


def test_hold_ignores_the_power_up(tmp_path):
    wave = extract.load(table(tmp_path, *steps()))
    assert extract.hold(wave, 60e-6)["low_ns"] == 0


def test_hold_without_release_fails(tmp_path):
    wave = extract.load(table(tmp_path, *steps(released=False)))
    with pytest.raises(WaveformError):
        extract.hold(wave, 60e-6)


def test_hold_after_the_run_fails(tmp_path):
    wave = extract.load(table(tmp_path, *steps()))
    with pytest.raises(WaveformError):
        extract.hold(wave, 200e-6)


def stall_then_trip(release_at=None, fall=1.495, rise=1.532, stall=1.523):
    # 10 us to the stall, held to 70 us, 2 mV/us to 1.56 V, then 2 mV/us down to 1.47 V
    time = np.linspace(0, 180e-6, 18001)
    points = [0, 10e-6, 70e-6, 88.5e-6, 95e-6, 140e-6]
    vdd = np.interp(time, points, [0, stall, stall, 1.56, 1.56, 1.47])
    up = time < 95e-6
    high = np.where(up, vdd > rise, vdd > fall)
    if release_at is not None:
        high |= up & (time >= release_at)
    high[up] = np.cumsum(high[up]) > 0
    return time, vdd, np.where(high, vdd, 0.0)


def test_powerup_release_on_the_ramp(tmp_path):
    figures = extract.powerup(extract.load(table(tmp_path, *stall_then_trip())))
    assert figures["release_v"] == pytest.approx(1.532, abs=1e-3)
    assert figures["vfall_v"] == pytest.approx(1.495, abs=1e-3)
    assert figures["margin_mv"] == pytest.approx(37, abs=1)


def test_powerup_release_in_the_stall(tmp_path):
    figures = extract.powerup(extract.load(table(tmp_path, *stall_then_trip(release_at=50e-6))))
    assert figures["release_v"] == pytest.approx(1.523, abs=1e-3)
    assert figures["margin_mv"] == pytest.approx(28, abs=1)


def test_powerup_never_released_fails(tmp_path):
    time, vdd, rst = stall_then_trip()
    with pytest.raises(WaveformError):
        extract.powerup(extract.load(table(tmp_path, time, vdd, np.zeros_like(vdd))))


def test_powerup_without_a_fall_fails(tmp_path):
    # released on the way up and never low again: no falling threshold to judge against
    time, vdd, rst = stall_then_trip(fall=1.40)
    with pytest.raises(WaveformError):
        extract.powerup(extract.load(table(tmp_path, time, vdd, rst)))


def test_powerup_ignores_a_fall_before_the_release(tmp_path, capsys):
    # reset_n high during the ramp from 0 V below a logic supply is no release
    time, vdd, rst = stall_then_trip()
    rst = np.where(vdd < 0.5, vdd, rst)
    assert extract.main(["powerup", table(tmp_path, time, vdd, rst)]) == 0
    out = capsys.readouterr().out
    assert "release_v = 1.53" in out and "margin_mv = 3" in out
    assert extract.main(["powerup", CASES + "garbled.txt"]) == 1
