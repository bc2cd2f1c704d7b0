# ==============================================================================
# test_plots.py  readers of the datasheet plots
# ==============================================================================

import os
import shutil
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "doc", "plots"))

import plots  # noqa: E402
from plots import PlotError  # noqa: E402
from measure import MeasureError  # noqa: E402
from test_measure import write_table  # noqa: E402

CASES = os.path.join(HERE, "cases")


def bench_folder(run, bench, corner):
    folder = run / "spec" / bench / corner
    folder.mkdir(parents=True)
    return folder


# ------------------------------------------------------------------------------
# Supply rejection
# ------------------------------------------------------------------------------

def test_psrr_is_the_inverse_magnitude_in_db():
    response = np.array([1e-3 + 0j, 3e-3 + 4e-3j])
    assert plots.psrr_db(response) == pytest.approx([60.0, -20 * np.log10(5e-3)])


def test_psrr_from_real_and_imaginary_columns(tmp_path):
    folder = bench_folder(tmp_path, "psrr", "tt")
    frequency = np.logspace(1, 7, 7)
    response = np.full(7, 3e-4 - 4e-4j)
    write_table(folder / "psrr.txt", ["frequency", "v(vref)", "v(vref)"],
                [frequency, response.real, response.imag])
    (folder / "psrr_op.txt").write_text("0.6\n")
    found, rejection = plots.read_psrr(str(tmp_path), "tt")
    assert found == pytest.approx(frequency)
    assert rejection == pytest.approx(np.full(7, 66.0206), abs=1e-3)


def test_psrr_of_the_other_state_fails(tmp_path):
    folder = bench_folder(tmp_path, "psrr", "tt")
    write_table(folder / "psrr.txt", ["frequency", "v(vref)", "v(vref)"],
                [np.logspace(1, 7, 7), np.full(7, 1e-3), np.zeros(7)])
    (folder / "psrr_op.txt").write_text("0.01\n")
    with pytest.raises(MeasureError, match="working state"):
        plots.read_psrr(str(tmp_path), "tt")


def test_missing_corner_fails(tmp_path):
    bench_folder(tmp_path, "psrr", "tt")
    with pytest.raises(PlotError, match="slow"):
        plots.read_psrr(str(tmp_path), "slow")


def test_garbled_wrdata_file_fails(tmp_path):
    folder = bench_folder(tmp_path, "tempco", "tt")
    shutil.copy(os.path.join(CASES, "garbled.txt"), folder / "tempco.txt")
    with pytest.raises(MeasureError, match="not a number"):
        plots.read_columns(str(folder / "tempco.txt"), "temperature", "vref")


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def test_noise_density_from_power(tmp_path):
    folder = bench_folder(tmp_path, "noise", "tt")
    frequency = np.logspace(1, 5, 81)
    write_table(folder / "noise.txt", ["frequency", "onoise_spectrum"], [frequency, np.full(81, 4e-14)])
    (folder / "noise_op.txt").write_text("0.6\n")
    found, density, figures = plots.read_noise(str(tmp_path))
    assert density == pytest.approx(np.full(81, 200.0))
    assert figures["integrated_uv"] == pytest.approx(np.sqrt(4e-14 * (100e3 - 10)) * 1e6)


# ------------------------------------------------------------------------------
# Window histogram
# ------------------------------------------------------------------------------

def test_window_values_by_corner():
    by_corner, temperatures = plots.read_window(os.path.join(CASES, "plots_values.csv"))
    assert sorted(by_corner) == ["fast", "slow", "tt"]
    assert temperatures == ["-40", "27", "125"]
    assert by_corner["tt"] == pytest.approx([0.6106123, 0.602])
    assert by_corner["slow"] == pytest.approx([0.6057, 0.599])


def test_window_garbled_value_fails(tmp_path):
    text = open(os.path.join(CASES, "plots_values.csv")).read()
    (tmp_path / "values.csv").write_text(text.replace("0.6057000", "0.6O57"))
    with pytest.raises(PlotError, match="line 5: not a number"):
        plots.read_window(str(tmp_path / "values.csv"))


def test_window_garbled_place_fails(tmp_path):
    text = open(os.path.join(CASES, "plots_values.csv")).read()
    (tmp_path / "values.csv").write_text(text.replace("tt temp=27 sample 1", "tt 27 1"))
    with pytest.raises(PlotError, match="place"):
        plots.read_window(str(tmp_path / "values.csv"))


def test_window_without_rows_fails(tmp_path):
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\nidd,tt,33,uA,schematic\n")
    with pytest.raises(PlotError, match="no vref_window"):
        plots.read_window(str(tmp_path / "values.csv"))
    with pytest.raises(PlotError, match="cannot read"):
        plots.read_window(str(tmp_path / "absent.csv"))


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

def test_model_table():
    celsius, simulated, model = plots.read_model(os.path.join(CASES, "plots_model.csv"))
    assert celsius == pytest.approx([-40, 27, 125])
    assert simulated == pytest.approx([0.6012, 0.6021, 0.6015])
    assert model == pytest.approx([0.6010, 0.6020, 0.6018])


@pytest.mark.parametrize("old, new, message", [
    ("vref_sim_v,vref_model_v", "vref_model_v,vref_sim_v", "header"),
    ("0.6021,", "0.6021;", "fields"),
    ("0.6018", "O.6018", "not a number"),
    ("125,", "20,", "increasing"),
])
def test_garbled_model_table_fails(tmp_path, old, new, message):
    text = open(os.path.join(CASES, "plots_model.csv")).read()
    (tmp_path / "model.csv").write_text(text.replace(old, new))
    with pytest.raises((PlotError, MeasureError), match=message):
        plots.read_model(str(tmp_path / "model.csv"))


def test_model_plot_from_a_run_and_its_failure(tmp_path, capsys):
    for corner in plots.CORNERS:
        shutil.copy(os.path.join(CASES, "plots_model.csv"), bench_folder(tmp_path, "model", corner) / "model.csv")
    out = tmp_path / "png"
    out.mkdir()
    assert plots.main([str(tmp_path), "--run", "case run", "--only", "model", "--out", str(out)]) == 0
    assert (out / "model.png").stat().st_size > 0

    os.remove(tmp_path / "spec" / "model" / "fast" / "model.csv")
    assert plots.main([str(tmp_path), "--run", "case run", "--only", "model", "--out", str(out)]) == 1
    assert "fast" in capsys.readouterr().err


def test_plot_without_its_caption_or_folder_fails(tmp_path, capsys):
    out = str(tmp_path)
    assert plots.main(["--run", "case run", "--only", "noise", "--out", out]) == 1
    assert "--noise" in capsys.readouterr().err
    assert plots.main(["--run", "case run", "--only", "psrr", "--out", out]) == 1
    assert "no run folder" in capsys.readouterr().err
