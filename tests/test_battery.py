import numpy as np
import pytest

from vanbor import battery
from vanbor.extract import WaveformError

CASES = __file__.rsplit("/", 1)[0] + "/cases/"

VDD = 1.8
STEP = 10e-9


def write(tmp_path, columns, name="wave.txt"):
    path = tmp_path / name
    names = list(columns)
    np.savetxt(path, np.column_stack([columns[key] for key in names]), header=" ".join(names), comments="")
    return str(path)


def base(time):
    zero = np.zeros_like(time)
    columns = {
        "time": time,
        "v(vdd)": zero + VDD,
        "v(battery)": zero + 3.3,
        "v(bat_ok)": zero,
        "v(cal_done)": zero + VDD,
        "v(en)": zero + VDD,
        "v(bat_en)": zero + VDD,
        "v(rst_n)": zero + VDD,
    }
    for name in ("sweep", "respond", "select", "enable", "bat_sel0", "bat_sel1", "bat_sel2"):
        columns[f"v({name})"] = zero.copy()
    return columns


def set_code(columns, code, start=0.0):
    later = columns["time"] >= start
    for bit in range(3):
        columns[f"v(bat_sel{bit})"][later] = VDD if code >> bit & 1 else 0.0


def comparator(ramp, falling, rising, start_high=True):
    """bat_ok of an ideal comparator with hysteresis."""
    state = start_high
    out = np.empty_like(ramp)
    for index, level in enumerate(ramp):
        if state and level < falling:
            state = False
        elif not state and level > rising:
            state = True
        out[index] = VDD if state else 0.0
    return out


def down_and_up(top, bottom, slope=2e3):
    # VBAT from top to bottom and back at 2 mV/us
    half = (top - bottom) / slope
    time = np.arange(0, 2 * half, 20e-9)
    ramp = np.where(time < half, top - slope * time, bottom + slope * (time - half))
    return time, ramp


def sweep_case(codes_and_thresholds):
    """Successive down-and-up sweeps, one a code, each marked and 10 us apart."""
    times, ramps, oks, sels, marks = [], [], [], [], []
    offset = 0.0
    for code, falling, rising in codes_and_thresholds:
        time, ramp = down_and_up(falling + 0.25, falling - 0.1)
        times.append(time + offset)
        ramps.append(ramp)
        oks.append(comparator(ramp, falling, rising))
        sels.append(np.full_like(time, code))
        marks.append(np.where((time > 1e-6) & (time < time[-1] - 1e-6), 1.0, 0.0))
        offset += time[-1] + 10e-6
    time = np.concatenate(times)
    columns = base(time)
    columns["v(battery)"] = np.concatenate(ramps)
    columns["v(bat_ok)"] = np.concatenate(oks)
    columns["v(sweep)"] = np.concatenate(marks)
    code = np.concatenate(sels).astype(int)
    for bit in range(3):
        columns[f"v(bat_sel{bit})"] = np.where(code >> bit & 1, VDD, 0.0)
    return columns


def load(tmp_path, columns, kind):
    return battery.load(write(tmp_path, columns), battery.KINDS[kind])


def test_sweep_known_thresholds(tmp_path):
    columns = sweep_case([(0, 2.610, 2.700), (7, 3.280, 3.400)])
    figures, thresholds = battery.sweep(load(tmp_path, columns, "sweep"))
    assert figures["bat_fall0_v"] == pytest.approx(2.610, abs=5e-5)
    assert figures["bat_fall_err0_pct"] == pytest.approx(0.3846, abs=0.01)
    assert figures["bat_rise0_v"] == pytest.approx(2.700, abs=5e-5)
    assert figures["bat_hyst0_mv"] == pytest.approx(90, abs=0.1)
    assert figures["bat_toggles0"] == 2
    assert figures["bat_fall7_v"] == pytest.approx(3.280, abs=5e-5)
    assert figures["bat_fall_err7_pct"] == pytest.approx(-0.6061, abs=0.01)
    assert figures["bat_hyst7_mv"] == pytest.approx(120, abs=0.1)
    assert thresholds == {0: pytest.approx(2.610, abs=5e-5), 7: pytest.approx(3.280, abs=5e-5)}


