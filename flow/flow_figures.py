# ==============================================================================
# flow_figures.py  route and slack figures from the flow's reports
# ==============================================================================

import json
import math
import re

DRC_METRIC = "detailedroute__route__drc_errors"
DRC_ENTRY  = "violation type:"

SLACK_LINE = re.compile(r"^worst slack (max|min) (\S+)$")
UNTIMED    = re.compile(r"unconstrained endpoint|missing set_(input|output)_delay")
ANNOTATION = re.compile(r"^Found (\d+) (unannotated|partially unannotated) drivers\.$")


class FigureError(Exception):
    pass


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FigureError(f"cannot read {path}: {error.strerror}")


# ==============================================================================
# Detailed routing
# ==============================================================================

def route_violations(metrics_path, report_path):
    """Violations left by the detailed router. The count in the stage's
    metrics must match the entries of its DRC report, which is empty when
    the route is clean."""
    try:
        metrics = json.loads(read_text(metrics_path))
    except json.JSONDecodeError as error:
        raise FigureError(f"{metrics_path} is not JSON: {error.msg}")
    if not isinstance(metrics, dict) or DRC_METRIC not in metrics:
        raise FigureError(f"{metrics_path} has no {DRC_METRIC}")
    count = metrics[DRC_METRIC]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise FigureError(f"{metrics_path}: {DRC_METRIC} is {count!r}")

    listed = sum(1 for line in read_text(report_path).splitlines()
                 if line.startswith(DRC_ENTRY))
    if listed != count:
        raise FigureError(f"{report_path} lists {listed} violations, {metrics_path} counts {count}")
    return count


# ==============================================================================
# Timing
# ==============================================================================

def worst_slack(log_path):
    """The smaller of the setup and hold slack in an OpenSTA log, in ns. Both
    must be printed once and be finite, and every port must be timed."""
    slacks = {}
    for line in read_text(log_path).splitlines():
        line = line.strip()
        if UNTIMED.search(line):
            raise FigureError(f"{log_path}: not every port is timed ({line})")
        match = SLACK_LINE.match(line)
        if not match:
            continue
        kind, word = match.groups()
        if kind in slacks:
            raise FigureError(f"{log_path}: worst slack {kind} is printed twice")
        try:
            value = float(word)
        except ValueError:
            raise FigureError(f"{log_path}: worst slack {kind} reads {word!r}")
        if not math.isfinite(value):
            raise FigureError(f"{log_path}: worst slack {kind} is {word}, so no path was timed")
        slacks[kind] = value

    missing = [kind for kind in ("max", "min") if kind not in slacks]
    if missing:
        raise FigureError(f"{log_path}: no worst slack {' or '.join(missing)}")
    return min(slacks.values())


def check_annotation(log_path):
    """Every driver of the routed block must carry the parasitics that OpenSTA
    read, or its slack is that of ideal wires."""
    counts = {}
    for line in read_text(log_path).splitlines():
        match = ANNOTATION.match(line.strip())
        if match:
            number, kind = match.groups()
            if kind in counts:
                raise FigureError(f"{log_path}: the count of {kind} drivers is printed twice")
            counts[kind] = int(number)
    for kind in ("unannotated", "partially unannotated"):
        if kind not in counts:
            raise FigureError(f"{log_path}: no count of {kind} drivers")
        if counts[kind]:
            raise FigureError(f"{log_path}: {counts[kind]} {kind} drivers")
