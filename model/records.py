#!/usr/bin/env python3
# ==============================================================================
# records.py  Vref spread and white noise from the model
# ==============================================================================

import argparse
import csv
import math
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, ROOT)

from model import bench                                           # noqa: E402
from model.vref_model import ModelError, solve_core, spread_from_groups, white_noise  # noqa: E402

# The kit draws the area of every npn13G2 instance with a sigma of 10 %.
UNIT_AREA_SIGMA = 0.10
Q1_UNITS        = 16
Q2_UNITS        = 128

GROUPS_FILE     = os.path.join(ROOT, "model", "mismatch_groups.csv")
RECORD_CELSIUS  = (27, 125)
WHOLE_GROUP     = "every device"


# ==============================================================================
# Inputs
# ==============================================================================

def read_groups(path=GROUPS_FILE):
    """Vref sigma of each group of devices at 27 and 125 C, in volts."""
    try:
        with open(path) as handle:
            rows = [line for line in handle if not line.startswith("#")]
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error.strerror}")
    groups = {}
    for row in csv.DictReader(rows):
        try:
            groups[row["group"]] = (float(row["sigma_27c_mv"]) * 1e-3,
                                    float(row["sigma_125c_mv"]) * 1e-3)
        except (KeyError, TypeError, ValueError):
            raise ModelError(f"{path}: unreadable row {row}")
    if WHOLE_GROUP not in groups or len(groups) < 2:
        raise ModelError(f"{path} lacks the groups")
    return groups


def sample_sigma(values_path, corner, celsius):
    """Sample sigma of the vref_window row at one corner and temperature."""
    try:
        with open(values_path) as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise ModelError(f"cannot read {values_path}: {error.strerror}")
    values = []
    for row in rows:
        if row.get("row") != "vref_window":
            continue
        where = row.get("where", "").split()
        if where[:2] == [corner, f"temp={celsius}"]:
            values.append(float(row["value"]))
    if len(values) < 2:
        raise ModelError(f"{values_path}: fewer than two vref_window samples at {corner}, {celsius} C")
    return float(np.std(values, ddof=1)), len(values)


def read_figures(path):
    """name = number lines of a bench's output."""
    figures = {}
    try:
        with open(path) as handle:
            for line in handle:
                name, equals, value = line.partition("=")
                if equals:
                    try:
                        figures[name.strip()] = float(value)
                    except ValueError:
                        raise ModelError(f"{path}: unreadable line {line.strip()}")
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error.strerror}")
    return figures


# ==============================================================================
# Model records
# ==============================================================================

def operating_point(model_folder, celsius):
    """The bench's fitted point at one temperature, with its mirror and offset."""
    with open(os.path.join(model_folder, "model.csv")) as handle:
        rows = {int(row["temperature_c"]): row for row in csv.DictReader(handle)}
    if celsius not in rows:
        raise ModelError(f"{model_folder}/model.csv has no row at {celsius} C")
    row = rows[celsius]
    terms = dict(mirror_b=float(row["mirror_b"]), mirror_out=float(row["mirror_out"]),
                 offset=float(row["offset_v"]))
    return bench.predict(bench.block_parameters(model_folder, celsius), celsius, **terms)


def bipolar_sigma(point, result):
    """Vref sigma from the area of each diode group, the sum of its units'."""
    sigma = 0.0
    for group, units in (("q1", Q1_UNITS), ("q2", Q2_UNITS)):
        diode = getattr(point, group)
        step = 1e-3
        saturation = diode.saturation
        diode.saturation = saturation * (1 + step)
        moved = solve_core(point)["vref"]
        diode.saturation = saturation
        sensitivity = (moved - result["vref"]) / step
        sigma += (sensitivity * UNIT_AREA_SIGMA / math.sqrt(units)) ** 2
    return math.sqrt(sigma)


def main():
    parser = argparse.ArgumentParser(description="Vref spread and white noise from the model")
    parser.add_argument("run", help="a sign-off run folder holding spec/model/tt and spec/values.csv")
    parser.add_argument("--noise", required=True, help="the noise bench's run folder at tt")
    arguments = parser.parse_args()

    spec = arguments.run if os.path.basename(arguments.run.rstrip("/")) == "spec" \
        else os.path.join(arguments.run, "spec")
    model_folder = os.path.join(spec, "model", "tt")
    groups = read_groups()

    # Spread
    print("Vref sigma at tt (mV)            27 C      125 C")
    modelled, measured = [], []
    for celsius in RECORD_CELSIUS:
        point, result = operating_point(model_folder, celsius)
        modelled.append(bipolar_sigma(point, result))
    print(f"  bipolars, model from the kit  {modelled[0] * 1e3:8.2f} {modelled[1] * 1e3:9.2f}")
    for name, (cold, hot) in groups.items():
        print(f"  {name + ', group run':<30}{cold * 1e3:8.2f} {hot * 1e3:9.2f}")
    parts = [values for name, values in groups.items() if name != WHOLE_GROUP]
    rss = [spread_from_groups(part[index] for part in parts) for index in range(2)]
    print(f"  {'groups, root sum of squares':<30}{rss[0] * 1e3:8.2f} {rss[1] * 1e3:9.2f}")
    for celsius in RECORD_CELSIUS:
        measured.append(sample_sigma(os.path.join(spec, "values.csv"), "tt", celsius))
    print(f"  {'sign-off run, all devices':<30}{measured[0][0] * 1e3:8.2f} {measured[1][0] * 1e3:9.2f}"
          f"   ({measured[0][1]} samples)")

    # Noise
    point, result = operating_point(model_folder, 27)
    densities = white_noise(point, result)
    resistors = sum(densities[name] for name in ("R1", "R2A", "R2B", "R3"))
    diodes = densities["Q1"] + densities["Q2"]
    figures = read_figures(os.path.join(arguments.noise, "spec", "noise", "tt", "post.log"))
    try:
        total_1k = figures["density_1khz_nv"]
        rppd_1k = total_1k * math.sqrt(figures["rppd_share_1khz_pct"] / 100)
    except KeyError as error:
        raise ModelError(f"the noise run printed no {error}")
    print()
    print("Vref noise density at tt, 27 C (nV/sqrt(Hz))")
    for name, density in densities.items():
        print(f"  {name:<30}{math.sqrt(density) * 1e9:8.1f}")
    print(f"  {'resistors, model':<30}{math.sqrt(resistors) * 1e9:8.1f}")
    print(f"  {'resistors, .noise at 1 kHz':<30}{rppd_1k:8.1f}   (estimate from .noise)")
    print(f"  {'diodes, model':<30}{math.sqrt(diodes) * 1e9:8.1f}")
    print(f"  {'all sources, .noise at 1 kHz':<30}{total_1k:8.1f}   (estimate from .noise)")


if __name__ == "__main__":
    try:
        main()
    except ModelError as error:
        print(f"records: {error}", file=sys.stderr)
        sys.exit(1)
