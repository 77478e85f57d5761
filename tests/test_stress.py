import pytest

from vanbor import stress
from vanbor.stress import StressError

CASES = __file__.rsplit("/", 1)[0] + "/cases/"
ROOT = __file__.rsplit("/", 2)[0] + "/"
BLOCK = CASES + "stress_block.spice"
TOP = CASES + "stress_top.sp"
CELLS = CASES + "stress_cells.spice"
WIRED = "xdut vdd 0 in a b stress_block"


def run(capsys, table, *extra, instance=WIRED, netlists=(BLOCK,)):
    code = stress.main(["read", CASES + table, *netlists, "--instance", instance, "--cells", CELLS, *extra])
    out, err = capsys.readouterr()
    return code, out, err


def devices(instance=WIRED, netlists=(BLOCK,)):
    return stress.instance_devices(stress.Netlist(list(netlists), CELLS), [instance])


def test_devices_and_nodes():
    found = {device.name: device for device in devices()}
    # the g5v0d10v5 switch, the capacitor and the resistor are left out
    assert sorted(found) == ["xdut.xdeep.xn", "xdut.xinv", "xdut.xp"]
    assert found["xdut.xp"].nodes == ["a", "b", "vdd", "vdd"]
    assert found["xdut.xinv"].terminals == ["a", "vgnd", "vnb", "vpb", "vpwr", "y"]
    assert found["xdut.xinv"].nodes == ["in", "0", "0", "vdd", "vdd", "xdut.mid"]
    assert found["xdut.xdeep.xn"].nodes == ["xdut.mid", "xdut.low", "0", "0"]
    assert stress.nodes_of(found.values()) == ["a", "b", "vdd", "in", "xdut.mid", "xdut.low"]


def test_path_resolved_through_the_deck():
    wired = devices()
    resolved = devices("xdut", (BLOCK, TOP))
    assert [(device.name, device.nodes) for device in resolved] == [(device.name, device.nodes) for device in wired]


def test_known_answer(capsys):
    code, out, err = run(capsys, "stress_known.txt")
    assert code == 0
    assert out.strip() == "stress_v = 2.0000"
    assert "xdut.xp" in err and "d at a against g at b" in err and "1.000000e-06 s" in err


def test_swapped_pair(capsys):
    code, out, err = run(capsys, "stress_swapped.txt")
    assert code == 0
    assert out.strip() == "stress_v = 2.0000"
    assert "xdut.xp" in err and "g at b against d at a" in err


def test_worst_device_in_both_orders(capsys):
    code, out, err = run(capsys, "stress_order_first.txt")
    assert code == 0
    assert out.strip() == "stress_v = 2.2000"
    assert "xdut.xdeep.xn" in err and "2.000000e-06 s" in err

    code, out, err = run(capsys, "stress_order_second.txt")
    assert code == 0
    assert out.strip() == "stress_v = 2.2000"
    assert "xdut.xp " in err and "2.000000e-06 s" in err


@pytest.mark.parametrize("table", ["stress_missing_node.txt", "stress_garbled.txt", "stress_nan.txt",
                                   "stress_absent.txt"])
def test_bad_table_fails(capsys, table):
    code, out, err = run(capsys, table)
    assert code != 0
    assert "stress_v" not in out
    assert err.startswith("stress: ")


@pytest.mark.parametrize("netlist, instance", [
    ("stress_unparsed.spice", WIRED),
    ("stress_unknown.spice", WIRED),
    ("stress_block.spice", "xdut vdd 0 in a stress_block"),
    ("stress_block.spice", "xnothere"),
])
def test_bad_netlist_fails(capsys, netlist, instance):
    code, out, err = run(capsys, "stress_known.txt", instance=instance, netlists=(CASES + netlist,))
    assert code != 0
    assert "stress_v" not in out


def test_battery_select_netlist():
    pins = ("vdd 0 nb_ptat en bat_en release s0 s1 s2 good on foot clear"
            + "".join(f" t{k}f t{k}r" for k in range(8)) + " ok")
    found = {device.name: device for device in stress.instance_devices(
        stress.Netlist([ROOT + "spice/vanbor_batsel.spice"]), [f"xdut.xbatsel {pins} vanbor_batsel"])}
    assert found["xdut.xbatsel.xgate"].nodes[:3] == ["xdut.xbatsel.held", "release", "xdut.xbatsel.ready"]
    assert found["xdut.xbatsel.xselect_sense.xfeedback"].nodes == ["xdut.xbatsel.select_timer",
                                                                  "xdut.xbatsel.select_idle", "0", "0"]
    assert not any("cap" in name for name in found)


def test_save_cards(capsys):
    code = stress.main(["save", BLOCK, "--instance", WIRED, "--cells", CELLS])
    out, _ = capsys.readouterr()
    assert code == 0
    assert out.split() == [".save", "v(a)", "v(b)", "v(vdd)", "v(in)", "v(xdut.mid)", "v(xdut.low)"]


def test_path_two_levels_down(capsys):
    netlists = (BLOCK, CASES + "stress_wrapper.spice", CASES + "stress_nested.sp")
    found = {device.name: device for device in devices("xdut.xinner", netlists)}
    assert sorted(found) == ["xdut.xinner.xdeep.xn", "xdut.xinner.xinv", "xdut.xinner.xp"]
    assert found["xdut.xinner.xp"].nodes == ["a", "b", "vdd", "vdd"]
    assert found["xdut.xinner.xinv"].nodes == ["in", "0", "0", "vdd", "vdd", "xdut.xinner.mid"]
    with pytest.raises(StressError, match="no instance xdeep inside xdut"):
        devices("xdut.xdeep", netlists)


def test_table_under_signoff_dir(capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", CASES.rstrip("/"))
    code = stress.main(["read", "stress_known.txt", BLOCK, "--instance", WIRED, "--cells", CELLS])
    out, _ = capsys.readouterr()
    assert code == 0
    assert out.strip() == "stress_v = 2.0000"


def test_stress_bench_saves_every_node():
    netlists = [ROOT + name for name in ("benches/battery.spice", "spice/vanbor.spice",
                                         "spice/vanbor_batsel.spice", "spice/vanbor_batcomp.spice")]
    needed = stress.nodes_of(stress.instance_devices(stress.Netlist(netlists), ["xbattery.xbatsel", "xbattery.xbatcomp"]))
    saved = set()
    with open(ROOT + "benches/stress.sp") as deck:
        for line in deck:
            if line.lower().startswith(".save"):
                saved.update(word[2:-1].lower() for word in line.split()[1:] if word.startswith("v("))
    assert [node for node in needed if node not in saved] == []
