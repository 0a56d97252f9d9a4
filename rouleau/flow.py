# ==============================================================================
# flow.py: controller through the stock OpenROAD flow
# ==============================================================================
import json
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN_CONFIG = ROOT / "flow" / "pll_ctrl" / "config.mk"
DEFAULT_FLOW_HOME = "/opt/orfs/flow"
THREADS = 2
STAGE = Path("asap7") / "pll_ctrl" / "base"
LOG_TAIL = 40  # lines of the flow's log shown when it fails

# The per-corner worst slacks come from a second report of the same session, so
# their minimum must match the metrics to within rounding. A slack beyond a
# microsecond is the timer's infinity, left where a corner times no path.
AGREEMENT_PS = 0.5
UNTIMED_PS = 1e6


class ReportError(Exception):
    pass


# ------------------------------------------------------------------------------
# reports
# ------------------------------------------------------------------------------
def finish_metrics(path):
    """Worst setup and hold slack (ps), cell count and cell area from the finish metrics."""
    if not path.is_file():
        raise ReportError(f"missing finish metrics {path}")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"unreadable finish metrics {path}: {error}") from error
    keys = {
        "setup_ps": "finish__timing__setup__ws",
        "hold_ps": "finish__timing__hold__ws",
        "cells": "finish__design__instance__count__stdcell",
        "area_um2": "finish__design__instance__area__stdcell",
        "core_area_um2": "finish__design__core__area",
        "errors": "finish__flow__errors__count",
    }
    values = {}
    for name, key in keys.items():
        value = metrics.get(key)
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise ReportError(f"{path.name}: no number under {key}")
        values[name] = value
    if values["errors"]:
        raise ReportError(f"{path.name}: the finish stage logged {values['errors']} errors")
    return values


CORNER_LINE = re.compile(r"^(\w+)\s+(setup|hold)_ps\s+(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)\s*$")


def corner_slacks(path, corners):
    """Worst slack (ps) of each corner and check, as {(corner, 'setup'): value}."""
    if not path.is_file():
        raise ReportError(f"missing corner slack report {path}")
    slacks = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        match = CORNER_LINE.match(line)
        if not match:
            raise ReportError(f"{path.name}: unparsed line {line!r}")
        value = float(match.group(3))
        if abs(value) > UNTIMED_PS:
            raise ReportError(f"{path.name}: no timed path in {line!r}")
        slacks[(match.group(1), match.group(2))] = value
    for corner in corners:
        for check in ("setup", "hold"):
            if (corner, check) not in slacks:
                raise ReportError(f"{path.name}: no {check} slack at {corner}")
    return slacks


VIOLATION = re.compile(r"^\s*violation type:\s*\S")
DRC_DETAIL = re.compile(r"^\s*(srcs:|congestion information:|bbox\s*=|comment:)")


def drc_violations(path):
    """Violations in the detailed router's report; an empty report is a clean route."""
    if not path.is_file():
        raise ReportError(f"missing detailed-route DRC report {path}")
    count = 0
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        if VIOLATION.match(line):
            count += 1
        elif not DRC_DETAIL.match(line):
            raise ReportError(f"{path.name}: unparsed line {line!r}")
    return count


def route_errors(path):
    """The router's own final count, from its stage metrics."""
    if not path.is_file():
        raise ReportError(f"missing detailed-route metrics {path}")
    value = json.loads(path.read_text()).get("detailedroute__route__drc_errors")
    if not isinstance(value, int):
        raise ReportError(f"{path.name}: no final violation count")
    return value


# ------------------------------------------------------------------------------
# flow
# ------------------------------------------------------------------------------
def run_flow(work, flow_home):
    """Every stage through finish, everything written under work."""
    command = ["make", "-f", str(Path(flow_home) / "Makefile"),
               f"FLOW_HOME={flow_home}", f"DESIGN_CONFIG={DESIGN_CONFIG}",
               f"WORK_HOME={work}", f"NUM_CORES={THREADS}"]
    environment = dict(os.environ, FLOW_HOME=flow_home)
    log = work / "flow.log"
    with log.open("w") as handle:
        result = subprocess.run(command, cwd=work, env=environment, stdout=handle,
                                stderr=subprocess.STDOUT, check=False)
    if result.returncode:
        lines = log.read_text(errors="replace").splitlines()
        for line in lines[-LOG_TAIL:]:
            print(f"flow: {line}")
        raise ReportError(f"the flow stopped with exit code {result.returncode}; log in {log}")


def read_figures(work, corners=("slow", "fast")):
    reports = work / "reports" / STAGE
    logs = work / "logs" / STAGE
    metrics = finish_metrics(logs / "6_report.json")
    slacks = corner_slacks(reports / "6_corner_slack.rpt", corners)
    drc = drc_violations(reports / "5_route_drc.rpt")
    if drc != route_errors(logs / "5_2_route.json"):
        raise ReportError("the DRC report and the router's final count differ")
    for check in ("setup", "hold"):
        worst = min(slacks[(corner, check)] for corner in corners)
        if abs(worst - metrics[f"{check}_ps"]) > AGREEMENT_PS:
            raise ReportError(f"worst {check} slack {worst} ps over the corners differs from "
                              f"the finish metrics' {metrics[f'{check}_ps']} ps")
    return metrics, slacks, drc


def main():
    started = time.time()
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    flow_home = os.environ.get("FLOW_HOME") or DEFAULT_FLOW_HOME
    try:
        run_flow(work, flow_home)
        metrics, slacks, drc = read_figures(work)
    except (ReportError, OSError) as error:
        print(f"FAIL {error}")
        return 1
    children = resource.getrusage(resource.RUSAGE_CHILDREN)

    for (corner, check), value in sorted(slacks.items()):
        print(f"{check}_slack_{corner}_ns = {value / 1000:.4f}")
    print(f"cells = {metrics['cells']}")
    print(f"cell_area_um2 = {metrics['area_um2']:.2f}")
    print(f"core_area_um2 = {metrics['core_area_um2']:.2f}")
    print(f"wall_s = {time.time() - started:.1f}")
    print(f"cpu_s = {children.ru_utime + children.ru_stime:.1f}")
    print(f"setup_slack_ns = {metrics['setup_ps'] / 1000:.4f}")
    print(f"hold_slack_ns = {metrics['hold_ps'] / 1000:.4f}")
    print(f"drc_violations = {drc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
