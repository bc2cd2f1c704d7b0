# ==============================================================================
# test_process_mc.py  known answers for the process and mismatch run
# ==============================================================================

import csv
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "runs"))

import process_mc  # noqa: E402
from measure import MeasureError  # noqa: E402


def write_run(folder, time, vref):
    with open(os.path.join(folder, process_mc.VECTORS), "w") as handle:
        handle.write("time v(vref)\n")
        for point, value in zip(time, vref):
            handle.write(f"{point:.9e} {value:.9e}\n")


def overshoot(peak=0.65, final=0.6, stop=60e-6):
    """Straight rise to the peak at 12 us, straight fall to final at 15 us."""
    time = np.linspace(0, stop, 6001)
    vref = np.interp(time, [0, 12e-6, 15e-6, stop], [0, peak, final, final])
    return time, vref


# ------------------------------------------------------------------------------
# Figures of one seed
# ------------------------------------------------------------------------------

def test_figures_of_an_overshoot(tmp_path):
    write_run(tmp_path, *overshoot())
    figures = process_mc.seed_figures(str(tmp_path))
    assert figures["vref_v"] == pytest.approx(0.6)
    assert figures["vref_peak_v"] == pytest.approx(0.65)
    # the fall leaves the 1 % band at 0.606 V, 0.88 of the way from 12 to 15 us
    assert figures["settle_us"] == pytest.approx(14.64, abs=0.01)


def test_figures_of_an_undershoot(tmp_path):
    time = np.linspace(0, 60e-6, 6001)
    vref = np.interp(time, [0, 12e-6, 15e-6, 60e-6], [0, 0.55, 0.6, 0.6])
    write_run(tmp_path, time, vref)
    figures = process_mc.seed_figures(str(tmp_path))
    assert figures["vref_peak_v"] == pytest.approx(0.6)
    assert figures["settle_us"] == pytest.approx(14.64, abs=0.01)


def test_missing_run_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        process_mc.seed_figures(str(tmp_path))


def test_garbled_run_fails(tmp_path):
    (tmp_path / process_mc.VECTORS).write_text("time v(vref)\n0 0.1\n1e-6 oops\n")
    with pytest.raises(MeasureError, match="not a number"):
        process_mc.seed_figures(str(tmp_path))


def test_run_cut_short_fails(tmp_path):
    write_run(tmp_path, *overshoot(stop=30e-6))
    with pytest.raises(MeasureError, match="short of"):
        process_mc.seed_figures(str(tmp_path))


def test_core_left_in_its_zero_state_fails(tmp_path):
    time = np.linspace(0, 60e-6, 601)
    write_run(tmp_path, time, np.full_like(time, 0.002))
    with pytest.raises(MeasureError, match="not the working state"):
        process_mc.seed_figures(str(tmp_path))


# ------------------------------------------------------------------------------
# Spread
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("values", [[0.58, 0.60, 0.62], [0.62, 0.60, 0.58]])
def test_spread_in_either_order(values):
    figure = process_mc.spread(values)
    assert figure["min"] == pytest.approx(0.58)
    assert figure["max"] == pytest.approx(0.62)
    assert figure["mean"] == pytest.approx(0.60)
    assert figure["sigma"] == pytest.approx(0.02)
    assert figure["count"] == 3


def test_spread_of_nothing_fails():
    with pytest.raises(MeasureError):
        process_mc.spread([])


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def test_failed_seed_stays_in_the_table(tmp_path, capsys):
    measured = {"vref_v": 0.6, "settle_us": 10.5, "vref_peak_v": 0.62}
    results  = [(2, None, "ngspice exited with 1"), (1, measured, "")]
    assert process_mc.report(results, str(tmp_path)) == 1

    with open(tmp_path / process_mc.TABLE) as handle:
        rows = list(csv.DictReader(handle))
    assert [row["seed"] for row in rows] == ["1", "2"]
    assert float(rows[0]["settle_us"]) == pytest.approx(10.5)
    assert rows[1]["vref_v"] == ""
    assert rows[1]["failure"] == "ngspice exited with 1"
    assert "1 of 2 seeds measured, 1 failed" in capsys.readouterr().out


def test_all_seeds_measured_passes(tmp_path):
    results = [(seed, {"vref_v": 0.6 + seed / 1000, "settle_us": 10.0, "vref_peak_v": 0.62}, "")
               for seed in (1, 2)]
    assert process_mc.report(results, str(tmp_path)) == 0
