import importlib.util
from pathlib import Path

import numpy as np
import pytest

from test_model import synthetic_blocks
from vanbor import model

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "figures_values.csv"

spec = importlib.util.spec_from_file_location("figures", ROOT / "doc" / "figures.py")
figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(figures)


def test_rows_of_a_known_table():
    table = figures.read_values(CASE)
    points, function_tt, source = figures.transistor_thresholds(table)
    assert function_tt == pytest.approx(1.4985)
    assert points["ss_cold"]["falling"] == [(-20, pytest.approx(1.5010)), (85, pytest.approx(1.5050))]
    assert points["ff_hot"]["rising"] == [(-20, pytest.approx(1.5360)), (85, pytest.approx(1.5400))]
    assert source == "transistors, extracted core"

    seeds, seed_source = figures.mismatch_thresholds(table)
    assert seeds.size == 30
    assert seeds[0] == pytest.approx(1.4930)
    assert seeds[-1] == pytest.approx(1.5075)
    assert seeds.mean() == pytest.approx(1.50025, abs=1e-9)
    assert seed_source == "transistors, extracted core"


def test_core_extracted_in_a_schematic_run(tmp_path):
    (tmp_path / "spec").mkdir()
    path = tmp_path / "spec" / "values.csv"
    path.write_text(CASE.read_text().replace(",extracted", ",schematic"))
    table = figures.read_values(path)
    assert figures.transistor_thresholds(table, figures.extracted_cells(path))[2] == "transistors, schematic"

    (tmp_path / "netlists").mkdir()
    (tmp_path / "netlists" / "vanbor_bias.schematic.spice").write_text("")
    assert figures.transistor_thresholds(table, figures.extracted_cells(path))[2] == "transistors, schematic"
    (tmp_path / "netlists" / "vanbor_bandgap.spice").write_text("")
    assert figures.extracted_cells(path) == {"vanbor_bandgap"}
    assert figures.mismatch_thresholds(table, figures.extracted_cells(path))[1] == "transistors, extracted core"


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("falling_threshold,ss_cold temp=85,1.5050,V,extracted\n", ""),
    lambda text: text.replace("1.5050", "1.5O50"),
    lambda text: text.replace("rising_threshold,tt temp=85,1.5410,V,extracted", "rising_threshold,tt temp=85,1.5410"),
    lambda text: text.replace("function_tt,tt,1.4985,V", "function_tt,tt,1498.5,mV"),
    lambda text: text.replace("function_tt,tt,1.4985", "function_tt,tt,nan"),
    lambda text: text.replace("falling_threshold_mismatch,tt sample 17,", "falling_threshold_mismatch,tt sample 31,"),
    lambda text: text.replace("row,where,value,unit,netlist\n", ""),
], ids=["missing row", "garbled value", "short line", "wrong unit", "nan", "missing seed", "no header"])
def test_garbled_or_missing_row_fails(tmp_path, edit):
    text = CASE.read_text()
    changed = edit(text)
    assert changed != text
    path = tmp_path / "values.csv"
    path.write_text(changed)
    with pytest.raises(figures.FigureError):
        table = figures.read_values(path)
        figures.transistor_thresholds(table)
        figures.mismatch_thresholds(table)


def test_missing_inputs_fail_before_drawing(tmp_path, capsys):
    assert figures.main([str(tmp_path / "values.csv"), str(tmp_path)]) == 1
    assert "cannot read" in capsys.readouterr().err
    assert figures.main([str(CASE), str(tmp_path)]) == 1
    assert "blocks.json" in capsys.readouterr().err


def test_search_transient_timing():
    # offset through zero at code 10.3: trials 16, 8, 12, 10, 11 and code 10 kept
    offsets = [0.45e-3 * (10.3 - code) for code in range(32)]
    times, codes, _ = figures.search_transient(offsets)
    assert list(times) == pytest.approx([0, 2, 6, 10, 14, 18, 22])
    assert list(codes) == [16, 16, 8, 12, 10, 11, 10]


def synthetic_run(comparator_sigma):
    blocks = synthetic_blocks()
    spread = {key: 0.0 for key in model.SEED_KEYS + ("core",)}
    spread["comparator_fall"] = comparator_sigma
    return {"params": model.parameters(blocks), "sigmas": spread}


def test_widest_spread_picks_the_wider_corner_both_ways():
    runs = {"tt": synthetic_run(1e-3), "ss_cold": synthetic_run(0.5e-3), "ff_hot": synthetic_run(2e-3)}
    worst, spread, samples = figures.widest_spread(runs)
    assert worst == "ff_hot"
    assert spread == pytest.approx(3 * 2e-3 / 0.40, rel=0.1)
    assert samples.size == model.SAMPLES

    runs["tt"], runs["ff_hot"] = runs["ff_hot"], runs["tt"]
    assert figures.widest_spread(runs)[0] == "tt"
    assert np.isfinite(samples).all()
