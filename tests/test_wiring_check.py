# ==============================================================================
# test_wiring_check.py  netlist edits and figures of the wiring check
# ==============================================================================

import json
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "runs"))

import wiring_check as check  # noqa: E402
from wiring_check import WiringError  # noqa: E402

ARRAY = """\
* extracted
.subckt strings VA VREF VSS
X0 VA net_1 VSS rppd l=10u w=0.5u
X1 net_1 VSS VSS rppd l=10u w=0.5u
X2 VREF n3h VSS rppd l=10u w=0.5u
X3 VSS n3h VSS rppd l=10u w=0.5u
X4 n3h VSS VSS rppd l=10u w=0.5u
X5 VSS VSS VSS rppd l=10u w=0.5u
Cw0 VA VSS 1e-15
.ends
.subckt other VA VSS
R0 VA VSS 1k
.ends
""".splitlines()

MIRROR = """\
.subckt mirror VDD G XA XB
X0 VDD G XA VDD sg13_hv_pmos w=2u l=12u
X1 XA G VDD VDD sg13_hv_pmos w=2u l=12u
X2 VDD G XB VDD sg13_hv_pmos w=2u l=12u
X3 VDD VDD VDD VDD sg13_hv_pmos w=2u l=12u
.ends
""".splitlines()


def body(lines, name):
    start, end, _ = check.subckt_span(lines, name)
    return lines[start + 1:end]


# ------------------------------------------------------------------------------
# Series resistance at a port
# ------------------------------------------------------------------------------
def test_series_moves_every_device_of_the_port_inside():
    edited = check.insert_series(ARRAY, "strings", "VA", 125.0, "wire_r2a")
    inside = body(edited, "strings")
    assert "X0 VA_wire net_1 VSS rppd l=10u w=0.5u" in inside
    assert "Cw0 VA_wire VSS 1e-15" in inside
    assert inside[-1] == "xwire_r2a VA VA_wire Rparasitic R=125"
    assert ".subckt strings VA VREF VSS" in edited
    assert body(edited, "other") == ["R0 VA VSS 1k"]


def test_series_fails_on_a_missing_port_subcircuit_or_taken_name():
    with pytest.raises(WiringError):
        check.insert_series(ARRAY, "strings", "VB", 1.0, "wire")
    with pytest.raises(WiringError):
        check.insert_series(ARRAY, "nowhere", "VA", 1.0, "wire")
    once = check.insert_series(ARRAY, "strings", "VA", 1.0, "wire")
    with pytest.raises(WiringError):
        check.insert_series(once, "strings", "VA", 1.0, "wire")


# ------------------------------------------------------------------------------
# Rail resistance to a branch's sources
# ------------------------------------------------------------------------------
def test_sources_split_either_orientation_and_keep_the_bulk():
    edited = check.insert_sources(MIRROR, "mirror", "XA", "VDD", 0.3, "wire_a")
    inside = body(edited, "mirror")
    assert inside[0] == "X0 VDD_XA G XA VDD sg13_hv_pmos w=2u l=12u"
    assert inside[1] == "X1 XA G VDD_XA VDD sg13_hv_pmos w=2u l=12u"
    assert inside[2] == "X2 VDD G XB VDD sg13_hv_pmos w=2u l=12u"
    assert inside[3] == "X3 VDD VDD VDD VDD sg13_hv_pmos w=2u l=12u"
    assert inside[-1] == "xwire_a VDD VDD_XA Rparasitic R=0.3"


def test_sources_fail_where_no_device_matches():
    with pytest.raises(WiringError):
        check.insert_sources(MIRROR, "mirror", "XO", "VDD", 0.3, "wire")


# ------------------------------------------------------------------------------
# Ground star
# ------------------------------------------------------------------------------
CORE = """\
.subckt bgr_core VDD VSS
xstar VSS R1_FOOT Q1_EMITTER bgr_star
.ends bgr_core
.subckt bgr_star VSS R1_FOOT Q1_EMITTER
* straps
xstrapr1  R1_FOOT     VSS  Rparasitic R=0.5
xstrapq1  Q1_EMITTER  VSS  Rparasitic R=2
.ends bgr_star
""".splitlines()


def test_star_straps_with_their_figure_names_and_values():
    assert check.star_straps(CORE) == [("xstrapr1", "star_r1", 0.5), ("xstrapq1", "star_q1", 2.0)]
    edited = check.with_straps(CORE, {"xstrapq1": 1e-6})
    assert body(edited, "bgr_star")[1:] == ["xstrapr1  R1_FOOT     VSS  Rparasitic R=0.5",
                                            "xstrapq1 Q1_EMITTER VSS Rparasitic R=1e-06"]
    assert body(edited, "bgr_core") == body(CORE, "bgr_core")


