#!/usr/bin/env python3
# ==============================================================================
# run.py  stock flow and corner timing of the test-control logic
# ==============================================================================

import os
import shutil
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)

from flow_figures import FigureError, check_annotation, route_violations, worst_slack  # noqa: E402

CONFIG  = os.path.join(HERE, "config.mk")
SDC     = os.path.join(HERE, "bgr_testctl.sdc")
STA     = os.path.join(HERE, "sta.tcl")
VARIANT = "base"
JOBS    = 2
TOOLS   = ("make", "yosys", "openroad", "klayout")
CORNERS = ("slow", "fast")


class FlowError(Exception):
    pass


def make_command(flow_home, work):
    return ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
            f"FLOW_VARIANT={VARIANT}", f"NUM_CORES={JOBS}"]


def flow_variables(command, names):
    """Values of the flow's make variables, as the flow itself sets them."""
    done = subprocess.run(command + ["-s"] + [f"print-{name}" for name in names],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise FlowError(f"make could not print the flow's variables:\n{done.stderr}")
    values = {}
    for line in done.stdout.splitlines():
        name, colon, value = line.partition(": ")
        if colon and name in names:
            values[name] = value.strip()
    for name in names:
        if not values.get(name):
            raise FlowError(f"the flow does not set {name}")
    return values


# ==============================================================================
# Run
# ==============================================================================

def run(folder):
    flow_home = os.environ.get("FLOW_HOME", "")
    if not os.path.isfile(os.path.join(flow_home, "Makefile")):
        raise FlowError(f"FLOW_HOME ({flow_home or 'unset'}) holds no flow")
    for tool in TOOLS:
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on the PATH")

    # A stale tree would let make skip stages, so every run starts empty.
    work = os.path.join(folder, "orfs")
    if os.path.isdir(work):
        shutil.rmtree(work)
    command = make_command(flow_home, work)

    names = [f"{corner.upper()}_LIB_FILES" for corner in CORNERS] + ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"]
    places = flow_variables(command, names)

    # Flow
    started = time.monotonic()
    with open(os.path.join(folder, "flow.log"), "w") as log:
        done = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    seconds = time.monotonic() - started
    print(f"run.py: flow took {seconds:.0f} s, log in {folder}/flow.log", file=sys.stderr)
    if done.returncode != 0:
        raise FlowError(f"the flow stopped with {done.returncode}, see {folder}/flow.log")

    results = places["RESULTS_DIR"]
    figures = {"route_violations": route_violations(
        os.path.join(places["LOG_DIR"], "5_2_route.json"),
        os.path.join(places["REPORTS_DIR"], "5_route_drc.rpt"))}

    # Timing at each corner
    for corner in CORNERS:
        environment = dict(os.environ,
                           TESTCTL_LIBERTY=places[f"{corner.upper()}_LIB_FILES"],
                           TESTCTL_ODB=os.path.join(results, "6_final.odb"),
                           TESTCTL_SPEF=os.path.join(results, "6_final.spef"),
                           TESTCTL_SDC=SDC)
        log_path = os.path.join(folder, f"sta_{corner}.log")
        with open(log_path, "w") as log:
            done = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", STA],
                                  stdout=log, stderr=subprocess.STDOUT, env=environment)
        if done.returncode != 0:
            raise FlowError(f"OpenSTA stopped with {done.returncode} at {corner}, see {log_path}")
        check_annotation(log_path)
        figures[f"slack_{corner}_ns"] = worst_slack(log_path)
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "flow")
    os.makedirs(folder, exist_ok=True)
    try:
        figures = run(folder)
    except (FlowError, FigureError, OSError) as error:
        print(f"run.py: {error}", file=sys.stderr)
        return 1
    print(f"route_violations = {figures['route_violations']}")
    for corner in CORNERS:
        print(f"slack_{corner}_ns = {figures[f'slack_{corner}_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
