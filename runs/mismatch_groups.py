#!/usr/bin/env python3
# ==============================================================================
# mismatch_groups.py  Vref spread with the mismatch of one group at a time
# ==============================================================================
# For each group of devices, the leaf netlists of build/xschem/ are written
# into build/mm_groups/ with mm_ok=0 on every kit device outside the group (the
# kit's mismatch cards draw nothing for such a device), and the op bench of
# runs/mismatch_groups.toml runs through `signoff sim`. The spread of each
# group is the one that signoff prints; this script judges nothing.

import argparse
import os
import shutil
import subprocess
import sys

ROOT   = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join("runs", "mismatch_groups.toml")
SOURCE = os.path.join("build", "xschem")
TARGET = os.path.join("build", "mm_groups")

CELLS = ("bgr_mirror", "bgr_boost", "bgr_qarray", "bgr_rarray", "bgr_erramp",
         "bgr_bias", "bgr_startup", "bgr_testdec", "bgr_testmux", "bgr_testbuf")
MOS   = ("sg13_hv_nmos", "sg13_hv_pmos")
KIT_DEVICES = MOS + ("npn13G2", "rppd", "cap_cmim")

# Each group: the cells it takes its devices from (None: every cell) and the
# kit devices it takes in those cells.
GROUPS = {
    "all":     (None, KIT_DEVICES),
    "mos":     (None, MOS),
    "erramp":  (("bgr_erramp",), MOS),
    "mirror":  (("bgr_mirror",), MOS),
    "boost":   (("bgr_boost",), MOS),
    "bias":    (("bgr_bias",), MOS),
    "startup": (("bgr_startup",), KIT_DEVICES),
    "test":    (("bgr_testdec", "bgr_testmux", "bgr_testbuf"), MOS),
    "res":     (None, ("rppd",)),
    "hbt":     (None, ("npn13G2",)),
    "cap":     (None, ("cap_cmim",)),
}

# The test blocks are unpowered while EN is low, as in the op bench, and the
# capacitors carry no DC current, so the mismatch of either leaves the op
# bench's figures unchanged to a fraction of a microvolt, and signoff declines
# to measure a row whose samples all agree. They run only when named.
DEFAULT_GROUPS = [group for group in GROUPS if group not in ("test", "cap")]


class GroupError(Exception):
    pass


# ==============================================================================
# Netlists
# ==============================================================================

def device_model(line):
    """The kit device that an instance line names, or None."""
    if not line[:1] in ("X", "x"):
        return None
    models = [token for token in line.split()[1:] if token in KIT_DEVICES]
    if len(models) > 1:
        raise GroupError(f"instance names more than one kit device: {line.strip()}")
    return models[0] if models else None


def in_group(cell, model, group):
    cells, models = GROUPS[group]
    return model in models and (cells is None or cell in cells)


def rewrite(text, cell, group):
    """The netlist text with mm_ok=0 on each kit device outside the group,
    and the count of devices kept and switched off."""
    if ".subckt" not in text.lower() or ".ends" not in text.lower():
        raise GroupError(f"{cell}: no subcircuit in the netlist")
    lines, kept, switched = [], 0, 0
    for line in text.splitlines():
        if line.startswith("+"):
            raise GroupError(f"{cell}: continuation lines are not handled: {line.strip()}")
        model = device_model(line)
        if model is not None:
            if "mm_ok" in line:
                raise GroupError(f"{cell}: instance already sets mm_ok: {line.strip()}")
            if in_group(cell, model, group):
                kept += 1
            else:
                line = line.rstrip() + " mm_ok=0"
                switched += 1
        lines.append(line)
    return "\n".join(lines) + "\n", kept, switched


def write_netlists(group, source, target):
    """Writes the group's netlists; returns the count of devices that keep
    their mismatch, which must not be zero."""
    if group not in GROUPS:
        raise GroupError(f"no group {group}")
    os.makedirs(target, exist_ok=True)
    total = 0
    for cell in CELLS:
        path = os.path.join(source, f"{cell}.spice")
        if not os.path.isfile(path):
            raise GroupError(f"no netlist {path}")
        with open(path) as handle:
            text, kept, _ = rewrite(handle.read(), cell, group)
        with open(os.path.join(target, f"{cell}.spice"), "w") as handle:
            handle.write(text)
        total += kept
    if total == 0:
        raise GroupError(f"group {group} keeps the mismatch of no device")
    return total


# ==============================================================================
# Runs
# ==============================================================================

def run_group(group, samples, jobs, out):
    """Runs the op bench with the group's mismatch; returns signoff's exit
    status and its lines that give the spread. The group's folder is
    cleared first, since signoff refuses a folder that it did not write."""
    shutil.rmtree(os.path.join(ROOT, out, group), ignore_errors=True)
    command = ["signoff", "sim", CONFIG, "op", "--samples", str(samples),
               "-j", str(jobs), "--out", os.path.join(out, group)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    with open(os.path.join(out, f"{group}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    lines = [line for line in result.stdout.splitlines() if " mismatch: " in line]
    return result.returncode, lines


def main(arguments):
    parser = argparse.ArgumentParser(description="Vref spread by group of devices")
    parser.add_argument("--groups", default=",".join(DEFAULT_GROUPS), help="comma-separated groups")
    parser.add_argument("--samples", type=int, default=20)
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--out", default=os.path.join("build", "sim", "mm_groups"))
    options = parser.parse_args(arguments)
    if options.samples < 2 or options.jobs < 1:
        parser.error("--samples must be at least 2 and --jobs at least 1")

    os.makedirs(os.path.join(ROOT, options.out), exist_ok=True)
    status = 0
    for group in options.groups.split(","):
        try:
            kept = write_netlists(group, os.path.join(ROOT, SOURCE), os.path.join(ROOT, TARGET))
        except GroupError as error:
            print(f"mismatch_groups.py: {error}", file=sys.stderr)
            return 1
        code, lines = run_group(group, options.samples, options.jobs, options.out)
        print(f"== {group} ({kept} devices with mismatch), signoff exit {code}")
        for line in lines:
            print(f"   {line}")
        if code != 0 or not lines:
            print(f"   no spread from this group; see {options.out}/{group}.log")
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
