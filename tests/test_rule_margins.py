# ==============================================================================
# test_rule_margins.py  known answers for the rule margins of a GDS
# ==============================================================================

import math
import os
import random
import subprocess
import sys

import klayout.db as db
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "layout"))

import rule_margins  # noqa: E402
from rule_margins import MarginError  # noqa: E402

SCRIPT = os.path.join(ROOT, "layout", "rule_margins.py")

# The kit's layer numbers are written out again here, from its layer table,
# rather than taken from rule_margins.py, so that a wrong number in the
# script makes the test layouts fail.
ACTIV       = (1, 0)
NSD_BLOCK   = (7, 21)
PSD         = (14, 0)
IND         = (27, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)
METAL1      = (8, 0)
METAL2      = (10, 0)
TOPMETAL2   = (134, 0)


def write_gds(path, shapes, top="block"):
    """shapes maps a GDS layer to boxes in um, (left, bottom, right, top)."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for pair, boxes in shapes.items():
        index = layout.layer(*pair)
        for box in boxes:
            cell.shapes(index).insert(db.DBox(*box))
    layout.write(str(path))
    return str(path)


def figures(tmp_path, shapes):
    return rule_margins.figures_of(write_gds(tmp_path / "block.gds", shapes))


def tie(left, bottom, right, top):
    return {ACTIV: [(left, bottom, right, top)], PSD: [(left - 0.2, bottom - 0.2, right + 0.2, top + 0.2)]}


def shifted(shapes, dx):
    return {pair: [(left + dx, bottom, right + dx, top) for left, bottom, right, top in boxes]
            for pair, boxes in shapes.items()}


def merged(*groups):
    shapes = {}
    for group in groups:
        for pair, boxes in group.items():
            shapes.setdefault(pair, []).extend(boxes)
    return shapes


def run_script(path):
    return subprocess.run([sys.executable, SCRIPT, str(path)], capture_output=True, text=True)


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("far_edge, distance", [(20.0, 19.0), (22.0, 21.0)])
def test_lu_b_farthest_point_of_n_plus(tmp_path, far_edge, distance):
    # the near edge of the N+ area is 9 um from the tie, its far edge as given
    result = figures(tmp_path, merged(tie(0, 0, 1, 1), {ACTIV: [(10, 0, far_edge, 1)]}))
    assert result["lu_b_n_plus_areas"] == 1
    assert result["lu_b_ties"] == 1
    assert result["lu_b_distance"] == pytest.approx(distance, abs=0.02)
    assert result["lu_b_margin"] == pytest.approx(20.0 - distance, abs=0.02)


def test_lu_b_is_euclidean_on_a_diagonal(tmp_path):
    result = figures(tmp_path, merged(tie(0, 0, 1, 1), {ACTIV: [(13, 13, 15, 14)]}))
    assert result["lu_b_distance"] == pytest.approx(math.hypot(14, 13), abs=0.02)


def test_lu_b_farthest_point_between_two_ties(tmp_path):
    # the farthest point is halfway along the bar, not at a corner
    shapes = merged(tie(0, 0, 1, 1), tie(0, 30, 1, 31), {ACTIV: [(10, 0, 11, 31)]})
    assert figures(tmp_path, shapes)["lu_b_distance"] == pytest.approx(math.hypot(10, 14.5), abs=0.02)


def test_lu_b_ignores_n_plus_and_p_plus_inside_nwell(tmp_path):
    # a P+ area in the well beside the N+ area is no tie
    shapes = merged(tie(0, 0, 1, 1), {ACTIV: [(10, 0, 20, 1), (21, 0, 22, 1), (100, 0, 140, 1)],
                                      PSD:   [(20.8, -0.2, 22.2, 1.2)],
                                      NWELL: [(20.5, -1, 23, 2), (99, -1, 141, 2)]})
    result = figures(tmp_path, shapes)
    assert result["lu_b_n_plus_areas"] == 1
    assert result["lu_b_distance"] == pytest.approx(19.0, abs=0.02)


def test_lu_b_ignores_activ_under_nsd_block_and_pwell_block(tmp_path):
    shapes = merged(tie(0, 0, 1, 1), {ACTIV:       [(10, 0, 20, 1), (30, 0, 40, 1), (50, 0, 60, 1)],
                                      NSD_BLOCK:   [(29, -1, 41, 2)],
                                      PWELL_BLOCK: [(49, -1, 61, 2)]})
    result = figures(tmp_path, shapes)
    assert result["lu_b_n_plus_areas"] == 1
    assert result["lu_b_distance"] == pytest.approx(19.0, abs=0.02)


@pytest.mark.parametrize("order", [1, -1])
def test_lu_b_picks_the_worst_area_in_either_order(tmp_path, order):
    near = merged(tie(0, 0, 1, 1), {ACTIV: [(5, 0, 13, 1)]})
    far  = merged(tie(0, 0, 1, 1), {ACTIV: [(5, 0, 17, 1)]})
    first, second = [near, far][::order]
    result = figures(tmp_path, merged(first, shifted(second, 100)))
    assert result["lu_b_n_plus_areas"] == 2
    assert result["lu_b_distance"] == pytest.approx(16.0, abs=0.02)


def test_lu_b_without_n_plus_says_so(tmp_path):
    result = figures(tmp_path, merged(tie(0, 0, 1, 1), {METAL1: [(0, 0, 1, 1)]}))
    assert result["lu_b_n_plus_areas"] == 0
    assert "lu_b_distance" not in result
    assert "lu_b_margin" not in result


def test_lu_b_without_a_tie_is_a_violation(tmp_path):
    result = figures(tmp_path, {ACTIV: [(10, 0, 20, 1)]})
    assert result["lu_b_n_plus_areas"] == 1
    assert result["lu_b_ties"] == 0
    assert "lu_b_distance" not in result
    assert rule_margins.violations(result) == ["1 N+ areas outside a well and no substrate tie"]


# ------------------------------------------------------------------------------
# Wide-line spacing
# ------------------------------------------------------------------------------

def pair(x, width, space, length=5.0):
    """Two lines of one width at a space, from x."""
    return [(x, 0, x + width, length), (x + width + space, 0, x + 2 * width + space, length)]


def test_wide_metal1_pair_and_narrow_pair(tmp_path):
    # the narrow pair is closer and must not count
    result = figures(tmp_path, {METAL1: pair(0, 0.5, 0.30) + pair(10, 0.2, 0.19)})
    assert result["metal1_wide_lines"] == 2
    assert result["metal1_wide_space"] == pytest.approx(0.30, abs=1e-3)
    assert result["metal1_wide_required"] == pytest.approx(0.22)
    assert result["metal1_wide_margin"] == pytest.approx(0.08, abs=1e-3)


def test_wide_line_beside_a_narrow_line_counts(tmp_path):
    # one wide line between two narrow ones, and one wide line alone
    result = figures(tmp_path, {METAL1: [(-0.46, 0, -0.26, 5), (0, 0, 0.5, 5), (0.75, 0, 0.95, 5),
                                         (20, 0, 20.5, 5)]})
    assert result["metal1_wide_lines"] == 1
    assert result["metal1_wide_space"] == pytest.approx(0.25, abs=1e-3)


def test_short_run_and_exact_width_do_not_count(tmp_path):
    # a run of 0.9 um, and lines of 0.30 um, which is not wider than 0.3
    result = figures(tmp_path, {METAL1: pair(0, 0.5, 0.2, length=0.9) + pair(10, 0.30, 0.2)})
    assert result["metal1_wide_lines"] == 0
    assert "metal1_wide_space" not in result


@pytest.mark.parametrize("order", [1, -1])
def test_smallest_wide_space_in_either_order(tmp_path, order):
    first, second = (0.35, 0.27)[::order]
    result = figures(tmp_path, {METAL1: pair(0, 0.5, first) + pair(10, 0.5, second)})
    assert result["metal1_wide_space"] == pytest.approx(0.27, abs=1e-3)
    assert result["metal1_wide_margin"] == pytest.approx(0.05, abs=1e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_margin_over_both_rules_in_either_order(tmp_path, order):
    # 0.5 um beside 11 um lines with a 12 um run needs 0.6 um, which is worse
    # than 0.3 um beside 0.5 um lines
    narrow = {METAL1: pair(0, 0.5, 0.30)}
    broad  = {METAL1: pair(0, 11.0, 0.50, length=12.0)}
    first, second = [narrow, broad][::order]
    result = figures(tmp_path, merged(first, shifted(second, 40)))
    assert result["metal1_wide_space"] == pytest.approx(0.50, abs=1e-3)
    assert result["metal1_wide_required"] == pytest.approx(0.60)
    assert result["metal1_wide_margin"] == pytest.approx(-0.10, abs=1e-3)


def test_metal2_width_threshold(tmp_path):
    # lines of 0.39 um are wide on Metal1 but not on Metal2
    result = figures(tmp_path, {METAL2: pair(0, 0.40, 0.30) + pair(10, 0.39, 0.25),
                                METAL1: pair(0, 0.39, 0.25)})
    assert result["metal2_wide_space"] == pytest.approx(0.30, abs=1e-3)
    assert result["metal2_wide_margin"] == pytest.approx(0.06, abs=1e-3)
    assert result["metal1_wide_space"] == pytest.approx(0.25, abs=1e-3)
    assert result["metal1_wide_margin"] == pytest.approx(0.03, abs=1e-3)


def test_topmetal2_wide_pair(tmp_path):
    # the 4 um lines are not wide
    lines = pair(0, 6.0, 6.0, length=60.0) + pair(100, 4.0, 3.0, length=60.0)
    result = figures(tmp_path, {TOPMETAL2: lines})
    assert result["topmetal2_wide_space"] == pytest.approx(6.0, abs=1e-3)
    assert result["topmetal2_wide_margin"] == pytest.approx(1.0, abs=1e-3)


def test_topmetal2_inside_an_inductor_does_not_count(tmp_path):
    result = figures(tmp_path, {TOPMETAL2: pair(0, 6.0, 4.0, length=60.0), IND: [(-10, -10, 30, 70)]})
    assert result["topmetal2_wide_lines"] == 0


def test_layers_without_wide_lines_say_so(tmp_path):
    result = figures(tmp_path, {METAL1: pair(0, 0.5, 0.30)})
    for name in ("metal2", "metal3", "metal4", "metal5", "topmetal2"):
        assert result[f"{name}_wide_lines"] == 0
        assert f"{name}_wide_space" not in result


# ------------------------------------------------------------------------------
# The script
# ------------------------------------------------------------------------------

def test_script_prints_figures(tmp_path):
    path = write_gds(tmp_path / "block.gds", merged(tie(0, 0, 1, 1), {ACTIV: [(10, 0, 20, 1)],
                                                                     METAL1: pair(0, 0.5, 0.30)}))
    result = run_script(path)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["lu_b_distance"]) == pytest.approx(19.0, abs=0.02)
    assert float(printed["lu_b_margin"]) == pytest.approx(1.0, abs=0.02)
    assert float(printed["metal1_wide_margin"]) == pytest.approx(0.08, abs=1e-3)
    assert printed["metal2_wide_lines"] == "0"


def test_script_fails_on_a_tie_25_um_away(tmp_path):
    path = write_gds(tmp_path / "block.gds", merged(tie(0, 0, 1, 1), {ACTIV: [(10, 0, 26, 1)]}))
    result = run_script(path)
    assert result.returncode == 1
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["lu_b_distance"]) == pytest.approx(25.0, abs=0.02)
    assert "lu_b_margin is -5.0" in result.stderr


def test_script_fails_on_n_plus_without_a_tie(tmp_path):
    result = run_script(write_gds(tmp_path / "block.gds", {ACTIV: [(10, 0, 20, 1)]}))
    assert result.returncode == 1
    assert "lu_b_ties = 0" in result.stdout
    assert "no substrate tie" in result.stderr


def test_script_fails_on_a_negative_wide_margin(tmp_path):
    result = run_script(write_gds(tmp_path / "block.gds", {METAL2: pair(0, 0.5, 0.20)}))
    assert result.returncode == 1
    assert "metal2_wide_margin is -0.0400 um" in result.stderr


def test_script_passes_on_n_plus_within_reach_and_no_wide_lines(tmp_path):
    path = write_gds(tmp_path / "block.gds", merged(tie(0, 0, 1, 1), {ACTIV: [(10, 0, 14, 1)]}))
    result = run_script(path)
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""


def test_missing_gds_fails(tmp_path):
    result = run_script(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "no file" in result.stderr
    assert result.stdout == ""


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    result = run_script(path)
    assert result.returncode != 0
    assert "cannot read" in result.stderr
    assert result.stdout == ""


def test_cut_gds_fails(tmp_path):
    path = write_gds(tmp_path / "block.gds", {METAL1: pair(0, 0.5, 0.30)})
    with open(path, "rb") as handle:
        data = handle.read()
    with open(path, "wb") as handle:
        handle.write(data[: len(data) // 2])
    result = run_script(path)
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def test_gds_without_top_cell_fails(tmp_path):
    path = tmp_path / "empty.gds"
    db.Layout().write(str(path))
    result = run_script(path)
    assert result.returncode != 0
    assert "no top cell" in result.stderr
    assert result.stdout == ""


def test_gds_with_two_top_cells_fails(tmp_path):
    layout = db.Layout()
    layout.create_cell("first")
    layout.create_cell("second")
    path = tmp_path / "two.gds"
    layout.write(str(path))
    with pytest.raises(MarginError, match="2 top cells"):
        rule_margins.read_top(str(path))


def test_wrong_arguments_fail():
    result = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True)
    assert result.returncode == 2
    assert "usage" in result.stderr
