#!/usr/bin/env python3
# ==============================================================================
# measure.py  figures from the benches' vectors
# ==============================================================================

import os
import sys

import numpy as np

TEMPERATURES_NEEDED = (-40.0, 27.0, 125.0)
NOMINAL_CELSIUS     = 27.0

SETTLE_TOLERANCE    = 0.01
FINAL_SPAN          = 2e-6
SUPPLY_SPAN         = 5e-6

PSRR_FREQUENCIES    = {"psrr_1k_db": 1e3, "psrr_100k_db": 100e3}

# wrdata prints nine digits, so the last time point can read this much short
# of the stop time that the deck wrote.
STOP_TOLERANCE      = 1e-6

# An operating point outside this Vref window is the start-up's other state,
# whose small-signal figures mean nothing.
WORKING_VREF        = (0.5, 0.7)

# The times are set by the code sequence of testmode.sp: each code is read
# 0.1 us before the next edge of the pins.
TESTMODE_SAMPLES = {
    "err_vbe_mv":  (18.9e-6, "v(xdut.xtop.va)"),
    "err_ptat_mv": (25.9e-6, "v(xdut.xtop.vptat)"),
    "err_vref_mv": (32.9e-6, "v(vref)"),
}

# output noise
NOISE_DENSITIES = {"density_10hz_nv": 10.0, "density_1khz_nv": 1e3, "density_100khz_nv": 100e3}
NOISE_BAND      = (10.0, 100e3)
NOISE_SPOT      = 1e3
NOISE_AGREEMENT = 0.01
RPPD_MODEL      = "res_rppd"

# Each loop's gain is read at the start of the loops bench's sweep.
GAIN_FREQUENCY = 100.0

BOOSTERS = ("a", "b", "out")

LOOPS = {
    "error":     ["error"],
    "boost_a":   ["boost_a"],
    "boost_b":   ["boost_b"],
    "boost_out": ["boost_out"],
    "buffer":    ["buffer_vbe", "buffer_ptat", "buffer_vref"],
}


class MeasureError(Exception):
    pass


class NoCrossover(MeasureError):
    """A loop whose gain never rises above 1, which has no phase margin."""


# ==============================================================================
# Reading wrdata files
# ==============================================================================

def read_vectors(path):
    """Vectors of a file that ngspice's wrdata wrote with wr_singlescale and
    wr_vecnames, by name. A complex vector fills two columns of the same name."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")
    if not lines:
        raise MeasureError(f"{path} is empty")

    header = lines[0]
    rows   = lines[1:]
    if not rows:
        raise MeasureError(f"{path} holds no data rows")

    # columns of each name
    columns = {}
    for index, name in enumerate(header):
        columns.setdefault(name, []).append(index)
    for name, indices in columns.items():
        if len(indices) > 2 or indices != list(range(indices[0], indices[0] + len(indices))):
            raise MeasureError(f"{path}: column {name} is repeated out of place")

    # numbers
    table = np.empty((len(rows), len(header)))
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise MeasureError(f"{path} line {number}: {len(row)} fields, the header has {len(header)}")
        try:
            table[number - 2] = [float(field) for field in row]
        except ValueError:
            raise MeasureError(f"{path} line {number}: not a number in {' '.join(row)}")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds a value that is not finite")

    vectors = {}
    for name, indices in columns.items():
        if len(indices) == 2:
            vectors[name] = table[:, indices[0]] + 1j * table[:, indices[1]]
        else:
            vectors[name] = table[:, indices[0]]
    return vectors


def read_number(path):
    """The one number of a file that the deck wrote with echo."""
    try:
        with open(path) as handle:
            fields = handle.read().split()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")
    if len(fields) != 1:
        raise MeasureError(f"{path} holds {len(fields)} fields, not one number")
    try:
        value = float(fields[0])
    except ValueError:
        raise MeasureError(f"{path}: not a number: {fields[0]}")
    if not np.isfinite(value):
        raise MeasureError(f"{path} holds a value that is not finite")
    return value


def read_raw(path):
    """Variable names and values of an ASCII raw file of real vectors, the
    values as an array of one row per variable. Names may hold spaces and
    repeat (PSP has two sources named flicker), so they are kept as a list."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")

    # header
    header = {}
    number = 0
    while number < len(lines) and lines[number] != "Variables:":
        key, colon, value = lines[number].partition(":")
        if colon:
            header[key] = value.strip()
        number += 1
    try:
        count  = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path} is not an ASCII raw file with its counts")
    if header.get("Flags") != "real":
        raise MeasureError(f"{path}: flags {header.get('Flags')!r}, not real")
    if count < 1 or points < 1:
        raise MeasureError(f"{path} holds {count} variables of {points} points")

    # variables
    names = []
    for index in range(count):
        number += 1
        fields = lines[number].split("\t") if number < len(lines) else []
        if len(fields) < 3 or fields[1].strip() != str(index):
            raise MeasureError(f"{path} line {number + 1}: not variable {index}")
        names.append(fields[2])
    number += 1
    if number >= len(lines) or lines[number] != "Values:":
        raise MeasureError(f"{path} line {number + 1}: no Values: after the variables")

    # values, each point opening with its index
    values = np.empty((count, points))
    for point in range(points):
        for index in range(count):
            number += 1
            fields = lines[number].split("\t") if number < len(lines) else []
            if len(fields) != 2 or (index == 0) != (fields[0].strip() == str(point)):
                raise MeasureError(f"{path} line {number + 1}: not value {index} of point {point}")
            try:
                values[index, point] = float(fields[1])
            except ValueError:
                raise MeasureError(f"{path} line {number + 1}: not a number: {fields[1]}")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{path} holds a value that is not finite")
    return names, values


