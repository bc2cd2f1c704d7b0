#!/usr/bin/env python3
# ==============================================================================
# wiring_check.py  Vref with the drawn wiring's resistance added
# ==============================================================================

import json
import os
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, ROOT)

from measure import WORKING_VREF, MeasureError, tempco_figures, tempco_run  # noqa: E402
from model.bench import tempco_deck, write_spiceinit, run_ngspice  # noqa: E402
from model.vref_model import ModelError  # noqa: E402

PATHS_FILE  = os.path.join(ROOT, "build", "wiring", "paths.json")
CORE_FILE   = os.path.join(ROOT, "spice", "bgr_core.spice")
STAR        = "bgr_star"

# A strap that the baseline leaves out is this small instead.
STRAP_OFF   = 1e-6
JOBS        = 3

# The tempco deck's own transient step, then half of it for a run again
STEPS       = ("100n", "50n")

# The slope of each error is read between the ends of the tempco sweep.
COLD, NOMINAL, HOT = -40.0, 27.0, 125.0

# The kit's model of metal resistance, with its temperature coefficient
WIRE_MODEL  = "Rparasitic"
INNER_SUFFIX = "_wire"


class WiringError(Exception):
    pass


# ==============================================================================
# Paths
# ==============================================================================

def read_paths(path):
    """Path entries of a wiring file: id, block, path, ohms, and where the
    wiring sits in the block's netlist."""
    try:
        with open(path) as handle:
            entries = json.load(handle)
    except OSError as error:
        raise WiringError(f"cannot read {path}: {error.strerror}")
    except json.JSONDecodeError as error:
        raise WiringError(f"{path} is not JSON: {error}")
    if not isinstance(entries, list) or not entries:
        raise WiringError(f"{path} holds no paths")

    seen = set()
    for entry in entries:
        if not isinstance(entry, dict):
            raise WiringError(f"{path}: a path entry is not a table")
        for key in ("id", "block", "path", "insert"):
            if key not in entry:
                raise WiringError(f"{path}: a path has no {key}")
        if not re.fullmatch(r"[a-z][a-z0-9_]*", entry["id"]):
            raise WiringError(f"{path}: path id {entry['id']!r} is not a figure name")
        if entry["id"] in seen:
            raise WiringError(f"{path}: path id {entry['id']} appears twice")
        seen.add(entry["id"])
        try:
            ohms = float(entry.get("ohms", 0))
        except (TypeError, ValueError):
            raise WiringError(f"{path}: {entry['id']} has ohms {entry['ohms']!r}, not a number")
        if ohms <= 0:
            raise WiringError(f"{path}: {entry['id']} has no positive ohms")
    return entries


# ==============================================================================
# Netlist editing
# ==============================================================================

def subckt_span(lines, name):
    """Indices of the .subckt line of NAME and of its .ends, and its ports."""
    start = None
    for index, line in enumerate(lines):
        words = line.split()
        if start is None:
            if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
                start = index
        elif words and words[0].lower() == ".ends":
            ports = [word for word in lines[start].split()[2:] if "=" not in word]
            return start, index, ports
    if start is None:
        raise WiringError(f"no subcircuit {name} in the netlist")
    raise WiringError(f"subcircuit {name} has no .ends")


def node_names(body):
    names = set()
    for line in body:
        words = line.split()
        if words and not words[0].startswith(("*", ".", "+")):
            names.update(word.lower() for word in words[1:] if "=" not in word)
    return names


def rename_node(line, old, new):
    """The line with the node OLD renamed, leaving parameters alone."""
    words = line.split()
    if not words or words[0].startswith(("*", ".", "+")):
        return line
    renamed = [words[0]] + [new if "=" not in word and word.lower() == old.lower() else word
                            for word in words[1:]]
    return " ".join(renamed)


def wire_line(name, first, second, ohms):
    return f"x{name} {first} {second} {WIRE_MODEL} R={ohms:.6g}"


def insert_series(lines, block, port, ohms, name):
    """A wiring resistance in series with PORT of BLOCK: every device of the
    block moves to an inner node that the resistance joins to the port."""
    start, end, ports = subckt_span(lines, block)
    if port.lower() not in (p.lower() for p in ports):
        raise WiringError(f"{block} has no port {port}")
    body = lines[start + 1:end]
    inner = port + INNER_SUFFIX
    if inner.lower() in node_names(body):
        raise WiringError(f"{block} already has a node {inner}")
    if port.lower() not in node_names(body):
        raise WiringError(f"no device of {block} touches {port}")
    body = [rename_node(line, port, inner) for line in body]
    body.append(wire_line(name, port, inner, ohms))
    return lines[:start + 1] + body + lines[end:]