def test_sweep_takes_first_fall_and_last_rise(tmp_path):
    columns = sweep_case([(3, 3.000, 3.090)])
    ramp, ok = columns["v(battery)"], columns["v(bat_ok)"]
    falling = np.arange(ramp.size) < np.argmin(ramp)
    # a glitch low at 3.03 V on the way down and one high at 3.05 V on the way up
    ok[falling & (ramp < 3.031) & (ramp > 3.029)] = 0.0
    ok[~falling & (ramp > 3.049) & (ramp < 3.051)] = VDD
    figures, _ = battery.sweep(load(tmp_path, columns, "sweep"))
    assert figures["bat_fall3_v"] == pytest.approx(3.031, abs=5e-4)
    assert figures["bat_rise3_v"] == pytest.approx(3.090, abs=5e-4)
    assert figures["bat_toggles3"] == 6


def test_sweep_fails_without_a_fall_and_rise(tmp_path):
    columns = sweep_case([(3, 3.000, 3.090)])
    columns["v(bat_ok)"][:] = VDD
    with pytest.raises(WaveformError):
        battery.sweep(load(tmp_path, columns, "sweep"))


def test_sweep_fails_with_bat_ok_low_at_start(tmp_path):
    columns = sweep_case([(3, 3.000, 3.090)])
    columns["v(bat_ok)"][:200] = 0.0
    with pytest.raises(WaveformError):
        battery.sweep(load(tmp_path, columns, "sweep"))


def test_sweep_fails_when_the_code_changes(tmp_path):
    columns = sweep_case([(3, 3.000, 3.090)])
    set_code(columns, 4, start=40e-6)
    with pytest.raises(WaveformError):
        battery.sweep(load(tmp_path, columns, "sweep"))


def test_sweep_fails_without_a_marked_ramp(tmp_path):
    columns = sweep_case([(3, 3.000, 3.090)])
    columns["v(sweep)"][:] = 0.0
    with pytest.raises(WaveformError):
        battery.sweep(load(tmp_path, columns, "sweep"))


def response_case(delays):
    """Ramps at 10 mV/us through 2.9 V, code 3, bat_ok falling the given time after each crossing."""
    pieces, oks, marks = [], [], []
    offset = 0.0
    for delay in delays:
        time = np.arange(0, 40e-6, 20e-9)
        ramp = 3.05 - 10e3 * np.clip(time - 5e-6, 0, 30e-6)
        cross = 5e-6 + 0.15 / 10e3
        pieces.append((time + offset, ramp))
        oks.append(np.where(time < cross + delay, VDD, 0.0))
        marks.append(np.where((time > 1e-6) & (time < 39e-6), 1.0, 0.0))
        offset += 40e-6
    time = np.concatenate([piece[0] for piece in pieces])
    columns = base(time)
    columns["v(battery)"] = np.concatenate([piece[1] for piece in pieces])
    columns["v(bat_ok)"] = np.concatenate(oks)
    columns["v(respond)"] = np.concatenate(marks)
    set_code(columns, 3)
    return columns


def test_response_known_delay(tmp_path):
    wave = load(tmp_path, response_case([5e-6]), "threshold")
    figures = battery.response(wave, {3: 2.9})
    assert figures["bat_response_us"] == pytest.approx(5.0, abs=0.05)


def test_response_from_the_measured_threshold(tmp_path):
    # a threshold read 20 mV higher moves the crossing 2 us earlier
    wave = load(tmp_path, response_case([5e-6]), "threshold")
    assert battery.response(wave, {3: 2.92})["bat_response_us"] == pytest.approx(7.0, abs=0.05)


@pytest.mark.parametrize("delays", [(3e-6, 7e-6), (7e-6, 3e-6)])
def test_response_takes_the_worst(tmp_path, delays):
    wave = load(tmp_path, response_case(delays), "threshold")
    assert battery.response(wave, {3: 2.9})["bat_response_us"] == pytest.approx(7.0, abs=0.05)


def test_response_fails_without_a_fall(tmp_path):
    columns = response_case([5e-6])
    columns["v(bat_ok)"][:] = VDD
    with pytest.raises(WaveformError):
        battery.response(load(tmp_path, columns, "threshold"), {3: 2.9})


def test_response_needs_the_code_threshold(tmp_path):
    with pytest.raises(WaveformError):
        battery.response(load(tmp_path, response_case([5e-6]), "threshold"), {0: 2.6})