def read_listing(path):
    """Model or value of each device in ngspice's expanded listing, by name.
    It is the last field before the first parameter."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")

    devices = {}
    for line in lines:
        number, colon, card = line.partition(" : ")
        if not colon or not number.strip().isdigit():
            continue
        fields = card.split()
        if not fields or fields[0][0] in ".*":
            continue
        before = []
        for field in fields[1:]:
            if "=" in field:
                break
            before.append(field)
        if not before:
            raise MeasureError(f"{path}: device {fields[0]} has no nodes or model")
        devices[fields[0].lower()] = before[-1].lower()
    if not devices:
        raise MeasureError(f"{path} lists no device")
    return devices


def check_working(vref, what):
    low, high = WORKING_VREF
    if not low <= vref <= high:
        raise MeasureError(f"{what}: Vref is {vref:.4g} V, outside {low:g} to {high:g} V, "
                           f"so it is not the working state")


def check_finished(end, stop, what):
    """A transient that stopped early, on a time step too small for one, has
    not reached the state that its figures describe."""
    if not stop > 0:
        raise MeasureError(f"{what}: the stop time is {stop:.6g} s")
    if end < stop * (1 - STOP_TOLERANCE):
        raise MeasureError(f"{what} ended at {end:.6g} s, before its stop time of {stop:.6g} s")


def pick(vectors, path, *names):
    missing = [name for name in names if name not in vectors]
    if missing:
        raise MeasureError(f"{path} has no vector {', '.join(missing)}")
    return [vectors[name] for name in names]


def check_scale(scale, what):
    if np.iscomplexobj(scale):
        raise MeasureError(f"{what} is complex")
    if len(scale) < 2:
        raise MeasureError(f"{what} has fewer than two points")
    if not np.all(np.diff(scale) > 0):
        raise MeasureError(f"{what} is not strictly increasing")


def check_vectors(scale, *vectors):
    for vector in (scale, *vectors):
        if len(vector) != len(scale):
            raise MeasureError(f"vectors of {len(vector)} and {len(scale)} points")
        if not np.all(np.isfinite(vector)):
            raise MeasureError("a vector holds a value that is not finite")
    check_scale(scale, "the scale")


# ==============================================================================
# Waveform figures
# ==============================================================================

def value_at(scale, values, point):
    check_scale(scale, "the scale")
    if not scale[0] <= point <= scale[-1]:
        raise MeasureError(f"{point:g} lies outside the scale, {scale[0]:g} to {scale[-1]:g}")
    return float(np.interp(point, scale, values))


def mean_over(time, values, start, stop):
    """Time-weighted mean from start to stop, as ngspice's meas avg."""
    check_scale(time, "time")
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"{start:g} to {stop:g} s lies outside the run, {time[0]:g} to {time[-1]:g} s")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    levels = np.interp(points, time, values)
    return float(np.sum((levels[1:] + levels[:-1]) / 2 * np.diff(points)) / (stop - start))