def insert_sources(lines, block, drain, rail, ohms, name):
    """A rail resistance to the MOS devices of BLOCK whose channel runs from
    RAIL to DRAIN (either way round, as extraction names them); the bulk stays
    on the rail."""
    start, end, _ = subckt_span(lines, block)
    body = lines[start + 1:end]
    inner = f"{rail}_{drain}"
    if inner.lower() in node_names(body):
        raise WiringError(f"{block} already has a node {inner}")
    moved = 0
    for index, line in enumerate(body):
        words = line.split()
        if len(words) < 5 or words[0].startswith(("*", ".", "+")):
            continue
        channel = [words[1].lower(), words[3].lower()]
        if sorted(channel) == sorted([drain.lower(), rail.lower()]) and drain.lower() != rail.lower():
            position = 1 if channel[0] == rail.lower() else 3
            words[position] = inner
            body[index] = " ".join(words)
            moved += 1
    if moved == 0:
        raise WiringError(f"no device of {block} runs from {rail} to {drain}")
    body.append(wire_line(name, rail, inner, ohms))
    return lines[:start + 1] + body + lines[end:]


def without_self_heating(lines):
    """Extraction drops the schematic's selft=0 from the npn13G2 units, and a
    leak unit's open emitter can then drive its thermal node to NaN on the
    supply ramp. Every copy, the baseline too, gets it back."""
    edited = []
    for line in lines:
        words = line.split()
        if len(words) > 5 and words[5].lower() == "npn13g2" \
                and not any(word.lower().startswith("selft=") for word in words):
            line = f"{line} selft=0"
        edited.append(line)
    return edited


def apply_path(lines, entry):
    where = entry["insert"]
    name = "wire_" + entry["id"]
    if "port" in where:
        return insert_series(lines, entry["block"], where["port"], float(entry["ohms"]), name)
    if "drain" in where:
        return insert_sources(lines, entry["block"], where["drain"], where["rail"],
                              float(entry["ohms"]), name)
    raise WiringError(f"{entry['id']}: no known place in {sorted(where)}")


# ==============================================================================
# Ground star
# ==============================================================================

def star_straps(lines):
    """Name, figure name and resistance of each strap of the core's ground
    star, in the order of the file."""
    start, end, _ = subckt_span(lines, STAR)
    straps = []
    for line in lines[start + 1:end]:
        words = line.split()
        if not words or words[0].startswith(("*", ".", "+")):
            continue
        values = [word for word in words[4:] if word.lower().startswith("r=")]
        if len(words) < 4 or words[3].lower() != WIRE_MODEL.lower() or len(values) != 1:
            raise WiringError(f"{STAR}: {line.strip()!r} is not a strap of {WIRE_MODEL} with one R")
        try:
            ohms = float(values[0][2:])
        except ValueError:
            raise WiringError(f"{STAR}: {line.strip()!r} has no number for R")
        if ohms <= 0:
            raise WiringError(f"{STAR}: {words[0]} has R = {ohms}")
        identity = "star_" + re.sub(r"^xstrap_?", "", words[0].lower())
        straps.append((words[0], identity, ohms))
    if not straps:
        raise WiringError(f"{STAR} holds no strap")
    return straps


def with_straps(lines, values):
    """The core's file with the star's straps at the resistances given by
    name, the others as they stand."""
    start, end, _ = subckt_span(lines, STAR)
    edited = list(lines)
    for index in range(start + 1, end):
        words = edited[index].split()
        if words and words[0] in values:
            edited[index] = " ".join(f"R={values[words[0]]:.6g}" if word.lower().startswith("r=") else word
                                     for word in words)
    return edited


# ==============================================================================
# Figures
# ==============================================================================

def end_points(celsius, vref):
    """Vref at the cold end, 27 C and the hot end of one run, each in the
    working state."""
    celsius = np.asarray(celsius, dtype=float)
    vref = np.asarray(vref, dtype=float)
    values = []
    for point in (COLD, NOMINAL, HOT):
        where = np.flatnonzero(np.isclose(celsius, point))
        if where.size != 1:
            raise WiringError(f"the run has {where.size} points at {point:g} C")
        values.append(float(vref[where[0]]))
    low, high = WORKING_VREF
    for point, value in zip(celsius, vref):
        if not low <= value <= high:
            raise WiringError(f"Vref of {value:.4f} V at {point:g} C is outside the working state")
    return values


def change(baseline, variant, nominal):
    """Change of Vref at 27 C in uV, and of its slope from the cold to the hot
    end in ppm/C of the nominal Vref."""
    cold = variant[0] - baseline[0]
    hot  = variant[2] - baseline[2]
    return ((variant[1] - baseline[1]) * 1e6,
            (hot - cold) / nominal / (HOT - COLD) * 1e6)


# ==============================================================================
# Runs
# ==============================================================================

def with_step(deck, step):
    """The deck with the step of its transient set to STEP."""
    edited, count = re.subn(r"^(\s*tran\s+)\S+", rf"\g<1>{step}", deck, flags=re.MULTILINE)
    if count != 1:
        raise WiringError(f"the deck has {count} transients, one expected")
    return edited


