# ==============================================================================
# test_records.py  known answers for the model's spread and noise records
# ==============================================================================

import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, ROOT)

from model import records  # noqa: E402
from model.vref_model import ModelError  # noqa: E402

CASES = os.path.join(HERE, "cases")


def write(path, text):
    with open(path, "w") as handle:
        handle.write(text)
    return str(path)


def test_groups_file_of_the_project_reads_in_volts():
    groups = records.read_groups()
    assert groups["bipolars"] == (pytest.approx(3.29e-3), pytest.approx(4.45e-3))
    assert records.WHOLE_GROUP in groups


def test_groups_file_missing_or_garbled_fails(tmp_path):
    with pytest.raises(ModelError):
        records.read_groups(str(tmp_path / "none.csv"))
    garbled = write(tmp_path / "groups.csv", "group,sigma_27c_mv,sigma_125c_mv\nevery device,5.6,x\n")
    with pytest.raises(ModelError):
        records.read_groups(garbled)


def test_sample_sigma_of_one_corner_and_temperature(tmp_path):
    values = write(tmp_path / "values.csv",
                   "row,where,value,unit,netlist\n"
                   "vref_window,tt temp=27 sample 1,0.598,V,schematic\n"
                   "vref_window,tt temp=27 sample 2,0.602,V,schematic\n"
                   "vref_window,tt temp=125 sample 1,0.500,V,schematic\n"
                   "vref_window,slow temp=27 sample 1,0.700,V,schematic\n"
                   "vref_typ,tt,0.9,V,schematic\n")
    sigma, count = records.sample_sigma(values, "tt", 27)
    assert count == 2
    assert sigma == pytest.approx(2.8284e-3, rel=1e-4)


def test_sample_sigma_needs_two_samples(tmp_path):
    values = write(tmp_path / "values.csv",
                   "row,where,value,unit,netlist\nvref_window,tt temp=27 sample 1,0.598,V,schematic\n")
    with pytest.raises(ModelError):
        records.sample_sigma(values, "tt", 27)


def test_figures_read_and_garbled_fail(tmp_path):
    good = write(tmp_path / "post.log", "density_1khz_nv = 509.5\nrppd_share_1khz_pct = 6.3\n")
    assert records.read_figures(good) == {"density_1khz_nv": 509.5, "rppd_share_1khz_pct": 6.3}
    with pytest.raises(ModelError):
        records.read_figures(write(tmp_path / "bad.log", "density_1khz_nv = 5o9\n"))
    with pytest.raises(ModelError):
        records.read_figures(str(tmp_path / "none.log"))