def select_case(steps, level, start_high):
    """Code changes every 12 us at a fixed VBAT; each step gives the new code and bat_ok's edge times after it."""
    time = np.arange(0, 12e-6 * (len(steps) + 1), 10e-9)
    columns = base(time)
    columns["v(battery)"][:] = level
    columns["v(select)"][(time > 1e-6)] = 1.0
    set_code(columns, steps[0][0])
    state = start_high
    ok = np.full_like(time, VDD if state else 0.0)
    for number, (code, edge_times) in enumerate(steps[1:], start=1):
        change = 12e-6 * number
        set_code(columns, code, start=change)
        for edge in edge_times:
            state = not state
            ok[time >= change + edge] = VDD if state else 0.0
    columns["v(bat_ok)"] = ok
    return columns


def test_select_known_settle(tmp_path):
    # between the thresholds: 0 to 7 falls after 6 us, 7 to 0 rises after 5 us
    columns = select_case([(0, ()), (7, (6e-6,)), (0, (5e-6,))], 3.05, True)
    figures = battery.select(load(tmp_path, columns, "modes"))
    assert figures["bat_select_transitions"] == 1
    assert figures["bat_select_settle_us"] == pytest.approx(6.0, abs=0.02)
    assert figures["bat_select_wrong"] == 0
    assert figures["bat_select_changes"] == 2


@pytest.mark.parametrize("first, second", [(2e-6, 8e-6), (8e-6, 2e-6)])
def test_select_takes_the_slowest(tmp_path, first, second):
    columns = select_case([(0, ()), (7, (first,)), (0, (second,))], 3.05, True)
    assert battery.select(load(tmp_path, columns, "modes"))["bat_select_settle_us"] == pytest.approx(8.0, abs=0.02)


def test_select_counts_chatter(tmp_path):
    columns = select_case([(3, ()), (4, (5e-6, 5.1e-6, 5.2e-6))], 3.05, True)
    figures = battery.select(load(tmp_path, columns, "modes"))
    assert figures["bat_select_transitions"] == 3
    assert figures["bat_select_settle_us"] == pytest.approx(5.2, abs=0.02)


def test_select_counts_a_wrong_end_state(tmp_path):
    # below both thresholds bat_ok must end low, above both high
    below = select_case([(3, ()), (4, ()), (0, (6e-6,))], 2.5, False)
    assert battery.select(load(tmp_path, below, "modes"))["bat_select_wrong"] == 1
    above = select_case([(0, ()), (7, (6e-6,))], 3.5, True)
    assert battery.select(load(tmp_path, above, "modes"))["bat_select_wrong"] == 1


def test_select_fails_on_a_short_window(tmp_path):
    columns = select_case([(0, ()), (7, ())], 3.5, True)
    columns["v(select)"][columns["time"] > 20e-6] = 0.0
    with pytest.raises(WaveformError):
        battery.select(load(tmp_path, columns, "modes"))


def enable_case(parts):
    """Intervals of 40 us, each with bat_en (or en) low from 2 to 10 us, VBAT at level and bat_ok edges after the rise."""
    time = np.arange(0, 40e-6 * len(parts), 10e-9)
    columns = base(time)
    set_code(columns, 3)
    ok = np.zeros_like(time)
    for number, (pin, level, edge_times) in enumerate(parts):
        start = 40e-6 * number
        inside = (time >= start) & (time < start + 40e-6)
        columns["v(battery)"][inside] = level
        columns["v(enable)"][inside & (time > start + 1e-6) & (time < start + 39e-6)] = 1.0
        columns[f"v({pin})"][(time >= start + 2e-6) & (time < start + 10e-6)] = 0.0
        state = False
        for edge in edge_times:
            state = not state
            ok[inside & (time >= start + 10e-6 + edge)] = VDD if state else 0.0
    columns["v(bat_ok)"] = ok
    return columns


def test_enable_known_pulse_and_rise(tmp_path):
    columns = enable_case([("bat_en", 2.88, (8e-6, 8.5e-6)), ("bat_en", 2.95, (9e-6,))])
    figures = battery.enable(load(tmp_path, columns, "modes"))
    assert figures["bat_enable_pulse_ns"] == pytest.approx(500, abs=20)
    assert figures["bat_enable_rise_us"] == pytest.approx(9.0, abs=0.02)