def run_variant(folder, name, cells, core):
    """The tempco deck on one copy of the cells' netlist and of the core's
    file, in a folder of its own.

    A leak unit's open emitter can stop one of the twelve transients on a
    time step too small, so a stopped run is run once more with half the
    step, which reaches the same settled Vref."""
    place = os.path.join(folder, name)
    os.makedirs(place, exist_ok=True)
    write_spiceinit(place)
    netlist = os.path.join(place, "cells.spice")
    core_copy = os.path.join(place, os.path.basename(CORE_FILE))
    for path, lines in ((netlist, cells), (core_copy, core)):
        with open(path, "w") as handle:
            handle.write("\n".join(lines) + "\n")
    deck = tempco_deck(place, netlist)
    with open(deck) as handle:
        text = handle.read()
    included = f".include {CORE_FILE}"
    if text.count(included) != 1:
        raise WiringError(f"the tempco deck includes {CORE_FILE} {text.count(included)} times, once expected")
    text = text.replace(included, f".include {core_copy}")

    for attempt, step in enumerate(STEPS):
        with open(deck, "w") as handle:
            handle.write(with_step(text, step))
        try:
            run_ngspice(deck, place)
            return tempco_run(place), attempt
        except (ModelError, MeasureError) as error:
            if attempt == len(STEPS) - 1:
                raise WiringError(f"{name}: {error}")
            # signoff voids a run whose output quotes an ngspice failure, so
            # the first attempt's log is kept and only named here.
            log = os.path.splitext(deck)[0] + ".log"
            kept = os.path.join(place, f"attempt_{attempt + 1}.log")
            shutil.copy(log, kept)
            print(f"# {name}: the run with a {step} step ended early ({kept}), "
                  f"so it ran again with {STEPS[attempt + 1]}", flush=True)


def main(arguments):
    paths_file = arguments[0] if arguments else os.environ.get("WIRING_PATHS", PATHS_FILE)
    entries = read_paths(paths_file)
    folder = os.environ.get("SIGNOFF_DIR")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not folder or not netlist or not os.environ.get("SIGNOFF_HEADER"):
        raise WiringError("SIGNOFF_DIR, SIGNOFF_NETLIST and SIGNOFF_HEADER must be set; run under signoff")
    with open(netlist) as handle:
        cells = without_self_heating(handle.read().splitlines())
    with open(CORE_FILE) as handle:
        core = handle.read().splitlines()
    shutil.copy(paths_file, os.path.join(folder, "paths.json"))

    # The baseline leaves out the block paths and the star's straps; each
    # row adds one, "star" adds the straps as the sign-off simulates them,
    # and "every" adds everything.
    straps = star_straps(core)
    off = {name: STRAP_OFF for name, _, _ in straps}
    core_off = with_straps(core, off)
    variants = {"baseline": (cells, core_off)}
    every = cells
    for entry in entries:
        variants[entry["id"]] = (apply_path(cells, entry), core_off)
        every = apply_path(every, entry)
    for name, identity, ohms in straps:
        if identity in variants:
            raise WiringError(f"strap {name} takes the figure name {identity} of a path")
        variants[identity] = (cells, with_straps(core, dict(off, **{name: ohms})))
    variants["star"] = (cells, core)
    variants["every"] = (every, core)

    jobs = int(os.environ.get("WIRING_JOBS", JOBS))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {name: pool.submit(run_variant, folder, name, *texts)
                   for name, texts in variants.items()}
        results = {name: future.result() for name, future in futures.items()}
    runs = {name: run for name, (run, _) in results.items()}
    again = [name for name, (_, attempt) in results.items() if attempt]

    ends = {name: end_points(*run) for name, run in runs.items()}
    baseline = ends["baseline"]
    nominal = baseline[1]
    rows = [(entry["id"], f"{entry['block']}, {entry['path']}") for entry in entries]
    rows += [(identity, f"{STAR}, {name}") for name, identity, _ in straps]
    total_uv, total_ppm = 0.0, 0.0
    for identity, what in rows:
        uv, ppm = change(baseline, ends[identity], nominal)
        total_uv += uv
        total_ppm += ppm
        print(f"# {what}")
        print(f"{identity}_uv = {uv:.2f}")
        print(f"{identity}_ppm = {ppm:.4f}")
    print(f"sum_uv = {total_uv:.2f}")
    print(f"sum_ppm = {total_ppm:.4f}")
    for name in ("star", "every"):
        uv, ppm = change(baseline, ends[name], nominal)
        print(f"{name}_uv = {uv:.2f}")
        print(f"{name}_ppm = {ppm:.4f}")
    for name in ("baseline", "star", "every"):
        label = "tc_ppm" if name == "baseline" else f"tc_{name}_ppm"
        print(f"{label} = {tempco_figures(*runs[name])['tc_ppm']:.4f}")
    print(f"runs_again = {len(again)}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (WiringError, ModelError, MeasureError) as error:
        print(f"wiring_check: {error}", file=sys.stderr)
        sys.exit(1)