def test_star_fails_without_straps_or_with_a_strap_of_no_value():
    with pytest.raises(WiringError):
        check.star_straps(CORE[:3])
    empty = CORE[:3] + [".subckt bgr_star VSS", ".ends bgr_star"]
    with pytest.raises(WiringError):
        check.star_straps(empty)
    garbled = [line.replace("R=2", "R=two") for line in CORE]
    with pytest.raises(WiringError):
        check.star_straps(garbled)
    plain = [line.replace("Rparasitic R=2", "R=2") for line in CORE]
    with pytest.raises(WiringError):
        check.star_straps(plain)


def test_star_of_the_project_reads():
    with open(check.CORE_FILE) as handle:
        straps = check.star_straps(handle.read().splitlines())
    assert {identity for _, identity, _ in straps} == {"star_r1", "star_q1", "star_r3",
                                                       "star_r2a", "star_r2b"}


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
TEMPERATURES = [-40, -25, 27, 85, 125]


def test_change_in_microvolts_and_ppm_per_kelvin_with_its_sign():
    baseline = check.end_points(TEMPERATURES, [0.6001, 0.6002, 0.6000, 0.5999, 0.5998])
    # 10 uV lower at -40 C, 20 uV lower at 27 C, 43 uV lower at 125 C
    variant = check.end_points(TEMPERATURES, [0.60009, 0.6002, 0.59998, 0.5999, 0.599757])
    uv, ppm = check.change(baseline, variant, 0.6)
    assert uv == pytest.approx(-20.0, abs=1e-6)
    assert ppm == pytest.approx(-33e-6 / 0.6 / 165 * 1e6, rel=1e-9)
    back_uv, back_ppm = check.change(variant, baseline, 0.6)
    assert back_uv == pytest.approx(20.0, abs=1e-6)
    assert back_ppm == pytest.approx(-ppm)


def test_end_points_refuse_a_missing_end_or_a_run_in_the_zero_state():
    with pytest.raises(WiringError):
        check.end_points([-25, 27, 125], [0.6, 0.6, 0.6])
    with pytest.raises(WiringError):
        check.end_points(TEMPERATURES, [0.00013, 0.6, 0.6, 0.6, 0.6])


# ------------------------------------------------------------------------------
# Path files
# ------------------------------------------------------------------------------
def write(path, entries):
    with open(path, "w") as handle:
        handle.write(entries if isinstance(entries, str) else json.dumps(entries))
    return str(path)


def test_path_files_missing_garbled_or_incomplete_fail(tmp_path):
    good = {"id": "r1", "block": "b", "path": "p", "ohms": 1.0, "insert": {"port": "VA"}}
    assert check.read_paths(write(tmp_path / "good.json", [good]))[0]["id"] == "r1"
    with pytest.raises(WiringError):
        check.read_paths(str(tmp_path / "none.json"))
    with pytest.raises(WiringError):
        check.read_paths(write(tmp_path / "garbled.json", "[{"))
    with pytest.raises(WiringError):
        check.read_paths(write(tmp_path / "empty.json", []))
    for key in ("id", "insert"):
        broken = dict(good)
        del broken[key]
        with pytest.raises(WiringError):
            check.read_paths(write(tmp_path / f"no_{key}.json", [broken]))
    with pytest.raises(WiringError):
        check.read_paths(write(tmp_path / "twice.json", [good, good]))
    with pytest.raises(WiringError):
        check.read_paths(write(tmp_path / "zero.json", [dict(good, ohms=0)]))
    with pytest.raises(WiringError):
        check.read_paths(write(tmp_path / "word.json", [dict(good, ohms="ten")]))


def test_apply_path_refuses_an_unknown_place():
    entry = {"id": "x", "block": "strings", "path": "p", "ohms": 1.0, "insert": {"pin": "VA"}}
    with pytest.raises(WiringError):
        check.apply_path(ARRAY, entry)


def test_units_get_their_self_heating_off_once():
    lines = ["X0 VA VA emitter VSS npn13g2 nx=1",
             "X1 VB VB VPTAT VSS npn13g2 nx=1 selft=0",
             "X2 VA net_1 VSS rppd l=10u w=0.5u"]
    edited = check.without_self_heating(lines)
    assert edited == ["X0 VA VA emitter VSS npn13g2 nx=1 selft=0", lines[1], lines[2]]


def test_step_of_the_one_transient_is_set():
    deck = "* deck\n.control\n  tran 100n $stop\n.endc\n"
    assert check.with_step(deck, "50n") == "* deck\n.control\n  tran 50n $stop\n.endc\n"
    with pytest.raises(WiringError):
        check.with_step("* deck\n.end\n", "50n")
    with pytest.raises(WiringError):
        check.with_step(deck + "tran 1n 1u\n", "50n")
