"""Calibration sequencer through the stock flow"""

import argparse
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

from galpilot.records import reporter

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
SLACK_SCRIPT = ROOT / "flow" / "slack.tcl"
DEFAULT_WORK = ROOT / "build" / "flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "galcal"

# one Liberty for each corner of VDDD
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

# Any slack this large is taken as missing, because OpenSTA gives about 1e30 ns
# when no path is constrained.
UNCONSTRAINED_NS = 1e6

STAGE_LINE = re.compile(r"Running (?P<script>\S+), stage (?P<stage>\S+)")
PATH_TYPE_LINE = re.compile(r"\s*Path Type: (?P<type>max|min)\s*")
SLACK_LINE = re.compile(r"\s*(?P<value>\S+)\s+slack \((?:MET|VIOLATED)\)\s*")
VIOLATION_LINE = re.compile(r"\s*violation type:")
DRC_METRIC = "detailedroute__route__drc_errors"


class FlowError(Exception):
    pass


progress = reporter("flow")


def route_violations(metrics_text, drc_report_text):
    """Return the violations that the detailed route left, from its metrics and its DRC report."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FlowError(f"unread route metrics: {error}") from None
    if not isinstance(metrics, dict) or DRC_METRIC not in metrics:
        raise FlowError(f"the route metrics have no {DRC_METRIC}")
    count = metrics[DRC_METRIC]
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise FlowError(f"{DRC_METRIC} is not a count: {count!r}")

    listed = sum(1 for line in drc_report_text.splitlines() if VIOLATION_LINE.match(line))
    if listed != count:
        raise FlowError(f"the route metrics give {count} violations but the DRC report lists {listed}")
    return count


def worst_slacks(report_text):
    """Return the worst setup and hold slack (ns) among the paths of a report_checks output."""
    slacks = {"max": [], "min": []}
    path_type = None
    for line in report_text.splitlines():
        if match := PATH_TYPE_LINE.fullmatch(line):
            path_type = match["type"]
            continue
        match = SLACK_LINE.fullmatch(line)
        if not match:
            continue
        if path_type is None:
            raise FlowError(f"slack without a path type: {line.strip()!r}")
        slacks[path_type].append(number(match["value"], line))
        path_type = None

    if not slacks["max"]:
        raise FlowError("no setup path in the timing report")
    if not slacks["min"]:
        raise FlowError("no hold path in the timing report")
    return min(slacks["max"]), min(slacks["min"])


def number(text, line):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"unread slack: {line.strip()!r}") from None
    if not math.isfinite(value):
        raise FlowError(f"slack is not a finite number: {line.strip()!r}")
    if abs(value) >= UNCONSTRAINED_NS:
        raise FlowError(f"slack of an unconstrained path: {line.strip()!r}")
    return value


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def run_flow(flow_home, work, log_path):
    """Run the stock flow from scratch and return its wall and CPU time in seconds."""
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}"]
    progress(" ".join(command))
    progress(f"log in {log_path}")

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    with open(log_path, "w") as log:
        try:
            process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        except OSError as error:
            raise FlowError(f"cannot start make: {error.strerror}") from None
        for line in process.stdout:
            log.write(line)
            if match := STAGE_LINE.match(line):
                progress(f"stage {match['stage']} ({match['script']})")
        process.wait()
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    if process.returncode != 0:
        raise FlowError(f"make stopped with exit {process.returncode} after {wall:.0f} s, see {log_path}")
    progress(f"the flow took {wall:.1f} s wall and {cpu:.1f} s CPU")
    return wall, cpu


def corner_slacks(flow_home, results, corner, log_path):
    """Time the routed design at one corner with its own Liberty only and return its worst slacks."""
    spef = results / "6_final.spef"
    inputs = {
        "GALCAL_LIBERTY": flow_home / "platforms" / PLATFORM / "lib" / CORNERS[corner],
        "GALCAL_ODB": results / "6_final.odb",
        "GALCAL_SDC": SDC,
        "GALCAL_SPEF": spef,
    }
    for path in inputs.values():
        if not path.is_file():
            raise FlowError(f"{path} is missing")
    environment = dict(os.environ, **{name: str(path) for name, path in inputs.items()})
    command = ["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(SLACK_SCRIPT)]
    progress(f"timing the {corner} corner with {CORNERS[corner]} and {spef.name}")

    try:
        done = subprocess.run(command, env=environment, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise FlowError(f"cannot start openroad: {error.strerror}") from None
    log_path.write_text(done.stdout)
    if done.returncode != 0:
        raise FlowError(f"openroad stopped with exit {done.returncode} at the {corner} corner, see {log_path}")
    if re.search(r"^\[ERROR", done.stdout, re.MULTILINE):
        raise FlowError(f"openroad reported an error at the {corner} corner, see {log_path}")
    try:
        return worst_slacks(done.stdout)
    except FlowError as error:
        raise FlowError(f"{error} at the {corner} corner, see {log_path}") from None


def design_summary(metrics_text):
    """Return a line on the size of the finished design from the final metrics."""
    try:
        metrics = json.loads(metrics_text)
        return (f"die {metrics['finish__design__die__area']:.0f} um2, "
                f"core {metrics['finish__design__core__area']:.0f} um2, "
                f"{metrics['finish__design__instance__count__stdcell']} cells of "
                f"{metrics['finish__design__instance__area__stdcell']:.0f} um2, "
                f"{metrics['finish__design__instance__count__class:sequential_cell']} flip-flops")
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise FlowError(f"unread final metrics: {error!r}") from None


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Run galcal through the stock OpenROAD flow and print its route violations and worst slacks.")
    parser.add_argument("--flow-home", default=os.environ.get("FLOW_HOME", "/opt/orfs/flow"),
                        help="the stock flow's folder (default $FLOW_HOME)")
    parser.add_argument("--work", type=Path,
                        default=Path(os.environ["SIGNOFF_DIR"], "flow") if os.environ.get("SIGNOFF_DIR") else DEFAULT_WORK,
                        help="the flow's WORK_HOME (default $SIGNOFF_DIR/flow under signoff, else build/flow)")
    parser.add_argument("--reuse", action="store_true",
                        help="read the figures of the last run in build/flow without running the flow again")
    arguments = parser.parse_args(arguments)
    flow_home = Path(arguments.flow_home)
    work = arguments.work.resolve()
    results = work / "results" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"

    # run the flow
    figures = {}
    if arguments.reuse:
        progress(f"reading the last run in {work}")
    else:
        wall, _ = run_flow(flow_home, work, work / "flow.log")
        figures["flow_time_s"] = round(wall, 1)
    progress(design_summary(read_text(logs / "6_report.json")))

    # read the route
    figures["route_violations"] = route_violations(
        read_text(logs / "5_2_route.json"), read_text(reports / "5_route_drc.rpt"))

    # time each corner on its own
    for corner in CORNERS:
        setup, hold = corner_slacks(flow_home, results, corner, work / f"slack_{corner}.log")
        figures[f"setup_slack_{corner}_ns"] = setup
        figures[f"hold_slack_{corner}_ns"] = hold

    order = ["route_violations", "setup_slack_slow_ns", "setup_slack_fast_ns",
             "hold_slack_slow_ns", "hold_slack_fast_ns", "flow_time_s"]
    for name in order:
        if name in figures:
            print(f"{name} = {figures[name]}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FlowError as error:
        print(f"flow: error: {error}", file=sys.stderr)
        sys.exit(2)
