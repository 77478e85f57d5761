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
        "setup_slack": 3.7147068694718524,
        "hold_slack": 0.8403213918111502,
        "gating_setup_slack": 247.95100008337775,
        "gating_hold_slack": 1.1146994753862993,
    }


def test_negative_slack_is_kept():
    text = "setup_slack = -0.25\nhold_slack = 0.1\ngating_setup_slack = 2\ngating_hold_slack = -1.5e-2\n"
    assert flow.sta_slacks(text) == {
        "setup_slack": -0.25, "hold_slack": 0.1, "gating_setup_slack": 2.0, "gating_hold_slack": -0.015,
    }


@pytest.mark.parametrize("drop", flow.SLACKS)
def test_missing_slack_fails(drop):
    text = "\n".join(line for line in (CASES / "flow_sta.log").read_text().splitlines()
                     if not line.startswith(f"{drop} ="))
    with pytest.raises(flow.FlowError):
        flow.sta_slacks(text)


@pytest.mark.parametrize("value", ["nan", "inf", "1e+30", "-1e+30", "0.3ns", "garbled"])
def test_untimed_slack_fails(value):
    text = (CASES / "flow_sta.log").read_text().replace("hold_slack = 0.8403213918111502",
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
              "hold_slack": registers / 4, "gating_hold_slack": gating / 4}
    figures = flow.corner_figures(slacks, "slow")
    assert figures["setup_slack_slow_ns"] == worst
    assert figures["hold_slack_slow_ns"] == worst / 4
    assert figures["gating_setup_slack_slow_ns"] == gating