@pytest.mark.parametrize("first, second", [(4e-6, 12e-6), (12e-6, 4e-6)])
def test_enable_takes_the_slowest_rise(tmp_path, first, second):
    columns = enable_case([("bat_en", 2.95, (first,)), ("en", 2.88, ()), ("bat_en", 2.95, (second,))])
    figures = battery.enable(load(tmp_path, columns, "modes"))
    assert figures["bat_enable_rise_us"] == pytest.approx(12.0, abs=0.02)
    assert figures["bat_enable_pulse_ns"] == 0


def test_enable_reads_the_whole_watch_when_bat_ok_never_rises(tmp_path):
    columns = enable_case([("bat_en", 2.88, ()), ("bat_en", 2.95, ())])
    figures = battery.enable(load(tmp_path, columns, "modes"))
    assert figures["bat_enable_rise_us"] == pytest.approx(29.0, abs=0.02)


def test_enable_fails_on_a_short_watch(tmp_path):
    columns = enable_case([("bat_en", 2.88, ()), ("bat_en", 2.95, (9e-6,))])
    columns["v(enable)"][columns["time"] > 65e-6] = 0.0
    with pytest.raises(WaveformError):
        battery.enable(load(tmp_path, columns, "modes"))


def test_enable_fails_before_the_release(tmp_path):
    columns = enable_case([("en", 2.88, ()), ("bat_en", 2.95, (9e-6,))])
    columns["v(rst_n)"][columns["time"] < 45e-6] = 0.0
    with pytest.raises(WaveformError):
        battery.enable(load(tmp_path, columns, "modes"))


def test_enable_needs_both_levels(tmp_path):
    columns = enable_case([("bat_en", 2.88, ()), ("en", 2.88, ())])
    with pytest.raises(WaveformError):
        battery.enable(load(tmp_path, columns, "modes"))


def early_case():
    time = np.arange(0, 100e-6, 10e-9)
    columns = base(time)
    columns["v(bat_ok)"][:] = VDD
    return time, columns


@pytest.mark.parametrize("pin", ["cal_done", "en", "bat_en", "rst_n"])
def test_early_counts_each_gate(tmp_path, pin):
    time, columns = early_case()
    columns[f"v({pin})"][(time >= 20e-6) & (time < 30e-6)] = 0.0
    # bat_ok falls 300 ns after the pin and rises with it
    columns["v(bat_ok)"][(time >= 20.3e-6) & (time < 30e-6)] = 0.0
    figures = battery.early(load(tmp_path, columns, "early"))
    assert figures["bat_early_ns"] == pytest.approx(280, abs=15)


def test_early_allows_the_gate_delay(tmp_path):
    time, columns = early_case()
    columns["v(rst_n)"][(time >= 20e-6) & (time < 30e-6)] = 0.0
    columns["v(bat_ok)"][(time >= 20.01e-6) & (time < 30e-6)] = 0.0
    assert battery.early(load(tmp_path, columns, "early"))["bat_early_ns"] == 0


def test_early_ignores_a_supply_too_low_for_logic(tmp_path):
    time, columns = early_case()
    columns["v(vdd)"][time < 10e-6] = 0.5
    columns["v(cal_done)"][time < 10e-6] = 0.0
    columns["v(bat_ok)"][time < 10e-6] = 0.5
    assert battery.early(load(tmp_path, columns, "early"))["bat_early_ns"] == 0


def test_early_needs_bat_ok_high_when_asked(tmp_path):
    time, columns = early_case()
    columns["v(bat_ok)"][:] = 0.0
    wave = load(tmp_path, columns, "early")
    assert battery.early(wave)["bat_early_ns"] == 0
    with pytest.raises(WaveformError):
        battery.early(wave, need_high=True)


def test_main_prints_figures(tmp_path, capsys):
    time, columns = early_case()
    columns["v(rst_n)"][(time >= 20e-6) & (time < 21e-6)] = 0.0
    path = write(tmp_path, {name: columns[name] for name in battery.KINDS["early"]})
    assert battery.main(["early", path]) == 0
    assert capsys.readouterr().out.startswith("bat_early_ns = 98")


@pytest.mark.parametrize("case", ["battery_missing_column.txt", "battery_garbled.txt", "battery_empty.txt"])
def test_main_fails_on_a_bad_table(case, capsys):
    assert battery.main(["early", CASES + case]) == 1
    assert capsys.readouterr().err.startswith("battery: ")


def test_main_fails_on_a_missing_table(tmp_path):
    assert battery.main(["early", str(tmp_path / "absent.txt")]) == 1
