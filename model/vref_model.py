# ==============================================================================
# vref_model.py  Vref of the current-mode core from its equations
# ==============================================================================

import math
from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import brentq

BOLTZMANN = 1.380649e-23
CHARGE    = 1.602176634e-19
KELVIN    = 273.15

# Q2 has 128 units against the 16 of Q1.
AREA_RATIO = 8.0


class ModelError(Exception):
    pass


def thermal_voltage(celsius):
    return BOLTZMANN * (celsius + KELVIN) / CHARGE


# ==============================================================================
# Diode groups
# ==============================================================================

@dataclass
class Diode:
    """A group of diode-connected units, VBE = NF VT ln(I / IS)."""
    nf:         float
    saturation: float
    celsius:    float

    def vbe(self, current):
        return self.nf * thermal_voltage(self.celsius) * math.log(current / self.saturation)

    def current(self, vbe):
        return self.saturation * math.exp(vbe / (self.nf * thermal_voltage(self.celsius)))


def fit_diode(currents, voltages, celsius):
    """NF and IS of a group from its VBE at several emitter currents."""
    currents = np.asarray(currents, dtype=float)
    voltages = np.asarray(voltages, dtype=float)
    if currents.shape != voltages.shape or currents.size < 3:
        raise ModelError("a diode fit needs at least three current and voltage pairs")
    if np.any(currents <= 0) or not np.all(np.isfinite(voltages)):
        raise ModelError("a diode fit needs positive currents and finite voltages")

    slope, intercept = np.polyfit(np.log(currents), voltages, 1)
    nf = slope / thermal_voltage(celsius)
    if not 0.9 < nf < 1.2:
        raise ModelError(f"fitted NF of {nf:.3f} at {celsius} C is not a diode's")
    return Diode(nf=nf, saturation=math.exp(-intercept / slope), celsius=celsius)


# ==============================================================================
# One temperature of the core
# ==============================================================================

def _constant(value):
    return lambda voltage: value


@dataclass
class CorePoint:
    """Everything that sets Vref at one temperature.

    The resistors and the leak are functions of their node voltage. The
    mirror ratios are the B and output branch currents over that of A, and
    the offset is VA - VB as the error amplifier leaves it."""
    celsius:    float
    q1:         Diode
    q2:         Diode
    r1:         object
    r2a:        object
    r2b:        object
    r3:         object
    leak:       object = field(default_factory=lambda: _constant(0.0))
    mirror_b:   float = 1.0
    mirror_out: float = 1.0
    offset:     float = 0.0


def textbook_vref(vbe1, r1, r2, r3, nf, celsius, current_ratio=1.0):
    """Vref = (R3/R2) (VBE1 + (R2/R1) NF VT ln(8 I1/I2))."""
    ptat = nf * thermal_voltage(celsius) * math.log(AREA_RATIO * current_ratio)
    return (r3 / r2) * (vbe1 + (r2 / r1) * ptat)


def _r1_drop(point, current):
    """VPTAT, the drop of the Q2 current across R1 at its own voltage."""
    estimate = current * point.r1(0.05)
    return current * point.r1(estimate)


def _q2_current(point, vb):
    """Emitter current of Q2 with its emitters on R1: VB = VBE2(I2) + I2 R1."""
    def residual(current):
        return point.q2.vbe(current) + _r1_drop(point, current) - vb
    high = vb / point.r1(0.05)
    low  = high * 1e-9
    if residual(low) >= 0 or residual(high) <= 0:
        raise ModelError(f"no Q2 current gives VB = {vb:.4f} V at {point.celsius} C")
    return brentq(residual, low, high, xtol=1e-18, rtol=1e-12)


