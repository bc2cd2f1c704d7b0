# ==============================================================================
# test_measure.py  known answers for the bench measurements
# ==============================================================================

import os
import subprocess
import sys
import tempfile

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = os.path.join(HERE, "cases")


def write_table(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def test_reads_real_and_complex_vectors():
    vectors = measure.read_vectors(os.path.join(CASES, "psrr_sample.txt"))
    assert set(vectors) == {"frequency", "v(vref)"}
    assert np.iscomplexobj(vectors["v(vref)"])
    assert vectors["frequency"][0] == pytest.approx(10.0)
    assert vectors["v(vref)"][0] == pytest.approx(1e-3 + 2e-4j)


def test_complex_scale_fails():
    with pytest.raises(MeasureError, match="complex"):
        measure.check_scale(np.array([1, 2, 3], dtype=complex), "frequency")


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        measure.read_vectors(str(tmp_path / "absent.txt"))


def test_garbled_line_fails():
    with pytest.raises(MeasureError, match="not a number"):
        measure.read_vectors(os.path.join(CASES, "garbled.txt"))


def test_short_line_fails():
    with pytest.raises(MeasureError, match="fields"):
        measure.read_vectors(os.path.join(CASES, "short_row.txt"))


def test_header_alone_fails(tmp_path):
    path = tmp_path / "header.txt"
    path.write_text("time v(vref)\n")
    with pytest.raises(MeasureError, match="no data rows"):
        measure.read_vectors(str(path))


def test_missing_vector_fails(tmp_path):
    path = tmp_path / "op.txt"
    write_table(path, ["time", "v(vref)"], [[0, 1e-6], [0.6, 0.6]])
    with pytest.raises(MeasureError, match="i\\(vsupply\\)"):
        measure.measure_op(str(tmp_path))


def test_number_file(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("0.6012\n")
    assert measure.read_number(str(path)) == pytest.approx(0.6012)
    path.write_text("nan\n")
    with pytest.raises(MeasureError):
        measure.read_number(str(path))
    path.write_text("0.6 0.7\n")
    with pytest.raises(MeasureError):
        measure.read_number(str(path))
    path.write_text("v(vref)\n")
    with pytest.raises(MeasureError):
        measure.read_number(str(path))


# ------------------------------------------------------------------------------
# Operating point
# ------------------------------------------------------------------------------

def test_op_takes_final_vref_and_mean_supply_current():
    time    = np.linspace(0, 40e-6, 801)
    vref    = np.where(time < 20e-6, 0.3, 0.601)
    # supply current flows out of the source's positive node, so ngspice reads it negative
    isupply = -29e-6 - 2e-6 * np.sin(2 * np.pi * time / 1e-6)
    figures = measure.op_figures(time, vref, isupply, 40e-6)
    assert figures["vref_v"] == pytest.approx(0.601)
    assert figures["idd_ua"] == pytest.approx(29.0, abs=0.01)


def test_op_refuses_a_run_cut_short(tmp_path):
    # a run that stopped on a time step too small at 13 us of 25 us
    time = np.linspace(0, 13e-6, 131)
    write_table(tmp_path / "op.txt", ["time", "v(vref)", "i(vsupply)"],
                [time, np.full_like(time, 0.6), np.full_like(time, -3e-5)])
    (tmp_path / "op_stop.txt").write_text("2.5e-05\n")
    with pytest.raises(MeasureError, match="ended at 1.3e-05 s, before its stop time of 2.5e-05 s"):
        measure.measure_op(str(tmp_path))


def test_op_takes_a_run_that_reached_its_stop(tmp_path):
    time = np.linspace(0, 25e-6, 251)
    write_table(tmp_path / "op.txt", ["time", "v(vref)", "i(vsupply)"],
                [time, np.full_like(time, 0.6), np.full_like(time, -3e-5)])
    (tmp_path / "op_stop.txt").write_text("2.5e-05\n")
    assert measure.measure_op(str(tmp_path))["vref_v"] == pytest.approx(0.6)


def test_op_without_its_stop_time_fails(tmp_path):
    time = np.linspace(0, 25e-6, 251)
    write_table(tmp_path / "op.txt", ["time", "v(vref)", "i(vsupply)"],
                [time, np.full_like(time, 0.6), np.full_like(time, -3e-5)])
    with pytest.raises(MeasureError, match="cannot read .*op_stop.txt"):
        measure.measure_op(str(tmp_path))
    (tmp_path / "op_stop.txt").write_text("stop\n")
    with pytest.raises(MeasureError, match="not a number"):
        measure.measure_op(str(tmp_path))


def test_finished_check_takes_the_last_digit_of_wrdata():
    measure.check_finished(2.49999999e-05, 2.5e-05, "a run")
    with pytest.raises(MeasureError, match="before its stop time"):
        measure.check_finished(2.4999e-05, 2.5e-05, "a run")
    with pytest.raises(MeasureError, match="stop time is 0"):
        measure.check_finished(2.5e-05, 0.0, "a run")


def test_mean_matches_trapezoid_on_uneven_steps():
    time   = np.array([0.0, 1.0, 1.5, 4.0])
    values = np.array([0.0, 2.0, 2.0, 7.0])
    assert measure.mean_over(time, values, 1.0, 4.0) == pytest.approx((2 * 0.5 + 2.5 * 4.5) / 3)


def test_mean_outside_run_fails():
    with pytest.raises(MeasureError):
        measure.mean_over(np.array([0.0, 1.0]), np.array([1.0, 1.0]), 0.5, 2.0)


# ------------------------------------------------------------------------------
# Temperature coefficient
# ------------------------------------------------------------------------------

TEMPERATURES = np.array([-40, -25, -10, 5, 20, 27, 40, 55, 70, 85, 100, 125], dtype=float)


def test_box_method_of_a_straight_line():
    vref = 0.6 * (1 + 40e-6 * (TEMPERATURES - 27))
    assert measure.tempco_figures(TEMPERATURES, vref)["tc_ppm"] == pytest.approx(40.0, rel=1e-3)


def test_box_method_of_a_bow():
    vref = 0.6 - 1e-7 * (TEMPERATURES - 40) ** 2
    figures = measure.tempco_figures(TEMPERATURES, vref)
    span = 1e-7 * 85 ** 2
    assert figures["vref_max_v"] == pytest.approx(0.6)
    assert figures["vref_min_v"] == pytest.approx(0.6 - span)
    assert figures["tc_ppm"] == pytest.approx(span / (0.6 - 1e-7 * 13 ** 2) / 165 * 1e6)


def test_tempco_needs_both_ends():
    with pytest.raises(MeasureError, match="125"):
        measure.tempco_figures(TEMPERATURES[:-1], np.full(11, 0.6))


def write_tempco(folder, ends, stop="3e-05"):
    vref = 0.6 * (1 + 40e-6 * (TEMPERATURES - 27))
    write_table(folder / "tempco.txt", ["temperature", "vref", "end"], [TEMPERATURES, vref, ends])
    (folder / "tempco_stop.txt").write_text(stop + "\n")


def test_tempco_run_that_reached_every_stop(tmp_path):
    write_tempco(tmp_path, np.full(12, 30e-6))
    assert measure.measure_tempco(str(tmp_path))["tc_ppm"] == pytest.approx(40.0, rel=1e-3)


def test_tempco_refuses_one_temperature_cut_short(tmp_path):
    ends = np.full(12, 30e-6)
    ends[7] = 13e-6
    write_tempco(tmp_path, ends)
    with pytest.raises(MeasureError, match="tempco run at 55 C ended at 1.3e-05 s"):
        measure.measure_tempco(str(tmp_path))


def test_tempco_without_end_times_fails(tmp_path):
    vref = np.full(12, 0.6)
    write_table(tmp_path / "tempco.txt", ["temperature", "vref"], [TEMPERATURES, vref])
    (tmp_path / "tempco_stop.txt").write_text("3e-05\n")
    with pytest.raises(MeasureError, match="no vector end"):
        measure.measure_tempco(str(tmp_path))


# ------------------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------------------

def test_settle_of_a_first_order_rise():
    tau  = 1e-6
    time = np.linspace(0, 60e-6, 60001)
    vref = 0.6 * (1 - np.exp(-np.clip(time - 5e-6, 0, None) / tau))
    figures = measure.startup_figures(time, vref, time[-1])
    assert figures["settle_us"] == pytest.approx(5 + np.log(100), abs=0.01)
    assert figures["vref_peak_v"] == pytest.approx(0.6, abs=1e-6)


def test_settle_counts_an_overshoot():
    time = np.linspace(0, 60e-6, 6001)
    vref = np.where(time < 12e-6, 1.1, 0.6)
    figures = measure.startup_figures(time, vref, time[-1])
    assert figures["settle_us"] == pytest.approx(12.0, abs=0.01)
    assert figures["vref_peak_v"] == pytest.approx(1.1)


def test_startup_refuses_a_core_left_in_its_zero_state():
    time = np.linspace(0, 60e-6, 6001)
    with pytest.raises(MeasureError, match="not the working state"):
        measure.startup_figures(time, np.zeros_like(time), time[-1])


def test_startup_reports_a_peak_above_the_adc_supply():
    time = np.linspace(0, 60e-6, 6001)
    vref = np.where(time < 12e-6, 2.0, 0.6)
    figures = measure.startup_figures(time, vref, time[-1])
    assert figures["vref_peak_v"] == pytest.approx(2.0)
    assert figures["settle_us"] == pytest.approx(12.0, abs=0.01)


def test_startup_refuses_a_run_cut_short():
    # settled 1 % band reached at 11 us, but the run stopped at 13 us of 30 us
    time = np.linspace(0, 13e-6, 1301)
    vref = np.where(time < 11e-6, 0.3, 0.6)
    with pytest.raises(MeasureError, match="start-up run ended at 1.3e-05 s"):
        measure.startup_figures(time, vref, 30e-6)


def test_startup_file_cut_short_fails(tmp_path):
    time = np.linspace(0, 13e-6, 1301)
    write_table(tmp_path / "startup.txt", ["time", "v(vref)"], [time, np.where(time < 11e-6, 0.3, 0.6)])
    (tmp_path / "startup_stop.txt").write_text("3e-05\n")
    with pytest.raises(MeasureError, match="before its stop time"):
        measure.measure_startup(str(tmp_path))
    (tmp_path / "startup_stop.txt").write_text("1.3e-05\n")
    assert measure.measure_startup(str(tmp_path))["settle_us"] == pytest.approx(11.0, abs=0.01)


def test_settle_fails_when_still_moving():
    time = np.linspace(0, 60e-6, 601)
    with pytest.raises(MeasureError, match="outside the band"):
        measure.settle_time(time, time * 1e4, 0.3)


# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------

def bilateral_probe(frequency, dc_gain, poles, ratio):
    """Tian's two injections into a loop of gain A(f), driven through Ro
    into RL with Ro/RL = ratio, whose loop gain is A / (1 + ratio)."""
    gain = dc_gain * np.ones_like(frequency, dtype=complex)
    for pole in poles:
        gain = gain / (1 + 1j * frequency / pole)
    vload   = 1 / (1 + gain + ratio)
    vdriver = vload - 1
    iprobe  = -1 / (1 + (1 + gain) / ratio)
    return vdriver, vload, iprobe, gain / (1 + ratio)


def reference_margin(dc_gain, poles):
    frequency = np.logspace(0, 10, 2000001)
    gain = dc_gain * np.ones_like(frequency, dtype=complex)
    for pole in poles:
        gain = gain / (1 + 1j * frequency / pole)
    k = np.flatnonzero(np.abs(gain) < 1)[0]
    return 180 + np.degrees(np.unwrap(np.angle(gain)))[k]


def test_tian_recovers_the_loop_gain():
    frequency = np.logspace(2, 9, 141)
    vdriver, vload, iprobe, true_gain = bilateral_probe(frequency, 3000, (1e3, 2e6), 0.5)
    assert np.allclose(measure.loop_gain(vdriver, vload, iprobe), true_gain)


def test_phase_margin_of_a_two_pole_loop():
    frequency = np.logspace(2, 9, 141)
    vdriver, vload, iprobe, _ = bilateral_probe(frequency, 3000, (1e3, 2e6), 0.5)
    margin, crossover = measure.phase_margin(frequency, measure.loop_gain(vdriver, vload, iprobe))
    assert margin == pytest.approx(reference_margin(2000, (1e3, 2e6)), abs=0.3)
    assert 1.5e6 < crossover < 1.65e6


def test_swapped_probe_sides_change_the_margin():
    frequency = np.logspace(2, 9, 141)
    vdriver, vload, iprobe, _ = bilateral_probe(frequency, 3000, (1e3, 2e6), 0.5)
    with pytest.raises(MeasureError, match="not above 1"):
        measure.phase_margin(frequency, measure.loop_gain(vload, vdriver, iprobe))
    with pytest.raises(MeasureError, match="not above 1"):
        measure.phase_margin(frequency, measure.loop_gain(vdriver, vload, -1 - iprobe))


def test_loop_that_never_crosses_fails():
    frequency = np.logspace(2, 5, 61)
    with pytest.raises(MeasureError, match="never falls"):
        measure.phase_margin(frequency, 100 * np.ones_like(frequency, dtype=complex))


def test_positive_feedback_loop_fails():
    frequency = np.logspace(2, 9, 141)
    gain = -1000 / (1 + 1j * frequency / 1e3)
    with pytest.raises(MeasureError, match="positive"):
        measure.phase_margin(frequency, gain)


def test_loop_gain_needs_the_sweep_to_start_at_100_hz():
    runs = loop_runs(dict.fromkeys(measure.LOOPS["buffer"] + ["error", "boost_a", "boost_b", "boost_out"], 8e6))
    frequency, vdriver, vload, iprobe, vref_op = runs["boost_a"]
    runs["boost_a"] = (frequency * 10, vdriver, vload, iprobe, vref_op)
    with pytest.raises(MeasureError, match="starts at 1000 Hz"):
        measure.loops_figures(runs)


def loop_runs(margins):
    """Runs of every loop, each a two-pole loop whose second pole sets its margin."""
    frequency = np.logspace(2, 9, 141)
    runs = {}
    for name, second_pole in margins.items():
        vdriver, vload, iprobe, _ = bilateral_probe(frequency, 3000, (1e3, second_pole), 0.5)
        runs[name] = (frequency, vdriver, vload, iprobe, 0.6)
    return runs


@pytest.mark.parametrize("order", [(2e6, 8e6, 32e6), (32e6, 8e6, 2e6)])
def test_buffer_takes_its_worst_code(order):
    poles = dict(zip(["buffer_vbe", "buffer_ptat", "buffer_vref"], order))
    poles.update(error=8e6, boost_a=8e6, boost_b=8e6, boost_out=8e6)
    figures = measure.loops_figures(loop_runs(poles))
    assert figures["pm_buffer_deg"] == pytest.approx(reference_margin(2000, (1e3, 2e6)), abs=0.3)
    assert figures["pm_error_deg"] > figures["pm_buffer_deg"] + 10


def test_loop_gain_at_the_lowest_frequency():
    poles = dict.fromkeys(measure.LOOPS["buffer"] + ["error", "boost_a", "boost_b", "boost_out"], 8e6)
    figures = measure.loops_figures(loop_runs(poles))
    # dc gain 2000 with a pole at 1 kHz, read at 100 Hz
    expected = 20 * np.log10(2000 / np.sqrt(1 + 0.1 ** 2))
    assert figures["gain_boost_b_db"] == pytest.approx(expected, abs=0.05)


@pytest.mark.parametrize("order", [(0.5, 0.25), (0.25, 0.5)])
def test_buffer_gain_takes_its_lowest_code(order):
    runs = loop_runs(dict.fromkeys(measure.LOOPS["buffer"] + ["error", "boost_a", "boost_b", "boost_out"], 8e6))
    frequency = runs["buffer_vbe"][0]
    for name, ratio in zip(["buffer_vbe", "buffer_ptat"], order):
        vdriver, vload, iprobe, _ = bilateral_probe(frequency, 3000 * ratio, (1e3, 8e6), 0.5)
        runs[name] = (frequency, vdriver, vload, iprobe, 0.6)
    figures = measure.loops_figures(runs)
    assert figures["gain_buffer_db"] == pytest.approx(figures["gain_error_db"] + 20 * np.log10(0.25), abs=0.05)


def test_loop_without_gain_keeps_its_gain_and_drops_its_margin():
    runs = loop_runs(dict.fromkeys(measure.LOOPS["buffer"] + ["error", "boost_a", "boost_b", "boost_out"], 8e6))
    frequency = runs["boost_b"][0]
    vdriver, vload, iprobe, _ = bilateral_probe(frequency, 3e-3, (1e3, 8e6), 0.5)
    runs["boost_b"] = (frequency, vdriver, vload, iprobe, 0.6)
    reports = []
    figures = measure.loops_figures(runs, report=reports.append)
    assert figures["gain_boost_b_db"] == pytest.approx(20 * np.log10(2e-3), abs=0.1)
    assert "pm_boost_b_deg" not in figures and "fc_boost_b_mhz" not in figures
    assert "pm_boost_a_deg" in figures
    assert len(reports) == 1 and "boost_b" in reports[0]


def test_loop_in_the_other_state_fails():
    runs = loop_runs(dict.fromkeys(measure.LOOPS["buffer"] + ["error", "boost_a", "boost_b", "boost_out"], 8e6))
    runs["boost_b"] = runs["boost_b"][:4] + (0.05,)
    with pytest.raises(MeasureError, match="boost_b.*working state"):
        measure.loops_figures(runs)


# ------------------------------------------------------------------------------
# Booster gain from one operating point
# ------------------------------------------------------------------------------

def booster_runs(dc_gains, start=100.0):
    """Each booster a loop of the given dc gain (before the probe's 1.5
    divider) with its pole at 1 kHz, swept over one decade from START."""
    frequency = np.logspace(np.log10(start), np.log10(start) + 1, 11)
    runs = {}
    for name, gain in zip(measure.BOOSTERS, dc_gains):
        vdriver, vload, iprobe, _ = bilateral_probe(frequency, gain, (1e3,), 0.5)
        runs[name] = (frequency, vdriver, vload, iprobe)
    return runs


def expected_db(dc_gain):
    return 20 * np.log10(dc_gain / 1.5 / np.sqrt(1 + 0.1 ** 2))


def test_boost_gains_are_each_boosters_own():
    figures = measure.boost_figures(booster_runs((3000, 300, 30)))
    assert figures["gain_a_db"] == pytest.approx(expected_db(3000), abs=0.01)
    assert figures["gain_b_db"] == pytest.approx(expected_db(300), abs=0.01)
    assert figures["gain_out_db"] == pytest.approx(expected_db(30), abs=0.01)


def test_boost_gain_of_a_lost_loop_is_printed_low():
    figures = measure.boost_figures(booster_runs((3000, 3e-3, 3000)))
    assert figures["gain_b_db"] == pytest.approx(expected_db(3e-3), abs=0.01)
    assert figures["gain_b_db"] < -50


def test_boost_refuses_positive_feedback():
    with pytest.raises(MeasureError, match="booster out: .*positive"):
        measure.boost_figures(booster_runs((3000, 3000, -3000)))


def test_boost_refuses_a_sweep_that_misses_100_hz():
    with pytest.raises(MeasureError, match="starts at 1000 Hz"):
        measure.boost_figures(booster_runs((3000, 3000, 3000), start=1000.0))


def write_boost(folder, dc_gains, vref_op="0.6"):
    for name, (frequency, vdriver, vload, iprobe) in booster_runs(dc_gains).items():
        write_table(folder / f"boost_{name}.txt",
                    ["frequency", "vdriver", "vdriver", "vload", "vload", "iprobe", "iprobe"],
                    [frequency, vdriver.real, vdriver.imag, vload.real, vload.imag,
                     iprobe.real, iprobe.imag])
    if vref_op is not None:
        (folder / "boost_op.txt").write_text(vref_op + "\n")


def test_boost_files_give_the_gains(tmp_path):
    write_boost(tmp_path, (300, 3000, 30))
    figures = measure.measure_boost(str(tmp_path))
    assert figures["gain_a_db"] == pytest.approx(expected_db(300), abs=0.01)
    assert figures["gain_b_db"] == pytest.approx(expected_db(3000), abs=0.01)


def test_boost_files_fail_without_the_operating_point_or_a_booster(tmp_path):
    write_boost(tmp_path, (3000, 3000, 3000), vref_op=None)
    with pytest.raises(MeasureError, match="cannot read .*boost_op.txt"):
        measure.measure_boost(str(tmp_path))
    (tmp_path / "boost_op.txt").write_text("0.05\n")
    with pytest.raises(MeasureError, match="not the working state"):
        measure.measure_boost(str(tmp_path))
    (tmp_path / "boost_op.txt").write_text("0.6\n")
    (tmp_path / "boost_out.txt").unlink()
    with pytest.raises(MeasureError, match="cannot read .*boost_out.txt"):
        measure.measure_boost(str(tmp_path))


def test_boost_garbled_file_fails(tmp_path):
    write_boost(tmp_path, (3000, 3000, 3000))
    (tmp_path / "boost_b.txt").write_text("frequency vdriver\n100 x\n")
    with pytest.raises(MeasureError, match="not a number"):
        measure.measure_boost(str(tmp_path))


# ------------------------------------------------------------------------------
# Supply rejection
# ------------------------------------------------------------------------------

def test_psrr_of_a_first_order_rise():
    frequency = np.logspace(1, 7, 121)
    response  = 1e-3 * (1 + 1j * frequency / 10e3)
    figures   = measure.psrr_figures(frequency, response, 0.6)
    assert figures["psrr_1k_db"] == pytest.approx(60 - 10 * np.log10(1.01), abs=0.01)
    assert figures["psrr_100k_db"] == pytest.approx(60 - 10 * np.log10(101), abs=0.01)


def test_psrr_in_the_other_state_fails():
    frequency = np.logspace(1, 7, 121)
    with pytest.raises(MeasureError, match="working state"):
        measure.psrr_figures(frequency, 1e-3 * np.ones(121), 0.02)


def test_psrr_from_files(tmp_path):
    frequency = np.logspace(1, 7, 121)
    response  = 1e-2 * np.ones(121)
    write_table(tmp_path / "psrr.txt", ["frequency", "v(vref)", "v(vref)"],
                [frequency, response.real, response.imag])
    (tmp_path / "psrr_op.txt").write_text("0.6\n")
    assert measure.measure_psrr(str(tmp_path))["psrr_1k_db"] == pytest.approx(40.0)
    (tmp_path / "psrr_op.txt").unlink()
    with pytest.raises(MeasureError, match="cannot read"):
        measure.measure_psrr(str(tmp_path))


# ------------------------------------------------------------------------------
# Test mode
# ------------------------------------------------------------------------------

def test_pad_errors_are_magnitudes_at_each_code():
    time  = np.linspace(0, 33e-6, 661)
    va    = np.full_like(time, 0.65)
    vptat = np.full_like(time, 0.055)
    vref  = np.full_like(time, 0.6)
    pad   = np.select([time < 19e-6, time < 26e-6], [0.653, 0.050], 0.6004)
    nodes = {"v(xdut.xtop.va)": va, "v(xdut.xtop.vptat)": vptat, "v(vref)": vref}
    figures = measure.testmode_figures(time, pad, nodes, 33e-6)
    assert figures["err_vbe_mv"] == pytest.approx(3.0, abs=1e-6)
    assert figures["err_ptat_mv"] == pytest.approx(5.0, abs=1e-6)
    assert figures["err_vref_mv"] == pytest.approx(0.4, abs=1e-6)


def test_testmode_refuses_a_dead_core():
    time  = np.linspace(0, 33e-6, 661)
    zero  = np.zeros_like(time)
    nodes = {"v(xdut.xtop.va)": zero, "v(xdut.xtop.vptat)": zero, "v(vref)": zero}
    with pytest.raises(MeasureError, match="not the working state"):
        measure.testmode_figures(time, zero, nodes, 33e-6)


def test_testmode_run_cut_short_fails():
    # every code has been read by 32.9 us, but the run was to go on to 33 us
    time = np.linspace(0, 32.95e-6, 660)
    flat = np.full_like(time, 0.6)
    nodes = {"v(xdut.xtop.va)": flat, "v(xdut.xtop.vptat)": flat, "v(vref)": flat}
    with pytest.raises(MeasureError, match="test-mode run ended at 3.295e-05 s"):
        measure.testmode_figures(time, flat, nodes, 33e-6)


def test_testmode_file_cut_short_fails(tmp_path):
    time = np.linspace(0, 13e-6, 261)
    flat = np.full_like(time, 0.6)
    write_table(tmp_path / "testmode.txt",
                ["time", "v(pad)", "v(xdut.xtop.va)", "v(xdut.xtop.vptat)", "v(vref)"],
                [time, flat, flat, flat, flat])
    (tmp_path / "testmode_stop.txt").write_text("3.3e-05\n")
    with pytest.raises(MeasureError, match="before its stop time"):
        measure.measure_testmode(str(tmp_path))


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def run_main(kind, folder):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "measure.py"), kind],
                          env=environment, capture_output=True, text=True)


