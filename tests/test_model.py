import copy
import json
import math
from pathlib import Path

import numpy as np
import pytest

from vanbor import model

CASES = Path(__file__).resolve().parent / "cases"
TEMPS = list(range(-20, 86, 5))


def synthetic_blocks():
    """Block-run output of a die with a known reference, dividers and comparator."""
    vbe_fit = {"vg0": 1.20, "vbe0": 0.70, "curvature": 3.0}
    vt = model.thermal_voltage(TEMPS)
    return {
        "corner": "tt",
        "temp": 27.0,
        "vdd": 1.8,
        "sweep": {
            "temp": TEMPS,
            "vbe": list(model.vbe(TEMPS, vbe_fit)),
            "dvbe": list(vt * math.log(8)),
            "ratio": [10.0] * len(TEMPS),
            "offset": [0.0] * len(TEMPS),
            "k_ref": [0.48] * len(TEMPS),
            "k_fall": [0.40] * len(TEMPS),
            "k_rise": [0.39] * len(TEMPS),
        },
        # 0.45 mV a code, falling through zero at code 16.2
        "offset_cal": [0.45e-3 * (16.2 - code) for code in range(32)],
        "offset_run": [0.45e-3 * (16.2 - code) for code in range(32)],
        "comparator_fall": 1e-3,
        "comparator_rise": 2e-3,
        "noise_vr": 0.0,
        "seeds": [
            {"offset": s * 1e-3, "carry": 0.0, "vbe": 0.7, "dvbe": 0.054, "ratio": 10.0,
             "k_ref": 0.48, "k_fall": 0.40, "comparator_fall": s * 1e-3}
            for s in (-1.0, 0.0, 1.0)
        ],
    }


def test_thermal_voltage_at_27_c():
    assert model.thermal_voltage(27) == pytest.approx(25.865e-3, abs=2e-6)


def test_vbe_fit_recovers_its_terms():
    fit = {"vg0": 1.17, "vbe0": 0.69, "curvature": 2.5}
    found = model.fit_vbe(TEMPS, model.vbe(TEMPS, fit))
    for key, value in fit.items():
        assert found[key] == pytest.approx(value, abs=1e-9)


def test_vbe_falls_about_2_mv_a_kelvin():
    fit = {"vg0": 1.20, "vbe0": 0.70, "curvature": 3.0}
    slope = (model.vbe(28, fit) - model.vbe(26, fit)) / 2
    assert -2.2e-3 < slope < -1.4e-3


def test_dvbe_fit_gives_the_area_ratio():
    dvbe = model.thermal_voltage(TEMPS) * math.log(8)
    fit = model.fit_dvbe(TEMPS, dvbe)
    assert math.exp(fit["ln_n"]) == pytest.approx(8, rel=1e-9)
    assert fit["curvature"] == pytest.approx(0, abs=1e-9)


def test_dvbe_fit_recovers_its_curvature():
    fit = {"ln_n": 2.1, "curvature": 0.015}
    found = model.fit_dvbe(TEMPS, model.dvbe(TEMPS, fit))
    assert found["ln_n"] == pytest.approx(2.1, rel=1e-9)
    assert found["curvature"] == pytest.approx(0.015, rel=1e-6)


def test_line_fit_keeps_the_sign_of_its_slope():
    values = [10 * (1 - 50e-6 * (t + 273.15 - model.T0)) for t in TEMPS]
    fit = model.fit_line(TEMPS, values)
    assert fit["value0"] == pytest.approx(10, rel=1e-9)
    assert fit["tc"] == pytest.approx(-50e-6, rel=1e-6)


def test_search_ends_at_the_nearest_code_both_ways():
    falling = [0.45e-3 * (10.3 - code) for code in range(32)]
    rising = [-value for value in falling]
    assert model.search(falling) == 10
    assert model.search(rising) == 10
    late = [0.45e-3 * (10.6 - code) for code in range(32)]
    assert model.search(late) == 11


def test_search_saturates_beyond_both_ends():
    assert model.search([20e-3 - 0.45e-3 * code for code in range(32)]) == 31
    assert model.search([-1e-3 - 0.45e-3 * code for code in range(32)]) == 0


def test_search_needs_32_codes():
    with pytest.raises(model.ModelError):
        model.search([0.0] * 31)


def test_positive_offset_lowers_the_reference_by_the_core_gain():
    clean = model.reference(0.7, 0.054, 10.0, 0.0)
    assert clean == pytest.approx(1.24)
    assert model.reference(0.7, 0.054, 10.0, 1e-3) == pytest.approx(clean - 11e-3)