def settle_time(time, values, final, tolerance=SETTLE_TOLERANCE):
    """Time at which values last enter the band of tolerance about final, for
    good. The last exit is interpolated between the two samples about it."""
    check_scale(time, "time")
    band    = tolerance * abs(final)
    outside = np.abs(values - final) > band
    if not outside.any():
        return float(time[0])
    last = int(np.flatnonzero(outside)[-1])
    if last == len(time) - 1:
        raise MeasureError("the signal is outside the band at the end of the run")

    edge = final + band if values[last] > final else final - band
    fraction = (edge - values[last]) / (values[last + 1] - values[last])
    return float(time[last] + fraction * (time[last + 1] - time[last]))


# ==============================================================================
# Frequency figures
# ==============================================================================

def loop_gain(vdriver, vload, iprobe):
    """Tian's double injection: T from the voltage and the current injection."""
    with np.errstate(divide="ignore", invalid="ignore"):
        tv   = -vdriver / vload
        ti   = (1 + iprobe) / (-iprobe)
        gain = (tv * ti - 1) / (tv + ti + 2)
    if not np.all(np.isfinite(gain)):
        raise MeasureError("the loop gain is not finite at every frequency")
    return gain


def phase_margin(frequency, gain):
    """Phase margin in degrees and crossover frequency, at the first fall of
    |T| through 1. The phase is unwrapped from the lowest frequency."""
    check_scale(frequency, "frequency")
    if np.any(frequency <= 0):
        raise MeasureError("frequency is not positive")
    magnitude = np.abs(gain)
    if not magnitude[0] > 1:
        raise NoCrossover(f"|T| at the lowest frequency is {magnitude[0]:.4g}, not above 1")
    if not gain[0].real > 0:
        raise MeasureError(f"T at the lowest frequency is {gain[0]:.4g}, so the loop's "
                           "feedback is positive there")
    below = np.flatnonzero(magnitude < 1)
    if below.size == 0:
        raise MeasureError(f"|T| never falls to 1 up to {frequency[-1]:.4g} Hz")

    # log frequency, log magnitude
    k = int(below[0])
    logf  = np.log10(frequency[k - 1:k + 1])
    logm  = np.log10(magnitude[k - 1:k + 1])
    phase = np.degrees(np.unwrap(np.angle(gain)))[k - 1:k + 1]
    fraction  = logm[0] / (logm[0] - logm[1])
    crossover = 10 ** (logf[0] + fraction * (logf[1] - logf[0]))
    return float(180 + phase[0] + fraction * (phase[1] - phase[0])), float(crossover)


def gain_db_at(frequency, response, point):
    check_scale(frequency, "frequency")
    if np.any(frequency <= 0):
        raise MeasureError("frequency is not positive")
    with np.errstate(divide="ignore"):
        decibels = 20 * np.log10(np.abs(response))
    if not np.all(np.isfinite(decibels)):
        raise MeasureError("the response is zero at some frequency")
    return value_at(np.log10(frequency), decibels, np.log10(point))


def band_power(frequency, density):
    """Integral of a power density over the whole scale, each step taken as a
    power law, as ngspice integrates its noise."""
    check_scale(frequency, "frequency")
    if np.any(frequency <= 0) or np.any(density <= 0):
        raise MeasureError("frequency or noise density is not positive")
    ratio    = frequency[1:] / frequency[:-1]
    exponent = np.log(density[1:] / density[:-1]) / np.log(ratio)
    start    = density[:-1] * frequency[:-1]
    with np.errstate(divide="ignore", invalid="ignore"):
        steps = np.where(np.isclose(exponent, -1, rtol=0, atol=1e-9),
                         start * np.log(ratio),
                         start * (ratio ** (exponent + 1) - 1) / (exponent + 1))
    return float(np.sum(steps))


def owner(source, devices):
    """The longest device name that a noise source's name opens with, before
    an underscore, or None."""
    cut = len(source)
    while True:
        cut = source.rfind("_", 0, cut)
        if cut < 0:
            return None
        if source[:cut] in devices:
            return source[:cut]


