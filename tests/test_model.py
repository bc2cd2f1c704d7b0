# ==============================================================================
# test_model.py  known answers for the Vref model and its bench
# ==============================================================================

import math
import os
import shutil
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

from model import bench  # noqa: E402
from model.vref_model import (AREA_RATIO, BOLTZMANN, KELVIN, CorePoint, Diode,  # noqa: E402
                              ModelError, fit_diode, solve_core, spread_from_groups,
                              textbook_vref, thermal_voltage, white_noise,
                              worst_difference)

CASES = os.path.join(HERE, "cases")

# Ideal parts of the core at 27 C
CELSIUS    = 27.0
NF         = 1.02
IS_UNIT    = 1e-18
R1         = 26.0e3
R2         = 205.0e3
R3         = 117.0e3


def ideal_point(**changes):
    values = dict(
        celsius=CELSIUS,
        q1=Diode(nf=NF, saturation=16 * IS_UNIT, celsius=CELSIUS),
        q2=Diode(nf=NF, saturation=128 * IS_UNIT, celsius=CELSIUS),
        r1=lambda v: R1, r2a=lambda v: R2, r2b=lambda v: R2, r3=lambda v: R3,
    )
    values.update(changes)
    return CorePoint(**values)


# ------------------------------------------------------------------------------
# Equations
# ------------------------------------------------------------------------------

def test_thermal_voltage_at_27_c():
    assert thermal_voltage(27.0) == pytest.approx(25.865e-3, rel=1e-4)


def test_ideal_diodes_at_one_to_eight_give_nf_vt_ln_8():
    result = solve_core(ideal_point())
    expected = NF * thermal_voltage(CELSIUS) * math.log(8.0)
    assert result["vptat"] == pytest.approx(expected, rel=1e-9)
    assert result["i_q1"] == pytest.approx(result["i_q2"], rel=1e-9)


@pytest.mark.parametrize("offset", [0.0, 5e-4, -5e-4])
def test_solution_meets_each_branch_equation(offset):
    # each node and branch current recomputed from the parts, with the
    # offset's sign as VA - VB
    point = ideal_point(offset=offset, mirror_b=1.001, mirror_out=0.997)
    result = solve_core(point)
    assert result["va"] - result["vb"] == pytest.approx(offset, abs=1e-12)
    assert result["va"] == pytest.approx(point.q1.vbe(result["i_q1"]), abs=1e-12)
    assert result["vb"] == pytest.approx(point.q2.vbe(result["i_q2"]) + result["vptat"], abs=1e-12)
    assert result["vptat"] == pytest.approx(result["i_q2"] * R1, rel=1e-9)
    assert result["i_a"] == pytest.approx(result["va"] / R2 + result["i_q1"], rel=1e-9)
    assert 1.001 * result["i_a"] == pytest.approx(result["vb"] / R2 + result["i_q2"], rel=1e-9)
    assert result["vref"] == pytest.approx(0.997 * result["i_a"] * R3, rel=1e-9)


def test_swapped_area_ratio_fails_the_known_answer():
    swapped = ideal_point(q1=Diode(nf=NF, saturation=128 * IS_UNIT, celsius=CELSIUS),
                          q2=Diode(nf=NF, saturation=16 * IS_UNIT, celsius=CELSIUS))
    with pytest.raises(ModelError):
        solve_core(swapped)


def test_solved_vref_equals_the_textbook_form():
    result = solve_core(ideal_point())
    expected = textbook_vref(result["va"], R1, R2, R3, NF, CELSIUS)
    assert result["vref"] == pytest.approx(expected, rel=1e-9)
    assert 0.55 < result["vref"] < 0.65


def test_textbook_form_doubles_its_ptat_term_with_half_r1():
    vbe = 0.6
    base = textbook_vref(vbe, R1, R2, R3, NF, CELSIUS)
    half = textbook_vref(vbe, R1 / 2, R2, R3, NF, CELSIUS)
    ptat = (R3 / R1) * NF * thermal_voltage(CELSIUS) * math.log(AREA_RATIO)
    assert half - base == pytest.approx(ptat, rel=1e-9)


def test_offset_moves_vref_by_the_small_signal_gain():
    # VB 1 mV above VA, through the diodes' dynamic resistance and R1
    base = solve_core(ideal_point())
    moved = solve_core(ideal_point(offset=-1e-3))["vref"]
    dynamic = NF * thermal_voltage(CELSIUS) / base["i_q1"]
    branch_a = 1 + dynamic / R2
    branch_b = 1 + (dynamic + R1) / R2
    gain = R3 / ((dynamic + R1) / branch_b - dynamic / branch_a)
    assert (moved - base["vref"]) / 1e-3 == pytest.approx(gain, rel=0.01)


