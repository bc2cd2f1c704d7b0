#!/usr/bin/env python3
# ==============================================================================
# process_mc.py  start-up figures over process and mismatch seeds
# ==============================================================================

import argparse
import csv
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

from measure import (FINAL_SPAN, MeasureError, check_vectors, check_working,  # noqa: E402
                     mean_over, pick, read_vectors, settle_time)

DECK        = os.path.join(ROOT, "benches", "process_mc.sp")
SPICEINIT   = os.path.join("ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
VECTORS     = "process_mc.txt"
TABLE       = "process_mc.csv"
STOP_TIME   = 60e-6
FIRST_SEED  = 1
SEEDS       = 40
JOBS        = 3
FIGURES     = ("vref_v", "settle_us", "vref_peak_v")


def seed_name(seed):
    return f"seed_{seed:02d}"


# ==============================================================================
# Figures of one seed
# ==============================================================================

def seed_figures(folder):
    """Vref at the end, settling time and peak of one run's vectors."""
    path = os.path.join(folder, VECTORS)
    time, vref = pick(read_vectors(path), path, "time", "v(vref)")
    check_vectors(time, vref)
    if time[-1] < STOP_TIME * (1 - 1e-6):
        raise MeasureError(f"{path} ends at {time[-1]:g} s, short of {STOP_TIME:g} s")

    final = mean_over(time, vref, time[-1] - FINAL_SPAN, time[-1])
    check_working(final, path)
    return {
        "vref_v":      final,
        "settle_us":   settle_time(time, vref, final) * 1e6,
        "vref_peak_v": float(np.max(vref)),
    }


def spread(values):
    """Least, greatest, mean and sample sigma of the figures of the seeds."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("no seed was measured")
    return {
        "min":   float(np.min(values)),
        "max":   float(np.max(values)),
        "mean":  float(np.mean(values)),
        "sigma": float(np.std(values, ddof=1)) if values.size > 1 else float("nan"),
        "count": int(values.size),
    }


# ==============================================================================
# Runs
# ==============================================================================

def write_deck(folder, seed):
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(f"* process_mc {seed_name(seed)}\n")
        handle.write(f".option seed={seed}\n")
        handle.write(f".include {DECK}\n")
        handle.write(".end\n")


def run_seed(seed, out, environment):
    """Figures of one seed, or the reason that it has none."""
    folder = os.path.join(out, seed_name(seed))
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    write_deck(folder, seed)

    result = subprocess.run(["ngspice", "-b", "-o", "run.log", "run.sp"], cwd=folder,
                            env=environment, stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        return seed, None, f"ngspice exited with {result.returncode}, see {folder}/run.log"
    try:
        return seed, seed_figures(folder), ""
    except MeasureError as error:
        return seed, None, str(error)


def environment_for(out):
    """ngspice's environment: the kit's start-up file beside the runs."""
    kit_root = os.environ.get("PDK_ROOT")
    if not kit_root:
        raise MeasureError("PDK_ROOT is not set")
    source = os.path.join(kit_root, SPICEINIT)
    if not os.path.isfile(source):
        raise MeasureError(f"no {source}")
    if shutil.which("ngspice") is None:
        raise MeasureError("ngspice is not on the path")

    with open(source) as handle:
        text = handle.read()
    with open(os.path.join(out, ".spiceinit"), "w") as handle:
        handle.write(text.rstrip("\n") + "\nset num_threads=1\n")

    environment = dict(os.environ)
    environment["PDK"] = "ihp-sg13g2"
    environment["SPICE_USERINIT_DIR"] = os.path.abspath(out)
    return environment


# ==============================================================================
# Table and spread
# ==============================================================================

def write_table(path, results):
    with open(path, "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(["seed", *FIGURES, "failure"])
        for seed, figures, failure in results:
            values = [f"{figures[name]:.6g}" for name in FIGURES] if figures else [""] * len(FIGURES)
            table.writerow([seed, *values, failure])


def report(results, out):
    """Writes the table and prints each seed and the spread. Exit status 1
    if any seed has no figures, since the spread then lacks its runs."""
    results = sorted(results)
    path = os.path.join(out, TABLE)
    write_table(path, results)

    measured = [figures for _, figures, _ in results if figures]
    failures = [(seed, failure) for seed, figures, failure in results if not figures]
    print(f"{'seed':8} {'vref_v':>10} {'settle_us':>10} {'vref_peak_v':>12}")
    for seed, figures, failure in results:
        if figures:
            print(f"{seed_name(seed):8} {figures['vref_v']:10.5f} {figures['settle_us']:10.3f} "
                  f"{figures['vref_peak_v']:12.5f}")
        else:
            print(f"{seed_name(seed):8} failed: {failure}")

    print()
    print(f"{'figure':12} {'min':>10} {'max':>10} {'mean':>10} {'sigma':>10} {'count':>6}")
    if measured:
        for name in FIGURES:
            figure = spread([figures[name] for figures in measured])
            print(f"{name:12} {figure['min']:10.5g} {figure['max']:10.5g} {figure['mean']:10.5g} "
                  f"{figure['sigma']:10.3g} {figure['count']:6d}")
    print(f"{len(measured)} of {len(results)} seeds measured, {len(failures)} failed; table in {path}")
    return 1 if failures or not measured else 0


# ==============================================================================
# Command line
# ==============================================================================

def main(arguments):
    parser = argparse.ArgumentParser(description="start-up over process and mismatch seeds")
    parser.add_argument("--seeds", type=int, default=SEEDS, help="seeds from 1 on")
    parser.add_argument("--jobs", type=int, default=JOBS, help="runs at a time")
    parser.add_argument("--out", default=os.path.join("build", "sim", "process_mc"))
    options = parser.parse_args(arguments)
    if options.seeds < 1 or options.jobs < 1:
        parser.error("--seeds and --jobs must be at least 1")

    os.makedirs(options.out, exist_ok=True)
    try:
        environment = environment_for(options.out)
    except MeasureError as error:
        print(f"process_mc.py: {error}", file=sys.stderr)
        return 1

    seeds = range(FIRST_SEED, FIRST_SEED + options.seeds)
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        results = list(pool.map(lambda seed: run_seed(seed, options.out, environment), seeds))
    return report(results, options.out)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
