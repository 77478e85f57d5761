import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import recorded  # noqa: E402


def test_header_follows_corner_and_seed():
    text = recorded.header("ss", "high", "high", -20, 1.62, 7)
    assert "parameters_fet_ss.spice" in text
    assert "parameters_res_high.spice" in text
    assert "res_high__cap_high.spice" in text
    assert ".param MC_MM_SWITCH=1" in text
    assert ".option seed=7" in text
    assert ".temp -20" in text
    assert ".param vdd=1.62" in text


def test_header_without_seed_has_no_mismatch():
    text = recorded.header("ff", "low", "low", 85, 1.98, None)
    assert ".param MC_MM_SWITCH=0" in text
    assert "parameters_fet_ff.spice" in text


def test_unknown_process_fails():
    with pytest.raises(recorded.RunError):
        recorded.header("nokit", "typical", "typical", 27, 1.8, None)


def test_body_drops_own_models_and_supply(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("title\n.lib /x/sky130.lib.spice tt\n.param vdd=1.8\n.include ../spice/a.spice\nv1 a 0 1\n")
    text = recorded.body(deck)
    assert ".lib" not in text and "vdd=1.8" not in text
    assert f".include {(tmp_path.parent / 'spice/a.spice').resolve()}" in text
    assert text.startswith("title\n")


def test_deck_without_title_or_file_fails(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text(".include x.spice\n")
    with pytest.raises(recorded.RunError):
        recorded.body(deck)
    with pytest.raises(recorded.RunError):
        recorded.body(tmp_path / "missing.sp")


def test_headroom_finds_fets_through_the_hierarchy():
    import headroom
    cells = headroom.subcircuits(
        ".subckt inner a b\nxm1 a b b b sky130_fd_pr__nfet_01v8 w=1 l=4\n"
        "xsw a b b b sky130_fd_pr__pfet_01v8 w=1 l=0.15\n.ends\n"
        ".subckt outer a\nxi a 0 inner\nxg a 0 0 0 0 a sky130_fd_sc_hd__inv_1\n.ends\n")
    found = headroom.transistors([["xtop", "n", "outer"]], cells)
    assert found == [("m.xtop.xi.xm1.msky130_fd_pr__nfet_01v8", "n", 4.0),
                     ("m.xtop.xi.xsw.msky130_fd_pr__pfet_01v8", "p", 0.15)]


def test_headroom_reads_printed_values():
    import headroom
    values = headroom.margins("@m.x.xm1.mfet[vds] = 2.0e-01\n@m.x.xm1.mfet[vdsat] = -5e-02\ngarbage\n")
    assert values == {"m.x.xm1.mfet": {"vds": 0.2, "vdsat": -0.05}}


def test_core_replaces_the_bandgap_netlist(tmp_path):
    core = tmp_path / "core.spice"
    core.write_text(".subckt vanbor_bandgap vdd vss\n* drawn\n.ends vanbor_bandgap\n")
    text = recorded.cells(core)
    assert "* drawn" in text
    assert text.count(".subckt vanbor_bandgap ") == 1
    top = recorded.spice_copy(tmp_path, core)
    assert "* drawn" in (top.parent / "vanbor_bandgap.spice").read_text()
    assert (top.parent / "vanbor_opamp.spice").read_text() == (recorded.ROOT / "spice/vanbor_opamp.spice").read_text()
    assert (tmp_path / "cosim" / "vanbor_ctrl_cosim.spice").is_file()


def test_core_without_the_bandgap_or_file_fails(tmp_path):
    other = tmp_path / "other.spice"
    other.write_text(".subckt vanbor_opamp a b\n.ends\n")
    with pytest.raises(recorded.RunError):
        recorded.cells(other)
    with pytest.raises(recorded.RunError):
        recorded.cells(tmp_path / "missing.spice")


def test_param_goes_before_the_end_and_wins():
    text = "title\n.param edge=1\nv1 a 0 {edge}\n.control\nop\n.endc\n.end\n"
    lines = recorded.with_params(text, ["edge=2e6"]).splitlines()
    assert lines.index(".param edge=2e6") == len(lines) - 2
    assert lines.index(".param edge=2e6") > lines.index(".param edge=1")
    assert lines[-1] == ".end"


def test_bad_param_or_deck_without_end_fails():
    with pytest.raises(recorded.RunError):
        recorded.with_params("title\n.end\n", ["2e6"])
    with pytest.raises(recorded.RunError):
        recorded.with_params("title\nv1 a 0 1\n", ["edge=2"])