def test_command_prints_figures(tmp_path):
    time = np.linspace(0, 40e-6, 401)
    write_table(tmp_path / "op.txt", ["time", "v(vref)", "i(vsupply)"],
                [time, np.full_like(time, 0.6), np.full_like(time, -3e-5)])
    (tmp_path / "op_stop.txt").write_text("4e-05\n")
    result = run_main("op", tmp_path)
    assert result.returncode == 0, result.stderr
    assert "vref_v = 0.6\n" in result.stdout
    assert "idd_ua = 30\n" in result.stdout


def test_command_fails_on_garbled_input(tmp_path):
    (tmp_path / "op.txt").write_text("time v(vref) i(vsupply)\n0 0.6 x\n1e-6 0.6 -3e-5\n")
    result = run_main("op", tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""


def test_command_fails_without_its_folder():
    assert run_main("op", None).returncode == 2


def test_command_fails_on_a_missing_noise_folder(tmp_path):
    result = run_main("vref_noise", tmp_path / "absent")
    assert result.returncode == 1
    assert "cannot read" in result.stderr
    assert "absent/noise.txt" in result.stderr
    assert result.stdout == ""


def test_command_refuses_an_unknown_bench(tmp_path):
    result = run_main("noise", tmp_path)
    assert result.returncode == 2
    assert "usage" in result.stderr


# ------------------------------------------------------------------------------
# Output noise
# ------------------------------------------------------------------------------

def write_raw(path, rows, plotname="Noise Spectral Density Curves - (V^2 or A^2)/Hz"):
    with open(path, "w") as handle:
        handle.write(f"Title: * noise\nPlotname: {plotname}\nFlags: real\n"
                     f"No. Variables: {len(rows)}\nNo. Points: 1\nVariables:\n")
        for index, (name, _) in enumerate(rows):
            handle.write(f"\t{index}\t{name}\tvoltage^2\n")
        handle.write("Values:\n")
        for index, (_, value) in enumerate(rows):
            handle.write(f"{' 0' if index == 0 else ''}\t{value:.15e}\n")


# Integrated noise of a small made-up core, one source of each kind that
# ngspice names: rppd, rsil, MOS and bipolar, with spaced and repeated names.
CASE_SOURCES = [
    ('onoise_total_r.rsupply_thermal'                              , 2e-11),
    ('inoise_total'                                                , 5e-06),
    ('inoise_total_n.xcore.xr.x0.nr1_body thermal noise'           , 4e-06),
    ('onoise_total'                                                , 1e-09),
    ('onoise_total_n.xcore.xr.x0.nr1'                              , 7e-09),
    ('onoise_total_n.xcore.xr.x0.nr1_body 1/f noise'               , 2e-11),
    ('onoise_total_n.xcore.xr.x0.nr1_body thermal noise'           , 1.6e-10),
    ('onoise_total_n.xcore.xr.x0.nr1_end 1 resistance thermal noise', 1e-11),
    ('onoise_total_n.xcore.xr.x0.nr1_end 1 parasitic shot noise'   , 0.0),
    ('onoise_total_n.xcore.xr.x1.nr1'                              , 7e-09),
    ('onoise_total_n.xcore.xr.x1.nr1_body thermal noise'           , 1.1e-10),
    ('onoise_total_n.xcore.xs.nr1'                                 , 3e-09),
    ('onoise_total_n.xcore.xs.nr1_body thermal noise'              , 1e-10),
    ('onoise_total_n.xcore.xm1.nsg13_hv_nmos'                      , 1.3e-09),
    ('onoise_total_n.xcore.xm1.nsg13_hv_nmos_flicker'              , 0.0),
    ('onoise_total_n.xcore.xm1.nsg13_hv_nmos_flicker'              , 4e-10),
    ('onoise_total_n.xcore.xm1.nsg13_hv_nmos_idid'                 , 8e-11),
    ('onoise_total_q.xcore.xq.qnpn13g2'                            , 1e-10),
    ('onoise_total_q.xcore.xq.qnpn13g2_ib'                         , 4e-11),
    ('onoise_total_q.xcore.xq.qnpn13g2_ic'                         , 6e-11),
]


def sources_raw_path():
    """The case's sources as an ASCII raw file that ngspice's write gives."""
    folder = tempfile.mkdtemp(prefix="noise_case_")
    path = os.path.join(folder, "noise_sources.raw")
    write_raw(path, CASE_SOURCES, plotname="Integrated Noise - V^2 or A^2")
    return path


def case_sources():
    names, values = measure.read_raw(sources_raw_path())
    return names, values[:, 0], measure.read_listing(os.path.join(CASES, "noise_listing.txt"))


def test_raw_file_keeps_spaced_and_repeated_names():
    names, values = measure.read_raw(sources_raw_path())
    assert values.shape == (20, 1)
    assert names[6] == "onoise_total_n.xcore.xr.x0.nr1_body thermal noise"
    assert values[6, 0] == pytest.approx(1.6e-10)
    assert names.count("onoise_total_n.xcore.xm1.nsg13_hv_nmos_flicker") == 2


@pytest.mark.parametrize("old, new, message", [
    ("\t1.600000000000000e-10", "\t1.6e-1O", "not a number"),
    ("No. Points: 1", "No. Points: 2", "not value"),
    ("Values:", "Data:", "no Values"),
    ("Flags: real", "Flags: complex", "not real"),
    ("No. Variables: 20", "No. Variables: twenty", "counts"),
])
def test_garbled_raw_file_fails(tmp_path, old, new, message):
    text = open(sources_raw_path()).read()
    assert old in text
    (tmp_path / "sources.raw").write_text(text.replace(old, new, 1))
    with pytest.raises(MeasureError, match=message):
        measure.read_raw(str(tmp_path / "sources.raw"))


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        measure.read_raw(str(tmp_path / "absent.raw"))


def test_listing_gives_each_device_its_model():
    devices = measure.read_listing(os.path.join(CASES, "noise_listing.txt"))
    assert devices["n.xcore.xr.x1.nr1"] == "xcore.xr.x1:res_rppd"
    assert devices["n.xcore.xs.nr1"] == "xcore.xs:rmod_rsil"
    assert devices["r.rsupply"] == "10"
    assert not any(name.startswith(".") for name in devices)


def test_noise_splits_by_device_without_the_device_sums():
    names, powers, devices = case_sources()
    total, by_device = measure.noise_by_device(names, powers, devices, "onoise_total_", "onoise_total")
    assert total == pytest.approx(1e-9)
    assert by_device["n.xcore.xr.x0.nr1"] == pytest.approx(1.9e-10)
    assert by_device["n.xcore.xm1.nsg13_hv_nmos"] == pytest.approx(4.8e-10)
    assert by_device["r.rsupply"] == pytest.approx(0.2e-10)


def test_rppd_share_leaves_out_other_poly_resistors():
    names, powers, devices = case_sources()
    total, by_device = measure.noise_by_device(names, powers, devices, "onoise_total_", "onoise_total")
    rppd = [device for device, model in devices.items() if model.endswith(":res_rppd")]
    assert measure.share_pct(total, by_device, rppd) == pytest.approx(30.0)
    with pytest.raises(MeasureError, match="no noise source"):
        measure.share_pct(total, by_device, rppd + ["n.xcore.xr.x2.nr1"])


def test_negative_noise_source_fails():
    names, powers, devices = case_sources()
    powers = powers.copy()
    powers[names.index("onoise_total_n.xcore.xm1.nsg13_hv_nmos_idid")] = -0.8e-10
    with pytest.raises(MeasureError, match="negative"):
        measure.noise_by_device(names, powers, devices, "onoise_total_", "onoise_total")


def test_sources_that_miss_the_total_fail():
    names, powers, devices = case_sources()
    powers = powers.copy()
    powers[names.index("onoise_total")] = 2e-9
    with pytest.raises(MeasureError, match="add up"):
        measure.noise_by_device(names, powers, devices, "onoise_total_", "onoise_total")


def test_source_of_an_unlisted_device_fails():
    names, powers, devices = case_sources()
    del devices["q.xcore.xq.qnpn13g2"]
    with pytest.raises(MeasureError, match="no listed device"):
        measure.noise_by_device(names, powers, devices, "onoise_total_", "onoise_total")


BAND = np.logspace(1, 5, 81)


def test_white_noise_densities_and_integral():
    figures = measure.noise_figures(BAND, np.full(81, 1e-14), 0.6)
    assert figures["density_1khz_nv"] == pytest.approx(100.0)
    assert figures["density_100khz_nv"] == pytest.approx(100.0)
    assert figures["integrated_uv"] == pytest.approx(np.sqrt(1e-14 * (100e3 - 10)) * 1e6)
    assert figures["vref_op_v"] == pytest.approx(0.6)


def test_flicker_noise_integrates_to_a_logarithm():
    figures = measure.noise_figures(BAND, 1e-10 / BAND, 0.6)
    assert figures["density_10hz_nv"] == pytest.approx(np.sqrt(1e-11) * 1e9)
    assert figures["density_1khz_nv"] == pytest.approx(np.sqrt(1e-13) * 1e9)
    assert figures["integrated_uv"] == pytest.approx(np.sqrt(1e-10 * np.log(1e4)) * 1e6)


def test_noise_in_the_other_state_fails():
    with pytest.raises(MeasureError, match="working state"):
        measure.noise_figures(BAND, np.full(81, 1e-14), 0.03)


def test_noise_band_cut_short_fails():
    with pytest.raises(MeasureError, match="not 10 to 100000 Hz"):
        measure.noise_figures(BAND[:-4], np.full(77, 1e-14), 0.6)


def noise_folder(folder):
    """Files of a noise run whose white spectrum integrates to the case's 1e-9 V^2."""
    density = 1e-9 / (100e3 - 10)
    write_table(folder / "noise.txt", ["frequency", "onoise_spectrum"], [BAND, np.full(81, density)])
    (folder / "noise_op.txt").write_text("0.6006\n")
    (folder / "noise_sources.raw").write_text(open(sources_raw_path()).read())
    (folder / "noise_listing.txt").write_text(open(os.path.join(CASES, "noise_listing.txt")).read())
    write_raw(folder / "noise_sources_1khz.raw", [
        ("frequency", 1e3),
        ("onoise_spectrum", density),
        ("onoise_n.xcore.xr.x0.nr1_body thermal noise", 0.1 * density),
        ("onoise_n.xcore.xr.x1.nr1_body thermal noise", 0.05 * density),
        ("onoise_n.xcore.xm1.nsg13_hv_nmos_flicker", 0.85 * density),
    ])


def test_noise_from_files(tmp_path):
    noise_folder(tmp_path)
    figures = measure.measure_noise(str(tmp_path))
    assert figures["integrated_uv"] == pytest.approx(np.sqrt(1e-9) * 1e6)
    assert figures["rppd_share_pct"] == pytest.approx(30.0)
    assert figures["rppd_share_1khz_pct"] == pytest.approx(15.0)


def test_noise_run_with_an_unlisted_resistor_fails(tmp_path):
    noise_folder(tmp_path)
    write_raw(tmp_path / "noise_sources_1khz.raw", [
        ("frequency", 1e3),
        ("onoise_spectrum", 1e-14),
        ("onoise_n.xcore.xr.x0.nr1_body thermal noise", 1e-14),
    ])
    with pytest.raises(MeasureError, match="x1.nr1"):
        measure.measure_noise(str(tmp_path))


def test_noise_totals_that_disagree_fail(tmp_path):
    noise_folder(tmp_path)
    write_table(tmp_path / "noise.txt", ["frequency", "onoise_spectrum"], [BAND, np.full(81, 2e-14)])
    with pytest.raises(MeasureError, match="integrates"):
        measure.measure_noise(str(tmp_path))


def test_noise_command(tmp_path):
    noise_folder(tmp_path)
    result = run_main("vref_noise", tmp_path)
    assert result.returncode == 0
    assert "rppd_share_pct = 30\n" in result.stdout
    (tmp_path / "noise_listing.txt").unlink()
    result = run_main("vref_noise", tmp_path)
    assert result.returncode == 1
    assert "noise_listing.txt" in result.stderr
