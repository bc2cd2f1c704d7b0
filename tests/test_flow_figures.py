# ==============================================================================
# test_flow_figures.py  known answers for the flow's route and slack figures
# ==============================================================================
# flow_route_clean.* and flow_sta_slow.log come from a run of flow/run.py.
# flow_route_three.* come from OpenROAD's detailed router stopped after its
# first pass on the same design, with three violations left.

import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "flow"))

from flow_figures import FigureError, check_annotation, route_violations, worst_slack  # noqa: E402

CASES = os.path.join(HERE, "cases")


def case(name):
    return os.path.join(CASES, name)


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


# ------------------------------------------------------------------------------
# Route violations
# ------------------------------------------------------------------------------

def test_clean_route_reads_zero():
    assert route_violations(case("flow_route_clean.json"), case("flow_route_clean.rpt")) == 0


def test_route_with_three_violations():
    assert route_violations(case("flow_route_three.json"), case("flow_route_three.rpt")) == 3


def test_report_that_disagrees_with_the_metrics_fails():
    with pytest.raises(FigureError, match="lists 0 violations"):
        route_violations(case("flow_route_three.json"), case("flow_route_clean.rpt"))
    with pytest.raises(FigureError, match="lists 3 violations"):
        route_violations(case("flow_route_clean.json"), case("flow_route_three.rpt"))


def test_missing_route_inputs_fail(tmp_path):
    with pytest.raises(FigureError, match="cannot read"):
        route_violations(str(tmp_path / "none.json"), case("flow_route_clean.rpt"))
    with pytest.raises(FigureError, match="cannot read"):
        route_violations(case("flow_route_clean.json"), str(tmp_path / "none.rpt"))


def test_garbled_metrics_fail(tmp_path):
    with pytest.raises(FigureError, match="not JSON"):
        route_violations(write(tmp_path, "cut.json", '{"detailedroute__route__drc_errors": '),
                         case("flow_route_clean.rpt"))
    with pytest.raises(FigureError, match="has no"):
        route_violations(write(tmp_path, "other.json", '{"detailedroute__route__drc_errors__iter:0": 0}'),
                         case("flow_route_clean.rpt"))
    with pytest.raises(FigureError, match="is 'none'"):
        route_violations(write(tmp_path, "text.json", '{"detailedroute__route__drc_errors": "none"}'),
                         case("flow_route_clean.rpt"))


# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------

def test_slack_of_the_slow_corner():
    assert worst_slack(case("flow_sta_slow.log")) == pytest.approx(3.3339, abs=1e-6)


@pytest.mark.parametrize("setup, hold", [("0.7500", "-0.2500"), ("-0.2500", "0.7500")])
def test_worst_of_unequal_setup_and_hold(tmp_path, setup, hold):
    forward = write(tmp_path, "forward.log", f"worst slack max {setup}\nworst slack min {hold}\n")
    backward = write(tmp_path, "backward.log", f"worst slack min {hold}\nworst slack max {setup}\n")
    assert worst_slack(forward) == pytest.approx(-0.25)
    assert worst_slack(backward) == pytest.approx(-0.25)


def test_missing_log_fails(tmp_path):
    with pytest.raises(FigureError, match="cannot read"):
        worst_slack(str(tmp_path / "none.log"))


@pytest.mark.parametrize("text, message", [
    ("", "no worst slack max or min"),
    ("worst slack max 3.3339\n", "no worst slack min"),
    ("worst slack max INF\nworst slack min INF\n", "no path was timed"),
    ("worst slack max 3.33.9\nworst slack min 16.36\n", "reads '3.33.9'"),
    ("worst slack max 3.3\nworst slack max 3.4\nworst slack min 16.36\n", "printed twice"),
    ("Warning: There are 2 unconstrained endpoints.\nworst slack max 3.3\nworst slack min 16.36\n",
     "not every port is timed"),
    ("Warning: There is 1 input port missing set_input_delay.\nworst slack max 3.3\nworst slack min 16.36\n",
     "not every port is timed"),
])
def test_garbled_log_fails(tmp_path, text, message):
    with pytest.raises(FigureError, match=message):
        worst_slack(write(tmp_path, "sta.log", text))


def test_annotation_of_every_driver_passes(tmp_path):
    log = write(tmp_path, "sta.log", "Found 0 unannotated drivers.\nFound 0 partially unannotated drivers.\n")
    check_annotation(log)


@pytest.mark.parametrize("text, message", [
    ("Found 3 unannotated drivers.\nFound 0 partially unannotated drivers.\n", "3 unannotated"),
    ("Found 0 unannotated drivers.\nFound 2 partially unannotated drivers.\n", "2 partially"),
    ("Found 0 unannotated drivers.\n", "no count of partially"),
    ("", "no count of unannotated"),
])
def test_missing_or_partial_annotation_fails(tmp_path, text, message):
    with pytest.raises(FigureError, match=message):
        check_annotation(write(tmp_path, "sta.log", text))
