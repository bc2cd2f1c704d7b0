# ==============================================================================
# test_wiring.py  known answers for the wiring resistance of a GDS
# ==============================================================================

import os
import random
import subprocess
import sys

import klayout.db as db
import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "layout"))

import wiring  # noqa: E402
from wiring import Terminal, WiringError  # noqa: E402

SCRIPT = os.path.join(ROOT, "layout", "wiring.py")

# The kit's layer numbers and table values are written out again here, so
# that a wrong number in the script makes these layouts fail.
METAL1  = (8, 0)
VIA1    = (19, 0)
METAL2  = (10, 0)
GATPOLY = (5, 0)
CONT    = (6, 0)
POLYRES = (128, 0)

METAL1_SHEET = 0.110
METAL2_SHEET = 0.088
VIA1_CUT     = 9.0

ITF = """$ test stack in the kit's format
TECHNOLOGY = test

CONDUCTOR TopMetal1         {THICKNESS=2.0    WMIN=1.5 SMIN=1.5 RPSQ=0.018 }
CONDUCTOR Metal5            {THICKNESS=0.490  WMIN=0.2 SMIN=0.21 RPSQ=0.088 }
CONDUCTOR Metal4            {THICKNESS=0.490  WMIN=0.2 SMIN=0.21 RPSQ=0.088 }
CONDUCTOR Metal3            {THICKNESS=0.490  WMIN=0.2 SMIN=0.21 RPSQ=0.088 }
CONDUCTOR Metal2            {THICKNESS=0.490  WMIN=0.2 SMIN=0.21 RPSQ=0.088 }
DIELECTRIC ox1 \t            {THICKNESS=0.920  ER=4.1 }
CONDUCTOR Metal1            {THICKNESS=0.420  WMIN=0.16 SMIN=0.18 RPSQ=0.110 }
VIA TopVia1 \t\t            { FROM=Metal5    TO=TopMetal1  AREA=0.1764 RPV=2.2 }
VIA Via4                    { FROM=Metal4    TO=Metal5     AREA=0.0361 RPV=9 }
VIA Via3                    { FROM=Metal3    TO=Metal4     AREA=0.0361 RPV=9 }
VIA Via2                    { FROM=Metal2    TO=Metal3     AREA=0.0361 RPV=9 }
VIA Via1                    { FROM=Metal1    TO=Metal2     AREA=0.0361 RPV=9 }
"""


@pytest.fixture
def stack(tmp_path):
    path = tmp_path / "stack.itf"
    path.write_text(ITF)
    return wiring.read_itf(str(path))