def test_output_mirror_ratio_scales_vref():
    base = solve_core(ideal_point())["vref"]
    moved = solve_core(ideal_point(mirror_out=1.01))["vref"]
    assert moved / base == pytest.approx(1.01, rel=1e-9)


def test_equal_leak_on_every_node_leaves_vref():
    base = solve_core(ideal_point())
    moved = solve_core(ideal_point(leak=lambda v: 10e-9))
    assert moved["vref"] == pytest.approx(base["vref"], abs=1e-9)
    assert moved["i_a"] - base["i_a"] == pytest.approx(10e-9, rel=1e-3)


def test_leak_that_grows_with_voltage_follows_the_node_voltages():
    # VA stands above VREF in this ideal core, so VREF gains what VA loses
    conductance = 1e-6
    base = solve_core(ideal_point())
    moved = solve_core(ideal_point(leak=lambda v: conductance * v))["vref"]
    expected = R3 * (base["i_a"] + conductance * base["va"]) / (1 + conductance * R3)
    assert base["va"] > base["vref"]
    assert moved == pytest.approx(expected, rel=1e-9)
    assert moved > base["vref"]


def test_fit_recovers_nf_and_saturation():
    currents = np.linspace(0.5e-6, 5e-6, 10)
    diode = Diode(nf=1.03, saturation=2e-17, celsius=85.0)
    voltages = [diode.vbe(current) for current in currents]
    fitted = fit_diode(currents, voltages, 85.0)
    assert fitted.nf == pytest.approx(1.03, rel=1e-9)
    assert fitted.saturation == pytest.approx(2e-17, rel=1e-6)


def test_fit_refuses_a_line_that_is_no_diode():
    currents = np.linspace(0.5e-6, 5e-6, 10)
    with pytest.raises(ModelError):
        fit_diode(currents, 2 * np.log(currents), 27.0)
    with pytest.raises(ModelError):
        fit_diode(currents[:2], [0.6, 0.62], 27.0)


# ------------------------------------------------------------------------------
# Worst and spread
# ------------------------------------------------------------------------------

def test_worst_difference_in_both_orders():
    first  = [0.600, 0.601, 0.598]
    second = [0.6001, 0.599, 0.598]
    assert worst_difference(first, second) == (pytest.approx(2e-3), 1)
    assert worst_difference(second, first) == (pytest.approx(2e-3), 1)
    assert worst_difference([0.5, 0.7], [0.503, 0.7]) == (pytest.approx(3e-3), 0)
    assert worst_difference([0.7, 0.5], [0.7, 0.503]) == (pytest.approx(3e-3), 1)


def test_worst_difference_refuses_unequal_or_bad_input():
    with pytest.raises(ModelError):
        worst_difference([0.6, 0.6], [0.6])
    with pytest.raises(ModelError):
        worst_difference([0.6, float("nan")], [0.6, 0.6])
    with pytest.raises(ModelError):
        worst_difference([], [])


def test_spread_from_groups_is_root_sum_square():
    assert spread_from_groups([3.0, 4.0]) == pytest.approx(5.0)
    with pytest.raises(ModelError):
        spread_from_groups([3.0, -1.0])
    with pytest.raises(ModelError):
        spread_from_groups([])


# ------------------------------------------------------------------------------
# White noise
# ------------------------------------------------------------------------------

def test_r3_thermal_noise_is_4ktr():
    point = ideal_point()
    densities = white_noise(point, solve_core(point))
    assert densities["R3"] == pytest.approx(4 * BOLTZMANN * (CELSIUS + KELVIN) * R3, rel=1e-9)


def test_r1_noise_reaches_vref_through_r3_over_r1_for_stiff_diodes():
    # Diodes with almost no dynamic resistance and R2 far away leave R1's
    # current alone in every branch.
    point = ideal_point(r2a=lambda v: 1e12, r2b=lambda v: 1e12)
    result = solve_core(point)
    result = dict(result, i_q1=1.0, i_q2=1.0)
    densities = white_noise(point, result)
    expected = R3 ** 2 * 4 * BOLTZMANN * (CELSIUS + KELVIN) / R1
    assert densities["R1"] == pytest.approx(expected, rel=1e-3)
    assert densities["R2A"] < 1e-6 * densities["R1"]


def test_noise_of_the_two_diodes_is_alike_at_equal_currents():
    point = ideal_point()
    densities = white_noise(point, solve_core(point))
    assert densities["Q1"] == pytest.approx(densities["Q2"], rel=0.2)
    assert densities["Q1"] > 0


# ------------------------------------------------------------------------------
# Block files
# ------------------------------------------------------------------------------

