# ==============================================================================
# test_mismatch_groups.py  netlists of the mismatch-by-group run
# ==============================================================================

import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "runs"))

import mismatch_groups  # noqa: E402
from mismatch_groups import GroupError, rewrite, write_netlists  # noqa: E402

AMPLIFIER = """** a made-up amplifier
.subckt bgr_erramp VDD VSS INP INN OUT VBP
XM1 D1 INN TAIL VDD sg13_hv_pmos w=160u l=4u ng=16
XM3 D1 D1 VSS VSS sg13_hv_nmos w=3u l=12u ng=1
XRZ CZ O1 VSS rppd w=0.5e-6 l=116e-6 b=0
XCC OUT CZ cap_cmim w=35e-6 l=35e-6
.ends
"""


def test_devices_outside_the_group_lose_their_mismatch():
    text, kept, switched = rewrite(AMPLIFIER, "bgr_erramp", "res")
    assert (kept, switched) == (1, 3)
    lines = text.splitlines()
    assert lines[2].endswith("ng=16 mm_ok=0")
    assert lines[3].endswith("ng=1 mm_ok=0")
    assert "mm_ok" not in lines[4]
    assert lines[5].endswith("mm_ok=0")


def test_a_block_group_keeps_its_own_transistors_only():
    _, kept, switched = rewrite(AMPLIFIER, "bgr_erramp", "erramp")
    assert (kept, switched) == (2, 2)
    _, kept, switched = rewrite(AMPLIFIER.replace("bgr_erramp", "bgr_mirror"), "bgr_mirror", "erramp")
    assert (kept, switched) == (0, 4)


def test_group_all_switches_nothing_off():
    text, kept, switched = rewrite(AMPLIFIER, "bgr_erramp", "all")
    assert (kept, switched) == (4, 0)
    assert "mm_ok" not in text


def test_garbled_netlist_fails():
    with pytest.raises(GroupError):
        rewrite("XM1 D1 INN TAIL VDD sg13_hv_pmos w=1u l=1u\n", "bgr_erramp", "all")
    with pytest.raises(GroupError):
        rewrite(AMPLIFIER.replace("ng=16", "ng=16\n+ mm_ok=1"), "bgr_erramp", "all")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(GroupError):
        write_netlists("erramp", str(tmp_path / "none"), str(tmp_path / "out"))


def test_unknown_group_fails(tmp_path):
    with pytest.raises(GroupError):
        write_netlists("nogroup", str(tmp_path), str(tmp_path / "out"))


def test_group_with_no_device_fails(tmp_path):
    source = tmp_path / "source"
    source.mkdir()
    for cell in mismatch_groups.CELLS:
        without_capacitor = AMPLIFIER.replace("XCC OUT CZ cap_cmim w=35e-6 l=35e-6\n", "")
        (source / f"{cell}.spice").write_text(without_capacitor.replace("bgr_erramp", cell))
    with pytest.raises(GroupError):
        write_netlists("cap", str(source), str(tmp_path / "out"))
    assert write_netlists("erramp", str(source), str(tmp_path / "out")) == 2
