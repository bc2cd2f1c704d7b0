#!/usr/bin/env python3
# ==============================================================================
# bench.py  model of Vref against the transistors at one corner
# ==============================================================================

import csv
import os
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, ROOT)

from measure import MeasureError, read_vectors, tempco_run  # noqa: E402
from model.vref_model import (CorePoint, ModelError, fit_diode,  # noqa: E402
                              solve_core, worst_difference)

# The tempco bench's points, so that model and transistors meet at each one.
TEMPERATURES = (-40, -25, -10, 5, 20, 27, 40, 55, 70, 85, 100, 125)
DIODE_SWEEP  = "0.2u 6u 0.2u"

# Currents within this factor of the loop's own are kept for the final fit.
FIT_WINDOW   = 2.0

# Mirror gate below the supply, and the amplifier's input difference, first
# coarse over any offset that mismatch or a fault could give, then fine
GATE_SWEEP   = (2.3, 0.5, 0.002)
COARSE_INPUT = (50e-3, 100e-6)
FINE_INPUT   = (400e-6, 1e-6)

OSDI_MODELS  = ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")


# ==============================================================================
# Decks and ngspice
# ==============================================================================

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise ModelError(f"{name} is not set; the bench runs under signoff")
    return value


def write_spiceinit(folder):
    """ngspice reads .spiceinit from its working folder. One thread a run."""
    osdi = os.path.join(environment("PDK_ROOT"), "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {os.path.join(osdi, name)}" for name in OSDI_MODELS]
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def includes(netlist=None):
    return (f".include {environment('SIGNOFF_HEADER')}\n"
            f".include {netlist or environment('SIGNOFF_NETLIST')}")