def noise_by_device(names, powers, devices, prefix, total_name):
    """Output noise power of each device, summed over its sources, and the
    total. ngspice's own sum for a device is wrong for OSDI devices, so it is
    left out and the sources must add up to the total instead."""
    total     = None
    by_device = {}
    for name, power in zip(names, powers):
        if name == total_name:
            total = float(power)
            continue
        if not name.startswith(prefix):
            continue
        source = name[len(prefix):]
        if source in devices:
            continue
        device = owner(source, devices)
        if device is None:
            raise MeasureError(f"noise source {source} belongs to no listed device")
        if power < 0:
            raise MeasureError(f"noise source {source} has negative power, {power:.4g}")
        by_device[device] = by_device.get(device, 0.0) + float(power)

    if total is None:
        raise MeasureError(f"no {total_name}")
    if not total > 0:
        raise MeasureError(f"{total_name} is {total:.4g}, not positive")
    added = sum(by_device.values())
    if abs(added - total) > NOISE_AGREEMENT * total:
        raise MeasureError(f"the sources add up to {added:.6g}, the total is {total:.6g}")
    return total, by_device


def share_pct(total, by_device, picked):
    """Share of the total from the picked devices, every one of which must
    have noise sources."""
    if not picked:
        raise MeasureError("no device to take the share of")
    silent = [device for device in picked if device not in by_device]
    if silent:
        raise MeasureError(f"{len(silent)} devices have no noise source, {silent[0]} first")
    return sum(by_device[device] for device in picked) / total * 100


# ==============================================================================
# Figures of each bench
# ==============================================================================

def op_figures(time, vref, isupply, stop):
    check_vectors(time, vref, isupply)
    check_finished(time[-1], stop, "the op run")
    return {
        "vref_v": float(vref[-1]),
        "idd_ua": -mean_over(time, isupply, time[-1] - SUPPLY_SPAN, time[-1]) * 1e6,
    }


def tempco_figures(celsius, vref):
    check_vectors(celsius, vref)
    missing = [t for t in TEMPERATURES_NEEDED if not np.any(np.isclose(celsius, t))]
    if missing:
        raise MeasureError(f"no point at {', '.join(f'{t:g}' for t in missing)} C")
    nominal = float(vref[np.flatnonzero(np.isclose(celsius, NOMINAL_CELSIUS))[0]])
    if nominal <= 0:
        raise MeasureError(f"Vref at {NOMINAL_CELSIUS:g} C is {nominal:g} V")
    lowest, highest = float(np.min(vref)), float(np.max(vref))
    span = float(np.max(celsius) - np.min(celsius))
    return {
        "tc_ppm":     (highest - lowest) / nominal / span * 1e6,
        "vref_min_v": lowest,
        "vref_max_v": highest,
    }


def startup_figures(time, vref, stop):
    check_vectors(time, vref)
    check_finished(time[-1], stop, "the start-up run")
    final = mean_over(time, vref, time[-1] - FINAL_SPAN, time[-1])
    check_working(final, "start-up")
    return {
        "settle_us":   settle_time(time, vref, final) * 1e6,
        "vref_peak_v": float(np.max(vref)),
    }


def loops_figures(runs, report=None):
    """runs maps each run's name to (frequency, vdriver, vload, iprobe, vref_op).
    A loop measured in several runs, with several test codes, takes its worst.
    Every loop gives its gain at the lowest frequency. A loop whose gain never
    rises above 1 has no margin, so its margin and crossover are left out and
    REPORT, if given, is told why."""
    figures = {}
    for loop, names in LOOPS.items():
        results, gains, missing = [], [], []
        for name in names:
            if name not in runs:
                raise MeasureError(f"no run {name}")
            frequency, vdriver, vload, iprobe, vref_op = runs[name]
            try:
                check_working(vref_op, f"loop {name}")
                check_vectors(frequency, vdriver, vload, iprobe)
                gain = loop_gain(vdriver, vload, iprobe)
                if not np.isclose(frequency[0], GAIN_FREQUENCY, rtol=0.01):
                    raise MeasureError(f"the sweep starts at {frequency[0]:.4g} Hz, "
                                       f"not at {GAIN_FREQUENCY:g} Hz")
                gains.append(20 * np.log10(np.abs(gain[0])))
                results.append(phase_margin(frequency, gain))
            except NoCrossover as error:
                missing.append(f"loop {name}: {error}")
            except MeasureError as error:
                raise MeasureError(f"loop {name}: {error}")
        figures[f"gain_{loop}_db"] = min(gains)
        if missing:
            if report is not None:
                report("; ".join(missing) + ", so no margin is printed for it")
            continue
        margin, crossover = min(results)
        figures[f"pm_{loop}_deg"] = margin
        figures[f"fc_{loop}_mhz"] = crossover / 1e6
    return figures