def test_thresholds_of_a_known_die():
    params = model.parameters(synthetic_blocks())
    assert params["code"] == 16
    assert params["residual"] == pytest.approx(0.09e-3)
    vref = model.vbe(27, params["vbe"]) + model.thermal_voltage(27) * math.log(8) * 10 \
        - 11 * 0.09e-3
    vfall, vrise = model.thresholds(params, 27)
    assert vfall == pytest.approx((0.48 * vref + 1e-3) / 0.40, rel=1e-9)
    assert vrise == pytest.approx((0.48 * vref + 2e-3) / 0.39, rel=1e-9)
    assert vrise > vfall


def test_spread_of_a_known_normal():
    values = np.random.default_rng(3).normal(1.5, 2e-3, 20000)
    assert model.spread_3sigma(values) == pytest.approx(6e-3, rel=0.03)


def test_samples_follow_the_comparator_sigma():
    blocks = synthetic_blocks()
    params = model.parameters(blocks)
    spread = {key: 0.0 for key in model.SEED_KEYS + ("core",)}
    same = model.sample(params, spread, count=50)
    assert np.allclose(same, model.thresholds(params, 27)[0])
    spread["comparator_fall"] = 1e-3
    values = model.sample(params, spread, count=4000)
    assert model.spread_3sigma(values) == pytest.approx(3e-3 / 0.40, rel=0.05)


def test_sigmas_of_the_seeds():
    spread = model.sigmas(synthetic_blocks())
    assert spread["offset"] == pytest.approx(1e-3)
    assert spread["vbe"] == pytest.approx(0, abs=1e-12)
    assert spread["core"] == pytest.approx(0, abs=1e-12)


def test_core_sigma_keeps_the_ratio_on_dvbe():
    blocks = synthetic_blocks()
    for seed, ratio in zip(blocks["seeds"], (9.9, 10.0, 10.1)):
        seed["ratio"] = ratio
    # 0.1 on the ratio moves the core by 0.1 * 54 mV
    assert model.sigmas(blocks)["core"] == pytest.approx(5.4e-3, rel=1e-6)


@pytest.mark.parametrize("damage", [
    lambda b: b.pop("sweep"),
    lambda b: b.pop("comparator_rise"),
    lambda b: b["sweep"].pop("k_fall"),
    lambda b: b.update(offset_cal=b["offset_cal"][:31]),
    lambda b: b["sweep"]["vbe"].__setitem__(3, "0.7x"),
    lambda b: b.update(noise_vr=float("nan")),
    lambda b: b["sweep"].update(ratio=b["sweep"]["ratio"][:-1]),
])
def test_damaged_block_runs_fail(damage):
    blocks = copy.deepcopy(synthetic_blocks())
    damage(blocks)
    with pytest.raises(model.ModelError):
        model.parameters(blocks)


def test_too_few_seeds_fail():
    blocks = synthetic_blocks()
    blocks["seeds"] = blocks["seeds"][:2]
    with pytest.raises(model.ModelError):
        model.sigmas(blocks)


def test_garbled_and_missing_files_fail(tmp_path):
    with pytest.raises(model.ModelError):
        model.read(CASES / "model_garbled.json")
    with pytest.raises(model.ModelError):
        model.read(tmp_path / "absent.json")


def test_command_fails_on_garbled_input():
    assert model.main(["curve", str(CASES / "model_garbled.json")]) == 1


def test_command_prints_a_curve(tmp_path, capsys):
    path = tmp_path / "blocks.json"
    path.write_text(json.dumps(synthetic_blocks()))
    assert model.main(["curve", str(path), "--step", "35"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 4


def test_search_steps_end_at_the_search_code():
    offsets = [0.45e-3 * (10.3 - code) for code in range(32)]
    steps = model.search_steps(offsets)
    assert [trial for trial, _ in steps] == [16, 8, 12, 10, 11]
    assert steps[-1][1] == model.search(offsets) == 10


def test_held_code_follows_the_offset_drift():
    blocks = synthetic_blocks()
    # the offset at the held code rises 10 uV a kelvin, which lowers VREF by 11 times that
    blocks["sweep"]["offset"] = [10e-6 * (t - 27) for t in TEMPS]
    drifting = model.parameters(blocks)
    still = model.parameters(synthetic_blocks())
    assert model.reference_at(drifting, 27) == pytest.approx(model.reference_at(still, 27), abs=1e-12)
    assert model.reference_at(drifting, 37) == pytest.approx(model.reference_at(still, 37) - 11 * 100e-6,
                                                             rel=1e-9)


def test_noise_adds_to_the_spread_at_the_divider_ratio():
    blocks = synthetic_blocks()
    blocks["noise_vr"] = 1e-3
    params = model.parameters(blocks)
    spread = {key: 0.0 for key in model.SEED_KEYS + ("core",)}
    values = model.sample(params, spread, count=4000)
    assert model.spread_3sigma(values) == pytest.approx(3e-3 / 0.40, rel=0.05)