def solve_core(point):
    """Branch currents and node voltages that the loop sets at one point.

    Branch A carries VA/R2A, the Q1 group and the leak at VA. Branch B carries
    mirror_b times that, split into VB/R2B, the Q2 group and the leak at VB.
    The output branch carries mirror_out times it, less the leak at VREF,
    into R3."""
    def branch_b_residual(current_q1):
        va  = point.q1.vbe(current_q1)
        vb  = va - point.offset
        i_a = va / point.r2a(va) + current_q1 + point.leak(va)
        i_2 = _q2_current(point, vb)
        return point.mirror_b * i_a - (vb / point.r2b(vb) + i_2 + point.leak(vb))

    low, high = 1e-9, 1e-4
    if branch_b_residual(low) * branch_b_residual(high) > 0:
        raise ModelError(f"the branch equations have no root at {point.celsius} C")
    current_q1 = brentq(branch_b_residual, low, high, xtol=1e-18, rtol=1e-12)

    va  = point.q1.vbe(current_q1)
    vb  = va - point.offset
    i_a = va / point.r2a(va) + current_q1 + point.leak(va)
    i_2 = _q2_current(point, vb)

    # Vref with the leak of its own node, by fixed-point steps
    vref = point.mirror_out * i_a * point.r3(0.6)
    for _ in range(50):
        update = point.r3(vref) * (point.mirror_out * i_a - point.leak(vref))
        if abs(update - vref) < 1e-12:
            break
        vref = update
    else:
        raise ModelError(f"Vref did not settle at {point.celsius} C")

    return {
        "vref":  vref,
        "va":    va,
        "vb":    vb,
        "vptat": _r1_drop(point, i_2),
        "i_a":   i_a,
        "i_q1":  current_q1,
        "i_q2":  i_2,
    }


# ==============================================================================
# Comparison and spread
# ==============================================================================

def worst_difference(first, second):
    """Largest absolute difference of two equal-length sequences, with its index."""
    first  = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if first.shape != second.shape or first.size == 0:
        raise ModelError("the two sequences differ in length or are empty")
    if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
        raise ModelError("a sequence holds a value that is not finite")
    differences = np.abs(first - second)
    index = int(np.argmax(differences))
    return float(differences[index]), index


def spread_from_groups(sigmas):
    """Vref sigma of independent groups, the root of the sum of squares."""
    values = np.asarray(list(sigmas), dtype=float)
    if values.size == 0 or np.any(values < 0) or not np.all(np.isfinite(values)):
        raise ModelError("group sigmas must be finite and not negative")
    return float(math.sqrt(np.sum(values ** 2)))


# ==============================================================================
# White noise at low frequency
# ==============================================================================

def white_noise(point, result):
    """Vref noise density (V^2/Hz) of each resistor's thermal noise and each
    diode group's shot noise, with the loop holding VA at VB.

    Each source is a current in parallel with its part. The unknowns are the
    changes of the Q1 and Q2 currents, of branch A's current and of VPTAT."""
    kt = BOLTZMANN * (point.celsius + KELVIN)
    dynamic_1 = point.q1.nf * thermal_voltage(point.celsius) / result["i_q1"]
    dynamic_2 = point.q2.nf * thermal_voltage(point.celsius) / result["i_q2"]
    r1  = point.r1(result["vptat"])
    r2a = point.r2a(result["va"])
    r2b = point.r2b(result["vb"])
    r3  = point.r3(result["vref"])

    # rows: branch A, branch B, R1 node, VA = VB; columns: dI1, dI2, dIA, dVPTAT
    matrix = np.array([
        [-(1 + dynamic_1 / r2a), 0.0,                     1.0,  0.0],
        [0.0,                    -(1 + dynamic_2 / r2b),  1.0, -1.0 / r2b],
        [0.0,                    -r1,                     0.0,  1.0],
        [dynamic_1,              -dynamic_2,              0.0, -1.0],
    ])

    # right-hand side of a unit current in each source
    sources = {
        "R1":  (4 * kt / r1,                 [0.0, 0.0, -r1, 0.0]),
        "R2A": (4 * kt / r2a,                [1.0, 0.0, 0.0, 0.0]),
        "R2B": (4 * kt / r2b,                [0.0, 1.0, 0.0, 0.0]),
        "Q1":  (2 * CHARGE * result["i_q1"], [-dynamic_1 / r2a, 0.0, 0.0, dynamic_1]),
        "Q2":  (2 * CHARGE * result["i_q2"], [0.0, -dynamic_2 / r2b, 0.0, -dynamic_2]),
    }
    densities = {}
    for name, (current_density, rhs) in sources.items():
        change = np.linalg.solve(matrix, np.array(rhs))
        gain = point.mirror_out * r3 * change[2]
        densities[name] = gain ** 2 * current_density
    densities["R3"] = 4 * kt * r3
    return densities