def boost_figures(runs):
    """runs maps each booster to (frequency, vdriver, vload, iprobe) from one
    operating point. Each booster's loop gain in dB at the
    sweep's first frequency, which must be GAIN_FREQUENCY. A gain above unity
    with positive feedback is refused; a loop that is lost reads low."""
    figures = {}
    for name in BOOSTERS:
        if name not in runs:
            raise MeasureError(f"no run of booster {name}")
        frequency, vdriver, vload, iprobe = runs[name]
        try:
            check_vectors(frequency, vdriver, vload, iprobe)
            if not np.isclose(frequency[0], GAIN_FREQUENCY, rtol=0.01):
                raise MeasureError(f"the sweep starts at {frequency[0]:.4g} Hz, "
                                   f"not at {GAIN_FREQUENCY:g} Hz")
            gain = loop_gain(vdriver, vload, iprobe)[0]
        except MeasureError as error:
            raise MeasureError(f"booster {name}: {error}")
        if abs(gain) > 1 and not gain.real > 0:
            raise MeasureError(f"booster {name}: T at {GAIN_FREQUENCY:g} Hz is {gain:.4g}, "
                               "so the loop's feedback is positive there")
        figures[f"gain_{name}_db"] = 20 * np.log10(abs(gain))
    return figures


def psrr_figures(frequency, vref, vref_op):
    check_working(vref_op, "psrr")
    check_vectors(frequency, vref)
    return {name: -gain_db_at(frequency, vref, point) for name, point in PSRR_FREQUENCIES.items()}


def noise_figures(frequency, density, vref_op):
    """Spot densities in nV/sqrt(Hz) and the integral over the band in uV rms
    from the output noise power density in V^2/Hz."""
    check_working(vref_op, "noise")
    check_vectors(frequency, density)
    low, high = NOISE_BAND
    if not (np.isclose(frequency[0], low, rtol=1e-6) and np.isclose(frequency[-1], high, rtol=1e-6)):
        raise MeasureError(f"the spectrum runs from {frequency[0]:g} to {frequency[-1]:g} Hz, "
                           f"not {low:g} to {high:g} Hz")
    integrated = band_power(frequency, density)
    figures = {name: np.sqrt(10 ** value_at(np.log10(frequency), np.log10(density), np.log10(point))) * 1e9
               for name, point in NOISE_DENSITIES.items()}
    figures["integrated_uv"] = np.sqrt(integrated) * 1e6
    figures["vref_op_v"] = vref_op
    return figures


def testmode_figures(time, pad, nodes, stop):
    check_vectors(time, pad, *nodes.values())
    check_finished(time[-1], stop, "the test-mode run")
    figures = {}
    for name, (point, node) in TESTMODE_SAMPLES.items():
        check_working(value_at(time, nodes["v(vref)"], point), f"test mode at {point * 1e6:g} us")
        figures[name] = abs(value_at(time, pad, point) - value_at(time, nodes[node], point)) * 1e3
    return figures


# ==============================================================================
# Files of each bench
# ==============================================================================

def stop_time(folder, bench):
    """The stop time that the deck wrote beside its vectors."""
    return read_number(os.path.join(folder, f"{bench}_stop.txt"))


def measure_op(folder):
    path = os.path.join(folder, "op.txt")
    vectors = pick(read_vectors(path), path, "time", "v(vref)", "i(vsupply)")
    return op_figures(*vectors, stop_time(folder, "op"))


def tempco_run(folder):
    """Temperatures and Vref of the tempco deck's runs, each of which must
    have reached the stop time."""
    path = os.path.join(folder, "tempco.txt")
    celsius, vref, end = pick(read_vectors(path), path, "temperature", "vref", "end")
    check_vectors(celsius, end)
    stop = stop_time(folder, "tempco")
    for point, finished in zip(celsius, end):
        check_finished(finished, stop, f"the tempco run at {point:g} C")
    return celsius, vref


def measure_tempco(folder):
    return tempco_figures(*tempco_run(folder))


def measure_startup(folder):
    path = os.path.join(folder, "startup.txt")
    vectors = pick(read_vectors(path), path, "time", "v(vref)")
    return startup_figures(*vectors, stop_time(folder, "startup"))