def block_deck(name, folder, control="", output=None):
    with open(os.path.join(ROOT, "model", "decks", f"{name}.sp")) as handle:
        text = handle.read()
    text = text.replace("@includes", includes())
    text = text.replace("@core", f".include {ROOT}/spice/bgr_core.spice")
    text = text.replace("@temperatures", " ".join(str(t) for t in TEMPERATURES))
    text = text.replace("@sweep", DIODE_SWEEP)
    text = text.replace("@control", control)
    path = os.path.join(folder, f"{output or name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def tempco_deck(folder, netlist=None):
    """The tempco bench itself, with the corner's models and its cells, or
    those of another NETLIST."""
    with open(os.path.join(ROOT, "benches", "tempco.sp")) as handle:
        lines = handle.read().splitlines()
    body = [line.replace(".include spice/", f".include {ROOT}/spice/") for line in lines[1:]]
    path = os.path.join(folder, "whole.sp")
    with open(path, "w") as handle:
        handle.write("\n".join([lines[0], includes(netlist)] + body) + "\n")
    return path


def check_log(text, deck):
    """An ngspice log whose analysis stopped or failed, as ngspice words it."""
    for line in text.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "simulation interrupted" in lowered \
                or "simulation(s) aborted" in lowered or "timestep too small" in lowered:
            raise ModelError(f"{deck}: {line.strip()}")


def run_ngspice(deck, folder):
    log = os.path.splitext(deck)[0] + ".log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder,
                                stdout=handle, stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read()
    if result.returncode != 0:
        raise ModelError(f"ngspice ended with {result.returncode} on {deck}, see {log}")
    check_log(text, deck)


def columns(path, count):
    """The first COUNT columns of a wrdata file, the scale first."""
    try:
        vectors = read_vectors(path)
    except MeasureError as error:
        raise ModelError(str(error))
    names = list(vectors)
    if len(names) < count:
        raise ModelError(f"{path} has {len(names)} vectors, {count} expected")
    return [np.real(np.asarray(vectors[name], dtype=complex)) for name in names[:count]]


def simulated_tempco(folder):
    """Temperatures and Vref of the whole IP's tempco run, refused where a
    run stopped before its stop time."""
    try:
        return tempco_run(folder)
    except MeasureError as error:
        raise ModelError(str(error))


# ==============================================================================
# Block parameters at one temperature
# ==============================================================================

def interpolator(voltages, values):
    voltages = np.asarray(voltages)
    values   = np.asarray(values)
    order    = np.argsort(voltages)
    voltages, values = voltages[order], values[order]

    def at(voltage):
        if not voltages[0] - 0.05 <= voltage <= voltages[-1] + 0.05:
            raise ModelError(f"{voltage:.3f} V lies outside the block sweep")
        return float(np.interp(voltage, voltages, values))
    return at


def block_parameters(folder, celsius):
    """Diode groups, strings and leak at one temperature, from the block runs."""
    leak_v, leak_i = columns(os.path.join(folder, f"leak_{celsius}"), 2)
    leak = interpolator(leak_v, leak_i)

    # The forced current feeds the group and the leak units beside it, and
    # every node carries the leak of 128 collectors.
    diodes = {}
    for group in ("q1", "q2"):
        forced, vbe = columns(os.path.join(folder, f"{group}_{celsius}"), 2)
        emitter = forced - np.array([leak(v) for v in vbe])
        diodes[group] = (emitter, vbe)

    node_v, r2a, r2b, r3 = columns(os.path.join(folder, f"strings_{celsius}"), 4)
    ptat_v, r1 = columns(os.path.join(folder, f"r1_{celsius}"), 2)
    return {
        "diodes": diodes,
        "leak":   leak,
        "r1":     interpolator(ptat_v, r1),
        "r2a":    interpolator(node_v, r2a),
        "r2b":    interpolator(node_v, r2b),
        "r3":     interpolator(node_v, r3),
    }


def fitted_point(parameters, celsius, window=None, **terms):
    """A CorePoint whose diode groups are fitted near the given currents."""
    groups = {}
    for group, (current, vbe) in parameters["diodes"].items():
        keep = np.ones(current.shape, dtype=bool)
        if window is not None:
            centre = window[group]
            keep = (current > centre / FIT_WINDOW) & (current < centre * FIT_WINDOW)
        groups[group] = fit_diode(current[keep], vbe[keep], celsius)

    return CorePoint(celsius=celsius, q1=groups["q1"], q2=groups["q2"],
                     r1=parameters["r1"], r2a=parameters["r2a"],
                     r2b=parameters["r2b"], r3=parameters["r3"],
                     leak=parameters["leak"], **terms)


def predict(parameters, celsius, **terms):
    """Vref of the model, with NF and IS fitted at the currents the loop sets.
    TERMS are the mirror ratios and the offset of CorePoint."""
    first = solve_core(fitted_point(parameters, celsius, **terms))
    window = {"q1": first["i_q1"], "q2": first["i_q2"]}
    point = fitted_point(parameters, celsius, window, **terms)
    return point, solve_core(point)


# ==============================================================================
# Mirror ratios and amplifier offset
# ==============================================================================

def hold_nodes(celsius, result):
    return [f"option temp={celsius}",
            f"alter vva dc={result['va']:.6f}",
            f"alter vvb dc={result['vb']:.6f}",
            f"alter vvref dc={result['vref']:.6f}",
            f"alter vcommon dc={result['va']:.6f}"]


def mirror_control(results, supply):
    low, high, step = supply - GATE_SWEEP[0], supply - GATE_SWEEP[1], GATE_SWEEP[2]
    lines = []
    for celsius, result in results.items():
        lines += hold_nodes(celsius, result)
        lines += [f"dc vgate {low:.4f} {high:.4f} {step}",
                  "let i_a = i(vva)", "let i_b = i(vvb)", "let i_out = i(vvref)",
                  f"wrdata mirror_{celsius} i_a i_b i_out"]
    return "\n".join(lines)


def amplifier_control(results, gates, centres, sweep, name):
    span, step = sweep
    lines = []
    for celsius, result in results.items():
        low, high = centres[celsius] - span, centres[celsius] + span
        lines += hold_nodes(celsius, result)
        lines += [f"alter vgate dc={gates[celsius]:.6f}",
                  f"dc vdiff {low:.7f} {high:.7f} {step}",
                  "let out_v = v(out)",
                  f"wrdata {name}_{celsius} out_v"]
    return "\n".join(lines)


def crossing(x, y, level, what):
    """X where Y, rising or falling through the sweep, meets LEVEL."""
    above = np.asarray(y) > level
    changes = np.nonzero(above[1:] != above[:-1])[0]
    if changes.size != 1:
        raise ModelError(f"{what}: {changes.size} crossings of {level:.6g} in the sweep, one expected")
    index = changes[0]
    fraction = (level - y[index]) / (y[index + 1] - y[index])
    return float(x[index] + fraction * (x[index + 1] - x[index]))


def mirror_terms(folder, celsius, branch_current):
    """Gate voltage and branch ratios where branch A carries the loop's current."""
    gate, i_a, i_b, i_out = columns(os.path.join(folder, f"mirror_{celsius}"), 4)
    if np.any(np.diff(gate) <= 0):
        raise ModelError(f"mirror at {celsius} C: the gate sweep does not rise")
    where = crossing(gate, i_a, branch_current, f"mirror at {celsius} C")
    ratio_b   = np.interp(where, gate, i_b / i_a)
    ratio_out = np.interp(where, gate, i_out / i_a)
    return where, float(ratio_b), float(ratio_out)


def input_difference(folder, name, celsius, gate):
    """VB - VA at which the amplifier's output stands at the mirror's gate."""
    difference, out = columns(os.path.join(folder, f"{name}_{celsius}"), 2)
    return crossing(difference, out, gate, f"amplifier at {celsius} C")


# ==============================================================================
# Bench
# ==============================================================================

def predicted(folder):
    """The model's prediction at each temperature, from the block runs alone,
    as (temperature, CorePoint, solution) rows."""
    for name in ("qarray", "rarray"):
        run_ngspice(block_deck(name, folder), folder)

    # First pass with an ideal mirror and amplifier, for the node voltages
    parameters = {celsius: block_parameters(folder, celsius) for celsius in TEMPERATURES}
    first = {celsius: predict(parameters[celsius], celsius)[1] for celsius in TEMPERATURES}

    supply = float(environment("SIGNOFF_VDD"))
    run_ngspice(block_deck("mirror", folder, mirror_control(first, supply), "mirror_run"), folder)
    terms = {celsius: mirror_terms(folder, celsius, first[celsius]["i_a"])
             for celsius in TEMPERATURES}
    gates = {celsius: terms[celsius][0] for celsius in TEMPERATURES}

    centres = dict.fromkeys(TEMPERATURES, 0.0)
    for name, sweep in (("coarse", COARSE_INPUT), ("amplifier", FINE_INPUT)):
        control = amplifier_control(first, gates, centres, sweep, name)
        run_ngspice(block_deck("mirror", folder, control, f"{name}_run"), folder)
        centres = {celsius: input_difference(folder, name, celsius, gates[celsius])
                   for celsius in TEMPERATURES}

    rows = []
    for celsius in TEMPERATURES:
        _, ratio_b, ratio_out = terms[celsius]
        point, result = predict(parameters[celsius], celsius, mirror_b=ratio_b,
                                mirror_out=ratio_out, offset=-centres[celsius])
        rows.append((celsius, point, result))
    return rows


def write_table(path, rows, simulated):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["temperature_c", "vref_sim_v", "vref_model_v", "nf_q1", "nf_q2",
                         "mirror_b", "mirror_out", "offset_v",
                         "va_v", "vptat_v", "i_q1_a", "i_q2_a", "i_a_a"])
        for (celsius, point, result), vref_sim in zip(rows, simulated):
            writer.writerow([celsius, f"{vref_sim:.7f}", f"{result['vref']:.7f}",
                             f"{point.q1.nf:.5f}", f"{point.q2.nf:.5f}",
                             f"{point.mirror_b:.9f}", f"{point.mirror_out:.9f}",
                             f"{point.offset:.4e}",
                             f"{result['va']:.6f}", f"{result['vptat']:.6f}",
                             f"{result['i_q1']:.5e}", f"{result['i_q2']:.5e}",
                             f"{result['i_a']:.5e}"])


def main(arguments):
    """With no argument, the model against the whole IP's tempco run; with
    'prediction', the model's own Vref at 27 C from the block runs alone."""
    if arguments not in ([], ["prediction"]):
        raise ModelError("usage: bench.py [prediction]")
    folder = environment("SIGNOFF_DIR")
    write_spiceinit(folder)

    rows = predicted(folder)
    nominal = TEMPERATURES.index(27)
    if arguments:
        print(f"vref_v = {rows[nominal][2]['vref']:.6f}")
        return

    run_ngspice(tempco_deck(folder), folder)
    sim_t, sim_vref = simulated_tempco(folder)
    if [int(round(t)) for t in sim_t] != list(TEMPERATURES):
        raise ModelError("the tempco run's temperatures differ from the model's")

    error, index = worst_difference(sim_vref, [result["vref"] for _, _, result in rows])
    write_table(os.path.join(folder, "model.csv"), rows, sim_vref)
    print(f"# worst difference at {TEMPERATURES[index]} C")
    print(f"error_mv = {error * 1e3:.4f}")
    print(f"vref_v = {rows[nominal][2]['vref']:.6f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