def write_gds(path, shapes, labels=()):
    """shapes maps a GDS layer to boxes in um, (left, bottom, right, top);
    labels are (text, layer, x, y)."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("block")
    for pair, boxes in shapes.items():
        index = layout.layer(*pair)
        for box in boxes:
            cell.shapes(index).insert(db.DBox(*box))
    for text, pair, x, y in labels:
        cell.shapes(layout.layer(*pair)).insert(db.DText(text, x, y))
    layout.write(str(path))
    return str(path)


def block_of(tmp_path, shapes, labels=()):
    return wiring.Block(write_gds(tmp_path / "block.gds", shapes, labels))


def cut(x, y):
    return (x - 0.095, y - 0.095, x + 0.095, y + 0.095)


# ------------------------------------------------------------------------------
# Interconnect table
# ------------------------------------------------------------------------------

def test_itf_values(stack):
    assert stack.sheet["Metal1"] == pytest.approx(0.110)
    assert stack.sheet["Metal4"] == pytest.approx(0.088)
    assert stack.sheet["TopMetal1"] == pytest.approx(0.018)
    assert stack.via["Via1"] / 0.0361 == pytest.approx(9.0)
    assert stack.via["TopVia1"] / 0.1764 == pytest.approx(2.2)


def test_itf_without_metal3_fails(tmp_path):
    path = tmp_path / "short.itf"
    path.write_text("".join(line + "\n" for line in ITF.splitlines() if "Metal3 " not in line))
    with pytest.raises(WiringError, match="no conductor Metal3"):
        wiring.read_itf(str(path))


def test_itf_without_via2_fails(tmp_path):
    path = tmp_path / "short.itf"
    path.write_text("".join(line + "\n" for line in ITF.splitlines() if "Via2 " not in line))
    with pytest.raises(WiringError, match="no via Via2"):
        wiring.read_itf(str(path))


def test_missing_itf_fails(tmp_path):
    with pytest.raises(WiringError, match="no interconnect table"):
        wiring.read_itf(str(tmp_path / "absent.itf"))


# ------------------------------------------------------------------------------
# Wires, vias and networks
# ------------------------------------------------------------------------------

def test_straight_wire_of_20_squares(tmp_path, stack):
    block = block_of(tmp_path, {METAL1: [(0, 0, 20, 1)]})
    ends = [Terminal("a", "Metal1", (0, 0, 0.1, 1)), Terminal("b", "Metal1", (19.9, 0, 20, 1))]
    network = wiring.terminal_network(block, ends, stack)
    assert network.resistance("a", "b") == pytest.approx(20 * METAL1_SHEET, rel=0.02)
    assert network.resistance("b", "a") == pytest.approx(network.resistance("a", "b"))


def via_block(tmp_path, centres):
    shapes = {METAL1: [(0, 0, 10, 1)], METAL2: [(9, 0, 20, 1)], VIA1: [cut(x, y) for x, y in centres]}
    return block_of(tmp_path, shapes)


def metal1_to_metal2(tmp_path, stack, centres):
    block = via_block(tmp_path, centres)
    ends = [Terminal("m1", "Metal1", (0, 0, 0.1, 1)), Terminal("m2", "Metal2", (19.9, 0, 20, 1))]
    return wiring.terminal_network(block, ends, stack).resistance("m1", "m2")


def test_metal1_to_metal2_through_a_via_array(tmp_path, stack):
    # metal to the array's centre at x = 9.5, and four cuts in parallel
    array = [(9.3, 0.3), (9.3, 0.7), (9.7, 0.3), (9.7, 0.7)]
    hand = 9.45 * METAL1_SHEET + VIA1_CUT / 4 + 10.45 * METAL2_SHEET
    assert metal1_to_metal2(tmp_path, stack, array) == pytest.approx(hand, rel=0.02)


def test_one_cut_adds_three_quarters_of_a_cut(tmp_path, stack):
    array = metal1_to_metal2(tmp_path, stack, [(9.3, 0.3), (9.3, 0.7), (9.7, 0.3), (9.7, 0.7)])
    single = metal1_to_metal2(tmp_path, stack, [(9.5, 0.5)])
    assert single - array == pytest.approx(0.75 * VIA1_CUT, rel=0.02)


def test_three_terminal_tee(tmp_path, stack):
    # arms of 20.4, 20.4 and 40.4 squares of 0.5 um from the junction's centre
    block = block_of(tmp_path, {METAL1: [(0, 0, 20.5, 0.5), (10, 0.5, 10.5, 20.5)]})
    ends = [Terminal("left", "Metal1", (0, 0, 0.1, 0.5)),
            Terminal("right", "Metal1", (20.4, 0, 20.5, 0.5)),
            Terminal("top", "Metal1", (10, 20.4, 10.5, 20.5))]
    arm, stem = 20.4 * METAL1_SHEET, 40.4 * METAL1_SHEET
    products = arm * arm + 2 * arm * stem
    hand = {("left", "right"): products / stem, ("left", "top"): products / arm, ("right", "top"): products / arm}

    resistors = wiring.terminal_network(block, ends, stack).resistors()
    assert len(resistors) == 3
    for a, b, ohms in resistors:
        assert ohms == pytest.approx(hand[(a, b)], rel=0.02)


@pytest.mark.parametrize("near, far, expected", [(0.25, 0.75, 1.71875), (0.75, 0.25, 1.16875)])
def test_effective_resistance_with_two_shares(tmp_path, stack, near, far, expected):
    # Segments of 10 squares between sink, near and far source: the first
    # carries 1 A and the second the far share.
    block = block_of(tmp_path, {METAL1: [(0, 0, 22, 1)]})
    ends = [Terminal("sink", "Metal1", (0.95, 0, 1.05, 1)),
            Terminal("near", "Metal1", (10.95, 0, 11.05, 1)),
            Terminal("far", "Metal1", (20.95, 0, 21.05, 1))]
    network = wiring.terminal_network(block, ends, stack)
    segment = 10 * METAL1_SHEET
    assert expected == pytest.approx(near * segment + far * segment * (1 + far))
    assert network.effective_resistance("sink", {"near": near, "far": far}) == pytest.approx(expected, rel=1e-3)
    assert network.effective_resistance("sink", {"far": 1.0}) == pytest.approx(2 * segment, rel=1e-3)


def test_shares_must_sum_to_one(tmp_path, stack):
    block = block_of(tmp_path, {METAL1: [(0, 0, 22, 1)]})
    ends = [Terminal("sink", "Metal1", (0.95, 0, 1.05, 1)), Terminal("far", "Metal1", (20.95, 0, 21.05, 1))]
    with pytest.raises(WiringError, match="sum to"):
        wiring.terminal_network(block, ends, stack).effective_resistance("sink", {"far": 0.5})


def test_terminal_on_no_metal_fails(tmp_path, stack):
    block = block_of(tmp_path, {METAL1: [(0, 0, 20, 1)]})
    ends = [Terminal("a", "Metal1", (0, 0, 0.1, 1)), Terminal("off", "Metal1", (30, 0, 30.1, 1))]
    with pytest.raises(WiringError, match="off touches no Metal1"):
        wiring.terminal_network(block, ends, stack)


def test_terminal_on_the_wrong_layer_fails(tmp_path, stack):
    block = block_of(tmp_path, {METAL1: [(0, 0, 20, 1)]})
    ends = [Terminal("a", "Metal1", (0, 0, 0.1, 1)), Terminal("b", "Metal2", (19.9, 0, 20, 1))]
    with pytest.raises(WiringError, match="b touches no Metal2"):
        wiring.terminal_network(block, ends, stack)


def test_terminals_on_separate_metal_fail(tmp_path, stack):
    block = block_of(tmp_path, {METAL1: [(0, 0, 10, 1), (11, 0, 20, 1)]})
    ends = [Terminal("a", "Metal1", (0, 0, 0.1, 1)), Terminal("b", "Metal1", (19.9, 0, 20, 1))]
    with pytest.raises(WiringError, match="no path"):
        wiring.terminal_network(block, ends, stack)


def test_singular_matrix_fails():
    # c has no conductance to a or b
    matrix = np.array([[1.0, -1.0, 0.0], [-1.0, 1.0, 0.0], [0.0, 0.0, 0.0]])
    network = wiring.TerminalNetwork(["a", "b", "c"], matrix)
    with pytest.raises(WiringError, match="singular"):
        network.effective_resistance("a", {"c": 1.0})
    with pytest.raises(WiringError, match="singular"):
        network.resistance("a", "b")
    assert wiring.TerminalNetwork(["a", "b"], matrix[:2, :2]).resistance("a", "b") == pytest.approx(1.0)


def test_missing_gds_fails(tmp_path):
    with pytest.raises(WiringError, match="no file"):
        wiring.Block(str(tmp_path / "absent.gds"))


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(3).randbytes(4096))
    with pytest.raises(WiringError, match="cannot read"):
        wiring.Block(str(path))


def test_command_line_fails_without_the_blocks(tmp_path):
    itf = tmp_path / "stack.itf"
    itf.write_text(ITF)
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path), "--itf", str(itf),
                             "--json", str(tmp_path / "paths.json")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "no file" in result.stderr
    assert not (tmp_path / "paths.json").exists()


# ------------------------------------------------------------------------------
# A string of three rppd bars from its port to its foot
# ------------------------------------------------------------------------------
# Bar 0 alone, then bars 1 and 2 in series. The port P reaches bar 0's bottom
# head on Metal2 through one cut, a Metal1 strip joins the top heads of bars
# 0 and 1 and another the bottom heads of bars 1 and 2, and bar 2's top head
# reaches the foot F on Metal2 through one cut.

def rarray_shapes():
    bodies, heads, conts, pads = [], [], [], []
    for x in (0, 1, 2):
        bodies.append((x - 0.25, -5, x + 0.25, 5))
        for y in (5.28, -5.28):
            heads.append((x - 0.25, 5.0 if y > 0 else -5.43, x + 0.25, 5.43 if y > 0 else -5.0))
            conts.append((x - 0.08, y - 0.08, x + 0.08, y + 0.08))
            pads.append((x - 0.23, y - 0.15, x + 0.23, y + 0.15))
    metal1 = pads + [(-0.23, 5.13, 1.23, 5.43), (0.77, -5.43, 2.23, -5.13)]
    metal2 = [(-0.15, -8.0, 0.15, -5.08), (1.85, 5.08, 2.15, 8.0)]
    shapes = {POLYRES: bodies, GATPOLY: heads, CONT: conts, METAL1: metal1, METAL2: metal2,
              VIA1: [cut(0, -5.28), cut(2, 5.28)],
              (10, 2): [(-0.15, -8.0, 0.15, -7.7), (1.85, 7.7, 2.15, 8.0)]}
    labels = [("P", (10, 25), 0.0, -7.85), ("F", (10, 25), 2.0, 7.85)]
    return shapes, labels


def write_map(path, bars):
    path.write_text(f'set map "{bars}"\n\narray set bar_string {{X RX  Y RY}}\n')
    return str(path)


def test_string_of_three_bars(tmp_path, stack):
    shapes, labels = rarray_shapes()
    block = block_of(tmp_path, shapes, labels)
    script = write_map(tmp_path / "rarray.tcl", "XXX")
    paths = wiring.rarray_paths(block, script, stack, strings={"RX": ("P", "F")})

    port = 2.57 / 0.3 * METAL2_SHEET + VIA1_CUT
    strap = 1.0 / 0.3 * METAL1_SHEET
    foot = 2.57 / 0.3 * METAL2_SHEET + VIA1_CUT
    (path,) = paths
    assert (path.name, path.terminals) == ("RX wiring", ["P", "F"])
    assert path.ohms == pytest.approx(port + 2 * strap + foot, rel=0.01)


def test_string_whose_map_differs_from_its_drawing_fails(tmp_path, stack):
    shapes, labels = rarray_shapes()
    block = block_of(tmp_path, shapes, labels)
    with pytest.raises(WiringError, match="another string"):
        wiring.rarray_paths(block, write_map(tmp_path / "one.tcl", "XYX"), stack, strings={"RX": ("P", "F")})
    with pytest.raises(WiringError, match="columns"):
        wiring.rarray_paths(block, write_map(tmp_path / "two.tcl", "XX"), stack, strings={"RX": ("P", "F")})


def test_string_without_its_foot_fails(tmp_path, stack):
    shapes, labels = rarray_shapes()
    block = block_of(tmp_path, shapes, labels[:1])
    with pytest.raises(WiringError, match="no label F"):
        wiring.rarray_paths(block, write_map(tmp_path / "map.tcl", "XXX"), stack, strings={"RX": ("P", "F")})


def test_script_without_a_map_fails(tmp_path):
    script = tmp_path / "rarray.tcl"
    script.write_text("set units(R1) 5\n")
    with pytest.raises(WiringError, match="no map"):
        wiring.read_rarray_script(str(script))


# ------------------------------------------------------------------------------
# Scripts of the bipolar array and the mirror
# ------------------------------------------------------------------------------

def test_qarray_map_and_nets(tmp_path):
    script = tmp_path / "qarray.tcl"
    script.write_text("set map {\n    2V\n    12\n}\n\n# collector and base, emitter\n"
                      "array set unit_nets {\n    1   {VA   VSS}\n    2   {VB   VPTAT}\n    V   {VREF {}}\n}\n")
    rows, unit_nets = wiring.read_qarray_script(str(script))
    assert rows == ["2V", "12"]
    assert unit_nets == {"1": ("VA", "VSS"), "2": ("VB", "VPTAT"), "V": ("VREF", None)}


def test_qarray_places_read_the_top_row_first():
    placements = [db.DCplxTrans(db.DVector(x, y)) for x, y in ((0, 0), (6.7, 0), (0, 7.11), (6.7, 7.11))]
    assert wiring.map_places(placements, ["2V", "12"]) == [(1, 0), (1, 1), (0, 0), (0, 1)]
    with pytest.raises(WiringError, match="do not fill the map"):
        wiring.map_places(placements[:3], ["2V", "12"])


def test_mirror_script_values(tmp_path):
    script = tmp_path / "mirror.tcl"
    script.write_text("set order        {D A B O O B A D}\nset unit_pitch   4.6\nset unit_base    2.0\n"
                      "set unit_sd_inner   6.06\nset unit_sd_outer   6.32\nset left         -14.44\n"
                      "set bottom       0.285\n")
    order, values = wiring.read_mirror_script(str(script))
    assert order == list("DABOOBAD")
    assert values["left"] == pytest.approx(-14.44)
    assert values["unit_pitch"] == pytest.approx(4.6)
    script.write_text("set order {D A D}\n")
    with pytest.raises(WiringError, match="sets no unit_pitch"):
        wiring.read_mirror_script(str(script))


def test_records_carry_each_path_with_its_place():
    paths = [wiring.Path("bgr_rarray", "R1 wiring", 2.5, ["VPTAT", "R1_FOOT"]),
             wiring.Path("bgr_mirror", "VDD to B sources", 1.5, ["VDD", "B source 2, B source 5"])]
    rarray, mirror = wiring.records(paths)
    assert (rarray["id"], rarray["insert"], rarray["ohms"]) == ("r1_wiring", {"port": "VPTAT"}, 2.5)
    assert (mirror["id"], mirror["insert"]) == ("mirror_b", {"drain": "XB", "rail": "VDD"})


def test_records_refuse_a_path_with_no_place():
    with pytest.raises(WiringError):
        wiring.records([wiring.Path("bgr_rarray", "R9 wiring", 1.0, ["VX", "R9_FOOT"])])