def measure_loops(folder):
    runs = {}
    for names in LOOPS.values():
        for name in names:
            path = os.path.join(folder, f"loop_{name}.txt")
            vectors = pick(read_vectors(path), path, "frequency", "vdriver", "vload", "iprobe")
            runs[name] = (*vectors, read_number(os.path.join(folder, f"loop_{name}_op.txt")))
    return loops_figures(runs, report=lambda text: print(f"measure.py loops: {text}", file=sys.stderr))


def measure_boost(folder):
    check_working(read_number(os.path.join(folder, "boost_op.txt")), "boost")
    runs = {}
    for name in BOOSTERS:
        path = os.path.join(folder, f"boost_{name}.txt")
        runs[name] = pick(read_vectors(path), path, "frequency", "vdriver", "vload", "iprobe")
    return boost_figures(runs)


def measure_psrr(folder):
    path = os.path.join(folder, "psrr.txt")
    frequency, vref = pick(read_vectors(path), path, "frequency", "v(vref)")
    return psrr_figures(frequency, vref, read_number(os.path.join(folder, "psrr_op.txt")))


def measure_testmode(folder):
    path    = os.path.join(folder, "testmode.txt")
    vectors = read_vectors(path)
    names   = [node for _, node in TESTMODE_SAMPLES.values()]
    time, pad, *nodes = pick(vectors, path, "time", "v(pad)", *names)
    return testmode_figures(time, pad, dict(zip(names, nodes)), stop_time(folder, "testmode"))


def one_point(path, frequency=None):
    names, values = read_raw(path)
    if values.shape[1] != 1:
        raise MeasureError(f"{path} holds {values.shape[1]} points, not one")
    values = values[:, 0]
    if frequency is not None:
        found = [value for name, value in zip(names, values) if name == "frequency"]
        if len(found) != 1 or not np.isclose(found[0], frequency, rtol=1e-6):
            raise MeasureError(f"{path} is not at {frequency:g} Hz")
    return names, values


def measure_noise(folder):
    path = os.path.join(folder, "noise.txt")
    frequency, density = pick(read_vectors(path), path, "frequency", "onoise_spectrum")
    figures = noise_figures(frequency, density, read_number(os.path.join(folder, "noise_op.txt")))

    devices = read_listing(os.path.join(folder, "noise_listing.txt"))
    rppd    = [device for device, model in devices.items() if model.split(":")[-1] == RPPD_MODEL]

    # band, against the spectrum's own integral
    names, powers = one_point(os.path.join(folder, "noise_sources.raw"))
    total, by_device = noise_by_device(names, powers, devices, "onoise_total_", "onoise_total")
    integrated = (figures["integrated_uv"] * 1e-6) ** 2
    if abs(total - integrated) > NOISE_AGREEMENT * total:
        raise MeasureError(f"ngspice integrates {total:.6g} V^2, the spectrum {integrated:.6g} V^2")
    figures["rppd_share_pct"] = share_pct(total, by_device, rppd)

    # spot, against the spectrum at the same frequency
    names, powers = one_point(os.path.join(folder, "noise_sources_1khz.raw"), NOISE_SPOT)
    total, by_device = noise_by_device(names, powers, devices, "onoise_", "onoise_spectrum")
    spot = (figures["density_1khz_nv"] * 1e-9) ** 2
    if abs(total - spot) > NOISE_AGREEMENT * total:
        raise MeasureError(f"the 1 kHz run gives {total:.6g} V^2/Hz, the spectrum {spot:.6g} V^2/Hz")
    figures["rppd_share_1khz_pct"] = share_pct(total, by_device, rppd)
    return figures


KINDS = {
    "op":       measure_op,
    "tempco":   measure_tempco,
    "startup":  measure_startup,
    "loops":    measure_loops,
    "boost":    measure_boost,
    "psrr":     measure_psrr,
    "testmode": measure_testmode,
    "vref_noise": measure_noise,
}


# ==============================================================================
# Command line
# ==============================================================================

def main(arguments):
    if len(arguments) != 1 or arguments[0] not in KINDS:
        print(f"usage: measure.py {'|'.join(KINDS)}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("measure.py: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    try:
        figures = KINDS[arguments[0]](folder)
        for name, value in figures.items():
            if not np.isfinite(value):
                raise MeasureError(f"{name} is not finite")
    except MeasureError as error:
        print(f"measure.py {arguments[0]}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.7g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
