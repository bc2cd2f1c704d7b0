#!/usr/bin/env python3
# ==============================================================================
# logic.py  Icarus run of the test-control logic bench
# ==============================================================================

import os
import re
import shutil
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)

SOURCES = ["rtl/bgr_testctl.sv", "benches/logic_tb.sv"]
TOP     = "logic_tb"

# 16 reset cases and every order of pin changes between the eight pin states
CHECKS  = 400

SUMMARY = re.compile(r"^logic_tb summary: checks (\d+) failures (\d+) unknown_outputs (\d+)$")


class BenchError(Exception):
    pass


# ==============================================================================
# Reading the bench's output
# ==============================================================================

def read_summary(text):
    """Failures and unknown outputs from the summary line of logic_tb, which
    must appear exactly once and count every check of the bench."""
    found = [SUMMARY.match(line.strip()) for line in text.splitlines()]
    found = [match for match in found if match]
    if len(found) != 1:
        raise BenchError(f"expected one summary line from {TOP}, found {len(found)}")
    checks, failures, unknown = (int(group) for group in found[0].groups())
    if checks == 0:
        raise BenchError(f"{TOP} made no checks")
    if checks != CHECKS:
        raise BenchError(f"{TOP} made {checks} checks, not {CHECKS}")
    return {"failures": failures, "unknown_outputs": unknown}


# ==============================================================================
# Run
# ==============================================================================

def run(folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on the PATH")

    image = os.path.join(folder, f"{TOP}.vvp")
    sources = [os.path.join(ROOT, source) for source in SOURCES]
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", image, "-s", TOP] + sources,
                              capture_output=True, text=True)
    with open(os.path.join(folder, "iverilog.log"), "w") as handle:
        handle.write(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")

    simulated = subprocess.run(["vvp", "-n", image], capture_output=True, text=True, cwd=folder)
    with open(os.path.join(folder, "vvp.log"), "w") as handle:
        handle.write(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0:
        raise BenchError(f"vvp exited with {simulated.returncode}:\n{simulated.stdout}{simulated.stderr}")

    # The bench's mismatch lines go to stderr, so that only figures reach stdout
    for line in simulated.stdout.splitlines():
        if line.startswith("logic_tb: "):
            print(line, file=sys.stderr)
    return read_summary(simulated.stdout)


def main():
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "sim", "logic")
    os.makedirs(folder, exist_ok=True)
    try:
        figures = run(folder)
    except (BenchError, OSError) as error:
        print(f"logic.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
