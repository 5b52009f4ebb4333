"""The calibration logic through the stock OpenROAD flow, timed at the kit's slow and fast corners.

Everything the flow writes goes under $SIGNOFF_DIR. Slack is the worst over both corners, each read
in its own OpenSTA session from the routed netlist and its parasitics; hold slack includes the
removal checks of the asynchronous reset. Violations add the router's DRC errors, its antenna
violations and the KLayout DRC count of the final layout.
"""

import json
import math
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
TIMING = ROOT / "flow" / "timing.tcl"
SDC = ROOT / "flow" / "flotac_cal.sdc"
DESIGN = "flotac_cal"
PLATFORM = "sky130hd"
CORES = 2
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib"
CORNERS = ("ss_100C_1v60", "ff_n40C_1v95")
ROUTE_METRICS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")

# a timer with no path reports an infinite slack, which is never a pass
SLACK_LIMIT_NS = 1e3
SLACK = re.compile(r"^(setup|hold)_slack_ns = (\S+)\s*$")
UNTIMED = re.compile(r"^Warning: There (is|are) \d+ ")


class FlowError(RuntimeError):
    pass


def parse_slack(text):
    """Setup and hold slack in ns from one OpenSTA session's log; each exactly once, and no path
    left untimed by the constraints (check_setup)."""
    found = {}
    for line in text.splitlines():
        if UNTIMED.match(line.strip()):
            raise FlowError(f"constraints leave paths untimed: {line.strip()}")
        match = SLACK.match(line.strip())
        if not match:
            continue
        kind, value = match.groups()
        if kind in found:
            raise FlowError(f"{kind} slack printed twice")
        try:
            number = float(value)
        except ValueError:
            raise FlowError(f"{kind} slack is not a number: {value!r}") from None
        if not math.isfinite(number) or abs(number) > SLACK_LIMIT_NS:
            raise FlowError(f"{kind} slack {value} is no path's slack")
        found[kind] = number
    missing = {"setup", "hold"} - set(found)
    if missing:
        raise FlowError(f"no {' or '.join(sorted(missing))} slack in the timing log")
    return found


def worst_slack(corners):
    """Worst setup and hold slack over {corner: {setup, hold}}."""
    if not corners:
        raise FlowError("no corner was timed")
    return {kind: min(slack[kind] for slack in corners.values()) for kind in ("setup", "hold")}


def route_violations(text):
    """The router's DRC errors plus its antenna violations, from the route step's metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics are garbled: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowError("route metrics are not a table")
    total = 0
    for key in ROUTE_METRICS:
        value = metrics.get(key)
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise FlowError(f"route metric {key} is missing or not a count: {value!r}")
        total += value
    return total


def drc_count(text):
    """Markers in a KLayout report database."""
    try:
        database = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FlowError(f"DRC report is garbled: {error}") from None
    if database.tag != "report-database" or database.find("categories") is None:
        raise FlowError("DRC report is not a KLayout report database")
    items = database.find("items")
    return 0 if items is None else len(items.findall("item"))


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error}") from None


def run(command, log, cwd, env):
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"{Path(command[0]).name} failed ({result.returncode}), see {log}")


def main():
    workdir = Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"
    workdir.mkdir(parents=True, exist_ok=True)
    pdk = Path(os.environ["PDK_ROOT"])
    flow_home = Path(os.environ["FLOW_HOME"])

    # abc hangs on a long TMPDIR
    env = dict(os.environ, TMPDIR="/tmp")
    make = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={workdir}", f"NUM_CORES={CORES}"]
    place = f"{PLATFORM}/{DESIGN}/base"
    results = workdir / "results" / place
    reports = workdir / "reports" / place

    try:
        run(make, workdir / "flow.log", workdir, env)
        run(make + ["drc"], workdir / "drc.log", workdir, env)

        corners = {}
        for corner in CORNERS:
            timing_env = dict(env, TIMING_LIBERTY=str(pdk / LIBERTY.format(corner=corner)),
                              TIMING_RESULTS=str(results), TIMING_SDC=str(SDC))
            log = workdir / f"timing_{corner}.log"
            run(["sta", "-no_init", "-exit", str(TIMING)], log, workdir, timing_env)
            corners[corner] = parse_slack(read(log))

        worst = worst_slack(corners)
        violations = (route_violations(read(workdir / "logs" / place / "5_2_route.json"))
                      + drc_count(read(reports / "6_drc.lyrdb")))
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for corner, slack in corners.items():
        print(f"# {corner}: setup {slack['setup']:.3f} ns, hold {slack['hold']:.3f} ns")
    print(f"setup_slack_ns = {worst['setup']:.4f}")
    print(f"hold_slack_ns = {worst['hold']:.4f}")
    print(f"violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