def write_blocks(folder, celsius=27):
    """Block files as the decks write them, from the ideal parts."""
    def table(name, header, rows):
        with open(os.path.join(folder, f"{name}_{celsius}"), "w") as handle:
            handle.write(" ".join(header) + "\n")
            for row in rows:
                handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")

    sweep = np.arange(0.2e-6, 6.01e-6, 0.2e-6)
    q1 = Diode(nf=NF, saturation=16 * IS_UNIT, celsius=celsius)
    q2 = Diode(nf=NF, saturation=128 * IS_UNIT, celsius=celsius)
    table("q1", ["i-sweep", "vbe_q1"], [(i, q1.vbe(i)) for i in sweep])
    table("q2", ["i-sweep", "vbe_q2"], [(i, q2.vbe(i)) for i in sweep])
    nodes = np.arange(0.05, 0.901, 0.05)
    table("leak", ["v-sweep", "leak"], [(v, 0.0) for v in nodes])
    table("strings", ["v-sweep", "r2a", "r2b", "r3"], [(v, R2, R2, R3) for v in nodes])
    table("r1", ["v-sweep", "r1"], [(v, R1) for v in np.arange(0.02, 0.901, 0.02)])


def test_bench_predicts_the_ideal_core_from_block_files(tmp_path):
    write_blocks(tmp_path)
    point, result = bench.predict(bench.block_parameters(str(tmp_path), 27), 27)
    assert point.q1.nf == pytest.approx(NF, rel=1e-6)
    expected = solve_core(ideal_point())["vref"]
    assert result["vref"] == pytest.approx(expected, abs=1e-6)


def test_bench_fails_on_a_missing_block_file(tmp_path):
    write_blocks(tmp_path)
    os.remove(os.path.join(tmp_path, "q2_27"))
    with pytest.raises(ModelError):
        bench.block_parameters(str(tmp_path), 27)


def test_bench_fails_on_a_garbled_block_file(tmp_path):
    write_blocks(tmp_path)
    shutil.copy(os.path.join(CASES, "garbled.txt"), os.path.join(tmp_path, "strings_27"))
    with pytest.raises(ModelError):
        bench.block_parameters(str(tmp_path), 27)


def test_bench_fails_outside_the_block_sweep(tmp_path):
    write_blocks(tmp_path)
    parameters = bench.block_parameters(str(tmp_path), 27)
    with pytest.raises(ModelError):
        parameters["r3"](1.5)


def test_bench_refuses_to_run_outside_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(ModelError):
        bench.environment("SIGNOFF_DIR")


@pytest.mark.parametrize("line", [
    "doAnalyses: TRAN:  Timestep too small; time = 3.26e-06, timestep = 1.25e-19: trouble with x383",
    "tran simulation(s) aborted",
    "Error: celsius.txt: no such variable.",
])
def test_a_stopped_analysis_fails(line):
    with pytest.raises(ModelError):
        bench.check_log("Circuit: whole\n" + line + "\nDone\n", "whole.sp")


def write_tempco_run(folder, ends):
    temperatures = np.array(bench.TEMPERATURES, dtype=float)
    with open(os.path.join(folder, "tempco.txt"), "w") as handle:
        handle.write("temperature vref end\n")
        for celsius, end in zip(temperatures, ends):
            handle.write(f"{celsius:.8e} {0.6:.8e} {end:.8e}\n")
    with open(os.path.join(folder, "tempco_stop.txt"), "w") as handle:
        handle.write("2.5e-05\n")


def test_bench_takes_a_tempco_run_that_reached_every_stop(tmp_path):
    write_tempco_run(tmp_path, [25e-6] * 12)
    celsius, vref = bench.simulated_tempco(str(tmp_path))
    assert list(celsius) == list(bench.TEMPERATURES)
    assert vref[0] == pytest.approx(0.6)


def test_bench_refuses_a_tempco_run_cut_short(tmp_path):
    ends = [25e-6] * 12
    ends[3] = 3.26e-6
    write_tempco_run(tmp_path, ends)
    with pytest.raises(ModelError, match="tempco run at 5 C ended at 3.26e-06 s"):
        bench.simulated_tempco(str(tmp_path))


def test_bench_refuses_a_tempco_run_without_its_stop(tmp_path):
    write_tempco_run(tmp_path, [25e-6] * 12)
    os.remove(os.path.join(tmp_path, "tempco_stop.txt"))
    with pytest.raises(ModelError, match="cannot read"):
        bench.simulated_tempco(str(tmp_path))


def test_bench_refuses_an_unknown_argument():
    with pytest.raises(ModelError, match="usage"):
        bench.main(["agreement"])


def test_a_clean_log_passes():
    bench.check_log("Circuit: whole\nNo. of Data Rows : 1234\n", "whole.sp")
