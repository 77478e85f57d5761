import importlib.util
import json
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = Path(__file__).resolve().parent.parent / "flow" / "run.py"
spec = importlib.util.spec_from_file_location("flow_run", SCRIPT)
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def metrics(**counts):
    table = {"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 0}
    table.update({f"detailedroute__{key}": value for key, value in counts.items()})
    return json.dumps(table)


def test_route_counts_drc_and_final_antenna_check():
    # three shorts in the report, two antenna nets before repair and one after
    text = (CASES / "flow_route.json").read_text()
    report = (CASES / "flow_route_drc.rpt").read_text()
    assert flow.route_violations(text, report) == 4


def test_clean_route_is_zero():
    assert flow.route_violations(metrics(), "") == 0


def test_antenna_nets_add_to_drc():
    report = (CASES / "flow_route_drc.rpt").read_text()
    assert flow.route_violations(metrics(route__drc_errors=3, antenna__violating__nets=5), report) == 8


@pytest.mark.parametrize("count", [0, 2, 6])
def test_report_must_agree_with_count(count):
    report = (CASES / "flow_route_drc.rpt").read_text()
    with pytest.raises(flow.FlowError):
        flow.route_violations(metrics(route__drc_errors=count), report)


@pytest.mark.parametrize("text", [
    "",
    "{\"detailedroute__route__drc_errors\": 0,",
    (CASES / "garbled.txt").read_text(),
    "[0, 0]",
    json.dumps({"detailedroute__route__drc_errors": 0}),
    json.dumps({"detailedroute__antenna__violating__nets": 0}),
    metrics(route__drc_errors=-1),
    metrics(route__drc_errors=0.5),
    metrics(route__drc_errors=True),
    metrics(antenna__violating__nets="0"),
])
def test_bad_metrics_fail(text):
    with pytest.raises(flow.FlowError):
        flow.route_violations(text, "")


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.read(tmp_path / "5_route_drc.rpt")


def test_slacks_of_a_corner():
    slacks = flow.sta_slacks((CASES / "flow_sta.log").read_text())
    assert slacks == {
        "setup_slack": 2.0373125985114795,
        "hold_slack": 1.561708362388796,
        "gating_setup_slack": 245.4443473492703,
        "gating_hold_slack": 2.708816359003504,
        "setup_reg_slack": 241.66121876512332,
    }


def test_negative_slack_is_kept():
    text = ("setup_slack = -0.25\nhold_slack = 0.1\ngating_setup_slack = 2\ngating_hold_slack = -1.5e-2\n"
            "setup_reg_slack = -3\nunannotated_nets = 0\n")
    assert flow.sta_slacks(text) == {
        "setup_slack": -0.25, "hold_slack": 0.1, "gating_setup_slack": 2.0, "gating_hold_slack": -0.015,
        "setup_reg_slack": -3.0,
    }


def test_unannotated_net_fails():
    text = (CASES / "flow_sta.log").read_text().replace(
        "unannotated_nets = 0", "unannotated net: _201_/X drives 3 loads\nunannotated_nets = 1")
    with pytest.raises(flow.FlowError, match="_201_/X"):
        flow.sta_slacks(text)


@pytest.mark.parametrize("line", ["", "unannotated_nets = -1", "unannotated_nets = 0.5",
                                  "unannotated_nets = none", "unannotated_nets = 0\nunannotated_nets = 0"])
def test_missing_or_garbled_annotation_count_fails(line):
    text = (CASES / "flow_sta.log").read_text().replace("unannotated_nets = 0", line)
    with pytest.raises(flow.FlowError):
        flow.sta_slacks(text)


@pytest.mark.parametrize("drop", flow.SLACKS)
def test_missing_slack_fails(drop):
    text = "\n".join(line for line in (CASES / "flow_sta.log").read_text().splitlines()
                     if not line.startswith(f"{drop} ="))
    with pytest.raises(flow.FlowError):
        flow.sta_slacks(text)


@pytest.mark.parametrize("value", ["nan", "inf", "1e+30", "-1e+30", "0.3ns", "garbled"])
def test_untimed_slack_fails(value):
    text = (CASES / "flow_sta.log").read_text().replace("hold_slack = 1.561708362388796",
                                                        f"hold_slack = {value}")
    with pytest.raises(flow.FlowError):
        flow.sta_slacks(text)


def test_slack_printed_twice_fails():
    text = (CASES / "flow_sta.log").read_text() + "setup_slack = 5.0\n"
    with pytest.raises(flow.FlowError):
        flow.sta_slacks(text)


def test_empty_report_fails():
    with pytest.raises(flow.FlowError):
        flow.sta_slacks("")


@pytest.mark.parametrize("registers, gating, worst", [(0.4, 1.2, 0.4), (1.2, 0.4, 0.4)])
def test_corner_takes_the_worse_check(registers, gating, worst):
    slacks = {"setup_slack": registers, "gating_setup_slack": gating,
              "hold_slack": registers / 4, "gating_hold_slack": gating / 4, "setup_reg_slack": 480.0}
    figures = flow.corner_figures(slacks, "slow")
    assert figures["setup_slack_slow_ns"] == worst
    assert figures["hold_slack_slow_ns"] == worst / 4
    assert figures["gating_setup_slack_slow_ns"] == gating
    assert figures["setup_slack_reg_slow_ns"] == 480.0


def test_register_slack_is_its_own_figure():
    # the bound on the asynchronous inputs is the worst setup path, the registers' slack stays apart
    slacks = {"setup_slack": 3.7, "gating_setup_slack": 248.0, "hold_slack": 0.8, "gating_hold_slack": 1.1,
              "setup_reg_slack": 483.3}
    figures = flow.corner_figures(slacks, "fast")
    assert figures["setup_slack_fast_ns"] == 3.7
    assert figures["setup_slack_reg_fast_ns"] == 483.3
