#!/usr/bin/env python3
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
CORNERS = ("slow", "fast")
SLACKS = ("setup_slack", "hold_slack", "gating_setup_slack", "gating_hold_slack", "setup_reg_slack")
FIGURE = re.compile(r"^(\w+) = (\S+)$")

# a slack this large means the timer found no constrained path
SLACK_LIMIT = 1e6


class FlowError(Exception):
    pass


def route_violations(metrics_text, drc_report_text):
    """Detailed-route DRC violations plus antenna nets after routing.

    Both counts come from the route stage's metrics. The DRC report must list
    exactly as many violations as the metrics count.
    """
    try:
        metrics = json.loads(metrics_text)
    except ValueError as error:
        raise FlowError(f"route metrics unreadable: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowError("route metrics are not a table")

    counts = []
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        value = metrics.get(key)
        if type(value) is not int or value < 0:
            raise FlowError(f"route metrics have no count {key}")
        counts.append(value)

    listed = sum(1 for line in drc_report_text.splitlines() if line.startswith("violation type:"))
    if listed != counts[0]:
        raise FlowError(f"DRC report lists {listed} violations, the router counted {counts[0]}")
    return sum(counts)


def sta_slacks(text):
    """Worst slacks (ns) that flow/sta.tcl prints for one corner.

    The report must also count zero unannotated nets, so that no slack comes from a net timed
    without its wire.
    """
    slacks = {}
    unannotated = None
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match[1] == "unannotated_nets":
            if unannotated is not None:
                raise FlowError("unannotated_nets printed twice")
            if not match[2].isdigit():
                raise FlowError(f"unannotated_nets is not a count: {match[2]}")
            unannotated = int(match[2])
            continue
        if not match or match[1] not in SLACKS:
            continue
        name, value = match[1], match[2]
        if name in slacks:
            raise FlowError(f"{name} printed twice")
        try:
            slack = float(value)
        except ValueError:
            raise FlowError(f"{name} is not a number: {value}") from None
        if not math.isfinite(slack) or abs(slack) >= SLACK_LIMIT:
            raise FlowError(f"{name} is not a timed slack: {value}")
        slacks[name] = slack

    missing = [name for name in SLACKS if name not in slacks]
    if missing:
        raise FlowError(f"no {', '.join(missing)} in the timing report")
    if unannotated is None:
        raise FlowError("no unannotated_nets in the timing report")
    if unannotated:
        listed = [line.strip() for line in text.splitlines() if line.startswith("unannotated net:")]
        raise FlowError(f"{unannotated} nets without parasitics: {'; '.join(listed)}")
    return slacks


def corner_figures(slacks, corner):
    """Figures of one corner, each slack the worse of the registers' and the latch gate's.

    The worst setup slack is that of the bound on the asynchronous inputs, so the register to
    register slack is printed beside it.
    """
    return {
        f"setup_slack_{corner}_ns": min(slacks["setup_slack"], slacks["gating_setup_slack"]),
        f"setup_slack_reg_{corner}_ns": slacks["setup_reg_slack"],
        f"hold_slack_{corner}_ns": min(slacks["hold_slack"], slacks["gating_hold_slack"]),
        f"gating_setup_slack_{corner}_ns": slacks["gating_setup_slack"],
        f"gating_hold_slack_{corner}_ns": slacks["gating_hold_slack"],
    }


def orfs(work, log, *arguments):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    command = [
        "make", "-C", flow_home, f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}", *arguments,
    ]
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"{' '.join(arguments)} failed, see {log}")
    return Path(log).read_text()


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"no {path}: {error.strerror}") from None


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve() / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    orfs(work, work / "flow.log", "finish")

    # the route stage's metrics carry the router's final count and the antenna check after it
    stage = "sky130hd/vanbor_ctrl/base"
    figures = {
        "violations": route_violations(
            read(work / "logs" / stage / "5_2_route.json"),
            read(work / "reports" / stage / "5_route_drc.rpt"),
        )
    }

    # one corner's Liberty in each session, as at sign-off. make run pipes openroad through tee, which
    # hides its exit status, so a failed session shows as missing figures.
    for corner in CORNERS:
        log = work / f"sta_{corner}.log"
        slacks = sta_slacks(orfs(
            work, log, "run", f"RUN_SCRIPT={FLOW / 'sta.tcl'}", f"RUN_LOG_NAME_STEM=sta_{corner}",
            f"FLOW_CORNER={corner}",
        ))
        figures.update(corner_figures(slacks, corner))

    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
