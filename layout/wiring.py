#!/usr/bin/env python3
# ==============================================================================
# wiring.py  wiring resistance of the drawn blocks from their GDS
# ==============================================================================
# Usage: $PYTHON_EXE layout/wiring.py GDS_FOLDER [--json OUT] [--itf FILE] [--mesh UM2] [--block NAME]

import argparse
import json
import os
import re
import sys
from collections import namedtuple

# One BLAS thread is enough for these reductions, and the cores are shared.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import klayout.db as db    # noqa: E402
import klayout.pex as pex  # noqa: E402
import numpy as np         # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))

# conductor of the interconnect table, GDS layer
METALS = [
    ("Metal1",    (8, 0)),
    ("Metal2",    (10, 0)),
    ("Metal3",    (30, 0)),
    ("Metal4",    (50, 0)),
    ("Metal5",    (67, 0)),
    ("TopMetal1", (126, 0)),
]

# via of the interconnect table, GDS layer, bottom and top conductor
VIAS = [
    ("Via1",    (19, 0),  "Metal1", "Metal2"),
    ("Via2",    (29, 0),  "Metal2", "Metal3"),
    ("Via3",    (49, 0),  "Metal3", "Metal4"),
    ("Via4",    (66, 0),  "Metal4", "Metal5"),
    ("TopVia1", (125, 0), "Metal5", "TopMetal1"),
]

LABEL_PURPOSE = 25
PIN_PURPOSE   = 2

ACTIV   = (1, 0)
GATPOLY = (5, 0)
CONT    = (6, 0)
POLYRES = (128, 0)

KIT_ITF = os.path.join("ihp-sg13g2", "libs.tech", "parasitics", "itf", "sg13g2_typ.itf")

# A reduced conductance below CONDUCTANCE_FLOOR of the largest one is
# rounding left by the elimination, not a resistor.
SHARE_TOLERANCE   = 1e-9
CONDUCTANCE_FLOOR = 1e-6
CONDITION_LIMIT   = 1e12

BLOCKS = ["bgr_rarray", "bgr_qarray", "bgr_mirror"]


class WiringError(Exception):
    pass


Interconnect = namedtuple("Interconnect", "sheet via")
Terminal     = namedtuple("Terminal", "name layer shape")
Piece        = namedtuple("Piece", "sink sources")
Path         = namedtuple("Path", "block name ohms terminals")


def layer_number(layer):
    for name, pair in METALS:
        if name == layer:
            return pair[0]
    raise WiringError(f"no conductor {layer}")


def union_find():
    parent = {}

    def root(key):
        parent.setdefault(key, key)
        while parent[key] != key:
            parent[key] = parent[parent[key]]
            key = parent[key]
        return key

    def join(a, b):
        parent[root(a)] = root(b)

    return root, join


# ==============================================================================
# Interconnect table
# ==============================================================================

def kit_itf():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise WiringError("PDK_ROOT is not set, so the kit's interconnect table cannot be found")
    return os.path.join(root, KIT_ITF)


def itf_fields(body):
    return {key.upper(): value for key, value in re.findall(r"(\w+)\s*=\s*([^\s}]+)", body)}


def read_itf(path):
    """Sheet resistance (Ohm/sq) of each metal and area resistance (Ohm um2)
    of each via, from an ITF file."""
    if not os.path.isfile(path):
        raise WiringError(f"no interconnect table {path}")
    with open(path) as handle:
        text = handle.read()

    conductors = {name: itf_fields(body)
                  for name, body in re.findall(r"^\s*CONDUCTOR\s+(\S+)\s*\{([^}]*)\}", text, re.M)}
    vias = {name: itf_fields(body)
            for name, body in re.findall(r"^\s*VIA\s+(\S+)\s*\{([^}]*)\}", text, re.M)}

    def number(fields, key, name):
        try:
            value = float(fields[key])
        except (KeyError, ValueError):
            raise WiringError(f"{path}: {name} has no {key}")
        if value <= 0:
            raise WiringError(f"{path}: {name} has {key} = {value}")
        return value

    sheet = {}
    for name, _ in METALS:
        if name not in conductors:
            raise WiringError(f"{path}: no conductor {name}")
        sheet[name] = number(conductors[name], "RPSQ", name)

    via = {}
    for name, _, bottom, top in VIAS:
        if name not in vias:
            raise WiringError(f"{path}: no via {name}")
        fields = vias[name]
        if (fields.get("FROM"), fields.get("TO")) != (bottom, top):
            raise WiringError(f"{path}: {name} joins {fields.get('FROM')} and {fields.get('TO')}, "
                              f"not {bottom} and {top}")
        via[name] = number(fields, "RPV", name) * number(fields, "AREA", name)
    return Interconnect(sheet, via)


# ==============================================================================
# Reading a GDS
# ==============================================================================

class Block:
    """Flat, merged geometry and port labels of the one top cell of a GDS."""

    def __init__(self, path):
        if not os.path.isfile(path):
            raise WiringError(f"no file {path}")
        self.path = path
        self.layout = db.Layout()
        try:
            self.layout.read(path)
        except RuntimeError as error:
            raise WiringError(f"cannot read {path}: {error}")
        tops = self.layout.top_cells()
        if len(tops) != 1:
            raise WiringError(f"{path} has {len(tops)} top cells, not one")
        self.top = tops[0]
        self.name = self.top.name
        self.dbu = self.layout.dbu
        self.regions = {}

    def region(self, pair):
        if pair not in self.regions:
            index = self.layout.find_layer(*pair)
            if index is None:
                self.regions[pair] = db.Region()
            else:
                self.regions[pair] = db.Region(self.top.begin_shapes_rec(index)).merged()
        return self.regions[pair]

    def metal(self, layer):
        return self.region((layer_number(layer), 0))

    def to_dbu(self, shape):
        """A polygon in dbu from a box tuple, DBox or DPolygon in um."""
        if isinstance(shape, (tuple, list)):
            shape = db.DBox(*shape)
        if isinstance(shape, db.DBox):
            shape = db.DPolygon(shape)
        return shape.to_itype(self.dbu)

    def to_um(self, polygon):
        return polygon.to_dtype(self.dbu)

    def instances(self, cell_name):
        """Placements of a cell anywhere below the top cell, in um."""
        found = []
        iterator = self.top.begin_instances_rec()
        while not iterator.at_end():
            if iterator.inst_cell().name == cell_name:
                found.append(iterator.dtrans() * iterator.inst_dtrans())
            iterator.next()
        return found

    def ports(self):
        """A terminal for each label on a metal's label purpose, on the pin
        shape under it, or else on the convex part of the metal under it."""
        ports = {}
        for layer, (number, _) in METALS:
            index = self.layout.find_layer(number, LABEL_PURPOSE)
            if index is None:
                continue
            for text in db.Texts(self.top.begin_shapes_rec(index)).each():
                name = text.string
                spot = db.Region(db.Box(text.position(), text.position()).enlarged(1, 1))
                shape = None
                for candidate in (self.region((number, PIN_PURPOSE)), self.region((number, 0))):
                    under = list(candidate.interacting(spot).each())
                    if under:
                        parts = [db.Polygon(part) for part in under[0].decompose_convex()]
                        shape = [part for part in parts if not db.Region(part).interacting(spot).is_empty()][0]
                        break
                if shape is None:
                    raise WiringError(f"{self.path}: label {name} on {layer} sits on no {layer}")
                if name in ports:
                    raise WiringError(f"{self.path}: two labels {name}")
                ports[name] = Terminal(name, layer, self.to_um(shape))
        return ports


# ==============================================================================
# Network and its reduction to the terminals
# ==============================================================================

def is_convex(polygon):
    if polygon.holes() > 0:
        return False
    points = list(polygon.each_point_hull())
    turns = set()
    for k in range(len(points)):
        a, b, c = points[k - 2], points[k - 1], points[k]
        cross = (b.x - a.x) * (c.y - b.y) - (b.y - a.y) * (c.x - b.x)
        if cross != 0:
            turns.add(cross > 0)
    return len(turns) <= 1


def extraction_tech(interconnect, mesh=None):
    tech = pex.RExtractorTech()
    for name, (number, _) in METALS:
        conductor = pex.RExtractorTechConductor()
        conductor.layer = number
        conductor.resistance = interconnect.sheet[name]
        if mesh is not None:
            conductor.algorithm = pex.Algorithm.Tesselation
            conductor.triangulation_max_area = mesh
        tech.add_conductor(conductor)
    for name, (number, _), bottom, top in VIAS:
        via = pex.RExtractorTechVia()
        via.cut_layer = number
        via.bottom_conductor = layer_number(bottom)
        via.top_conductor = layer_number(top)
        via.resistance = interconnect.via[name]
        tech.add_via(via)
    return tech


def checked_ports(block, terminals):
    """Polygon ports by GDS layer number, each with its terminal's index."""
    names = [terminal.name for terminal in terminals]
    if len(terminals) < 2:
        raise WiringError("a network needs at least two terminals")
    if len(set(names)) != len(names):
        raise WiringError(f"terminal names repeat: {', '.join(names)}")

    ports = {}
    for index, terminal in enumerate(terminals):
        number = layer_number(terminal.layer)
        polygon = block.to_dbu(terminal.shape)
        if not is_convex(polygon):
            raise WiringError(f"terminal {terminal.name} is not a convex polygon")
        shape = db.Region(polygon)
        metal = block.metal(terminal.layer)
        if metal.interacting(shape).is_empty():
            raise WiringError(f"terminal {terminal.name} touches no {terminal.layer} in {block.path}")
        if not (shape - metal).is_empty():
            raise WiringError(f"terminal {terminal.name} reaches outside the {terminal.layer} of {block.path}")
        ports.setdefault(number, []).append((polygon, index))
    return ports


def connected_geometry(block, terminals):
    """Metal and via polygons that the terminals reach, by GDS layer number."""
    metals = {}
    for name, pair in METALS:
        seeds = db.Region()
        for terminal in terminals:
            if terminal.layer == name:
                seeds.insert(block.to_dbu(terminal.shape))
        metals[name] = block.region(pair).interacting(seeds)
    cuts = {name: db.Region() for name, _, _, _ in VIAS}

    def size():
        return sum(region.count() for region in list(metals.values()) + list(cuts.values()))

    before = -1
    while size() != before:
        before = size()
        for name, pair, bottom, top in VIAS:
            cuts[name] = block.region(pair).interacting(metals[bottom] + metals[top])
        for name, pair in METALS:
            touching = db.Region()
            for via, _, bottom, top in VIAS:
                if name in (bottom, top):
                    touching += cuts[via]
            metals[name] = block.region(pair).interacting(touching + metals[name])

    geometry = {pair[0]: metals[name] for name, pair in METALS}
    geometry.update({pair[0]: cuts[name] for name, pair, _, _ in VIAS})
    return geometry


class TerminalNetwork:
    """Conductance matrix among named terminals, in siemens."""

    def __init__(self, names, matrix):
        self.names = list(names)
        self.matrix = np.asarray(matrix, dtype=float)
        self.index = {name: k for k, name in enumerate(self.names)}

    def effective_resistance(self, sink, sources):
        """Mean voltage of the sources, weighted by their shares of 1 A that
        flows into them and out at the sink, which is held at 0 V."""
        for name in [sink] + list(sources):
            if name not in self.index:
                raise WiringError(f"no terminal {name}")
        if sink in sources:
            raise WiringError(f"terminal {sink} is both sink and source")
        if abs(sum(sources.values()) - 1.0) > SHARE_TOLERANCE:
            raise WiringError(f"source shares sum to {sum(sources.values())}, not 1")

        keep = [k for k in range(len(self.names)) if k != self.index[sink]]
        matrix = self.matrix[np.ix_(keep, keep)]
        if not np.all(np.isfinite(matrix)) or np.linalg.cond(matrix) > CONDITION_LIMIT:
            raise WiringError(f"conductance matrix with {sink} grounded is singular")
        row = {k: position for position, k in enumerate(keep)}
        current = np.zeros(len(keep))
        for name, share in sources.items():
            current[row[self.index[name]]] = share
        voltage = np.linalg.solve(matrix, current)
        return float(sum(share * voltage[row[self.index[name]]] for name, share in sources.items()))

    def resistance(self, a, b):
        return self.effective_resistance(a, {b: 1.0})

    def resistors(self):
        """The reduced network as resistors between pairs of terminals."""
        coupling = np.diag(np.diag(self.matrix)) - self.matrix
        floor = CONDUCTANCE_FLOOR * coupling.max()
        found = []
        for i in range(len(self.names)):
            for j in range(i + 1, len(self.names)):
                if coupling[i, j] > floor:
                    found.append((self.names[i], self.names[j], float(1.0 / coupling[i, j])))
        return found


def terminal_network(block, terminals, interconnect, mesh=None):
    """Resistor network of the metal that the terminals reach, reduced to
    them. With mesh, a largest triangle area in um2, the metal is
    triangulated instead of counted in squares."""
    ports = checked_ports(block, terminals)
    geometry = connected_geometry(block, terminals)
    polygon_ports = {number: [polygon for polygon, _ in entries] for number, entries in ports.items()}
    try:
        network = pex.RNetExtractor(block.dbu).extract(extraction_tech(interconnect, mesh), geometry, {},
                                                       polygon_ports)
    except RuntimeError as error:
        raise WiringError(f"extraction in {block.path} failed: {error}")

    # shorts first, then conductances between the joined nodes
    root, join = union_find()
    elements = []
    terminal_nodes = {}
    for element in network.each_element():
        ends = []
        for node in (element.a(), element.b()):
            key = node.object_id()
            if node.type() == pex.RNode.PolygonPort:
                terminal_nodes[ports[node.layer()][node.port_index()][1]] = key
            ends.append(key)
        elements.append((ends[0], ends[1], element.resistance()))
    for a, b, resistance in elements:
        if resistance == 0:
            join(a, b)

    for index, terminal in enumerate(terminals):
        if index not in terminal_nodes:
            raise WiringError(f"terminal {terminal.name} has no path to the others")
    roots = [root(terminal_nodes[k]) for k in range(len(terminals))]
    for k in range(len(terminals)):
        for j in range(k):
            if roots[k] == roots[j]:
                raise WiringError(f"terminals {terminals[j].name} and {terminals[k].name} are shorted")

    # component of each terminal
    links = []
    neighbours = {}
    for a, b, resistance in elements:
        a, b = root(a), root(b)
        if a != b:
            links.append((a, b, 1.0 / resistance))
            neighbours.setdefault(a, []).append(b)
            neighbours.setdefault(b, []).append(a)
    component = {}
    for start in roots:
        if start in component:
            continue
        component[start] = start
        stack = [start]
        while stack:
            for other in neighbours.get(stack.pop(), []):
                if other not in component:
                    component[other] = start
                    stack.append(other)
    groups = {}
    for k, node in enumerate(roots):
        groups.setdefault(component[node], []).append(terminals[k].name)
    if len(groups) > 1:
        listed = "; ".join(", ".join(names) for names in groups.values())
        raise WiringError(f"terminals have no path between their groups: {listed}")

    # Kron reduction onto the terminals
    inner_nodes = sorted(set(component) - set(roots))
    position = {node: k for k, node in enumerate(roots + inner_nodes)}
    size = len(position)
    laplacian = np.zeros((size, size))
    for a, b, conductance in links:
        if a in position:
            i, j = position[a], position[b]
            laplacian[i, i] += conductance
            laplacian[j, j] += conductance
            laplacian[i, j] -= conductance
            laplacian[j, i] -= conductance
    count = len(roots)
    reduced = laplacian[:count, :count]
    if inner_nodes:
        try:
            inner = np.linalg.solve(laplacian[count:, count:], laplacian[count:, :count])
        except np.linalg.LinAlgError:
            raise WiringError(f"conductance matrix of the inner nodes of {block.path} is singular")
        reduced = reduced - laplacian[:count, count:] @ inner
    return TerminalNetwork([terminal.name for terminal in terminals], (reduced + reduced.T) / 2)


def piece_resistance(block, piece, interconnect, mesh=None):
    """Effective resistance of one piece, its sources at equal shares."""
    network = terminal_network(block, [piece.sink] + list(piece.sources), interconnect, mesh)
    share = 1.0 / len(piece.sources)
    return network.effective_resistance(piece.sink.name, {source.name: share for source in piece.sources})


def string_resistance(block, pieces, interconnect, mesh=None):
    """Series wiring of a string of units, the sum over its metal pieces."""
    return sum(piece_resistance(block, piece, interconnect, mesh) for piece in pieces)


# ==============================================================================
# Metal connectivity
# ==============================================================================

class Connectivity:
    """Nets of the metal and via polygons of a block, less the Metal1
    polygons given as exclude."""

    def __init__(self, block, exclude=()):
        removed = db.Region()
        for polygon in exclude:
            removed.insert(polygon)
        self.polygons = {}
        for name, pair in METALS + [(name, pair) for name, pair, _, _ in VIAS]:
            region = block.region(pair)
            if name == "Metal1":
                region = region - removed
            self.polygons[name] = list(region.each())

        self.root, join = union_find()
        for name, _, bottom, top in VIAS:
            for k, cut in enumerate(self.polygons[name]):
                for metal in (bottom, top):
                    for j, polygon in enumerate(self.polygons[metal]):
                        if polygon.bbox().overlaps(cut.bbox()) and \
                                not db.Region(polygon).interacting(db.Region(cut)).is_empty():
                            join((metal, j), (name, k))

    def net(self, layer, polygon):
        """Net under the centre of a polygon in dbu, or None."""
        centre = polygon.bbox().center()
        spot = db.Box(centre, centre).enlarged(1, 1)
        for k, candidate in enumerate(self.polygons[layer]):
            if candidate.bbox().overlaps(spot) and not db.Region(candidate).interacting(db.Region(spot)).is_empty():
                return self.root((layer, k))
        return None


# ==============================================================================
# bgr_rarray, strings of rppd units from their ports to their feet
# ==============================================================================

# each string's top port and foot port
STRING_PORTS = {
    "R1":  ("VPTAT", "R1_FOOT"),
    "R2A": ("VA",    "R2A_FOOT"),
    "R2B": ("VB",    "R2B_FOOT"),
    "R3":  ("VREF",  "R3_FOOT"),
}


def read_rarray_script(path):
    """Bar character of each column from the left, and the string of each
    character, from the literal map of layout/bgr_rarray.tcl."""
    if not os.path.isfile(path):
        raise WiringError(f"no script {path}")
    with open(path) as handle:
        text = handle.read()
    bars = re.search(r'^set\s+map\s+"([^"]+)"', text, re.M)
    body = tcl_braces(text, "array set bar_string {")
    if bars is None or body is None:
        raise WiringError(f"{path} sets no map or bar_string")
    return bars.group(1), dict(re.findall(r"(\S+)\s+(\S+)", body))


class ResistorArray:
    """Heads of the rppd bars of a block and the nets that join them."""

    def __init__(self, block):
        self.block = block
        bodies = sorted(block.region(POLYRES).each(), key=lambda polygon: polygon.bbox().center().x)
        if not bodies:
            raise WiringError(f"{block.path} has no PolyRes bodies")
        self.columns = len(bodies)

        # heads by column from the left and side, +1 on top and -1 below
        poly = block.region(GATPOLY) - block.region(POLYRES)
        cont = block.region(CONT)
        self.heads = {}
        for column, body in enumerate(bodies):
            for end in poly.interacting(db.Region(body.bbox().enlarged(1, 1))).each():
                side = 1 if end.bbox().center().y > body.bbox().center().y else -1
                label = f"bar {column} {'top' if side > 0 else 'bottom'}"
                squares = cont.inside(db.Region(end))
                if squares.is_empty():
                    raise WiringError(f"{block.path}: {label} has no Cont")
                if (column, side) in self.heads:
                    raise WiringError(f"{block.path}: {label} is drawn twice")
                self.heads[(column, side)] = Terminal(label, "Metal1", block.to_um(db.Polygon(squares.bbox())))
            if (column, 1) not in self.heads or (column, -1) not in self.heads:
                raise WiringError(f"{block.path}: bar {column} lacks a head")

        self.ports = block.ports()
        self.nets = Connectivity(block)
        self.head_net = {key: self.nets.net("Metal1", block.to_dbu(head.shape)) for key, head in self.heads.items()}
        self.on_net = {}
        for key, net in self.head_net.items():
            if net is not None:
                self.on_net.setdefault(net, []).append(key)

    def port_net(self, port):
        net = self.nets.net(port.layer, self.block.to_dbu(port.shape))
        if net is None:
            raise WiringError(f"{self.block.path}: port {port.name} sits on no net")
        return net

    def string(self, name, port, foot, own):
        """Metal pieces of one string from its port to its foot, traced
        through the drawn nets. OWN are the columns that the map gives the
        string, each of which the trace must pass exactly once."""
        foot_net = self.port_net(foot)
        entries = sorted(self.on_net.get(self.port_net(port), []))
        pieces = [Piece(port, [self.heads[key] for key in entries])]
        visited = []
        while True:
            after = f"bar {visited[-1]}" if visited else port.name
            if not entries:
                raise WiringError(f"{name}: the net after {after} joins no head")
            if any(c not in own for c, _ in entries):
                raise WiringError(f"{name}: the net after {after} joins heads {entries} of another string")
            visited.append(sorted(c for c, _ in entries))
            if len(visited) > len(own):
                raise WiringError(f"{name}: the trace passes more elements than the string has bars")

            exits = [(c, -side) for c, side in entries]
            exit_nets = {self.head_net[key] for key in exits}
            if len(exit_nets) != 1 or None in exit_nets:
                raise WiringError(f"{name}: the heads {exits} of one element lie on no one net")
            net = exit_nets.pop()
            following = sorted(key for key in self.on_net.get(net, []) if key not in exits)

            if net == foot_net:
                if following:
                    raise WiringError(f"{name}: its foot net also joins heads {following}")
                pieces.append(Piece(foot, [self.heads[key] for key in exits]))
                break
            if not following:
                raise WiringError(f"{name}: it ends at bar {exits[0][0]} away from {foot.name}")
            if len(exits) == 1:
                pieces.append(Piece(self.heads[exits[0]], [self.heads[key] for key in following]))
            elif len(following) == 1:
                pieces.append(Piece(self.heads[following[0]], [self.heads[key] for key in exits]))
            else:
                raise WiringError(f"{name}: a piece joins parallel heads {exits} to parallel heads {following}")
            entries = following

        passed = sorted(c for group in visited for c in group)
        if passed != sorted(own):
            raise WiringError(f"{name}: the drawn string passes columns {passed}, the map gives {sorted(own)}")
        return pieces


def rarray_paths(block, script_path, interconnect, mesh=None, strings=STRING_PORTS):
    bars, bar_string = read_rarray_script(script_path)
    array = ResistorArray(block)
    if len(bars) != array.columns:
        raise WiringError(f"{script_path}: the map has {len(bars)} columns, {block.path} {array.columns} bars")

    paths = []
    for name, (top, bottom) in strings.items():
        for port in (top, bottom):
            if port not in array.ports:
                raise WiringError(f"{block.path} has no label {port} for {name}")
        own = [column for column, bar in enumerate(bars) if bar_string.get(bar) == name]
        if not own:
            raise WiringError(f"{script_path}: the map has no bar of {name}")
        pieces = array.string(name, array.ports[top], array.ports[bottom], own)
        ohms = string_resistance(block, pieces, interconnect, mesh)
        paths.append(Path(block.name, f"{name} wiring", ohms, [top, bottom]))
    return paths


# ==============================================================================
# bgr_qarray, npn13G2 units on their row and column buses
# ==============================================================================

NPN_CELL      = "npn13G2"
NPN_EMITTER   = (-0.35, -0.785, 0.35, 0.77)
NPN_COLLECTOR = (-0.925, 1.01, 0.925, 1.25)


def tcl_braces(text, head):
    """Body of the braces that head opens in a Tcl script, or None."""
    start = text.find(head)
    if start < 0:
        return None
    k = start + len(head)
    depth = 1
    while depth:
        if k >= len(text):
            return None
        depth += {"{": 1, "}": -1}.get(text[k], 0)
        k += 1
    return text[start + len(head):k - 1]


def read_qarray_script(path):
    """Rows of the placement map, top row first, and the collector and
    emitter net of each unit kind."""
    if not os.path.isfile(path):
        raise WiringError(f"no script {path}")
    with open(path) as handle:
        text = handle.read()
    rows = tcl_braces(text, "set map {")
    nets = tcl_braces(text, "array set unit_nets {")
    if rows is None or nets is None:
        raise WiringError(f"{path} sets no map or unit_nets")
    rows = rows.split()
    if not rows or len({len(row) for row in rows}) != 1:
        raise WiringError(f"{path}: the map's rows differ in length")
    unit_nets = {}
    for kind, collector, emitter in re.findall(r"(\S+)\s+\{(\S+)\s+(\{\}|\S+)\}", nets):
        unit_nets[kind] = (collector, None if emitter == "{}" else emitter)
    return rows, unit_nets


def map_places(placements, rows):
    """Row (from the top) and column of each placement in the map's grid."""
    xs = sorted({round(t.disp.x, 3) for t in placements})
    ys = sorted({round(t.disp.y, 3) for t in placements}, reverse=True)
    if len(placements) != len(rows) * len(rows[0]) or len(xs) != len(rows[0]) or len(ys) != len(rows):
        raise WiringError(f"{len(placements)} units on {len(ys)} rows and {len(xs)} columns "
                          f"do not fill the map of {len(rows)} x {len(rows[0])}")
    return [(ys.index(round(t.disp.y, 3)), xs.index(round(t.disp.x, 3))) for t in placements]


def qarray_paths(block, script_path, interconnect, mesh=None):
    rows, unit_nets = read_qarray_script(script_path)
    placements = block.instances(NPN_CELL)
    if not placements:
        raise WiringError(f"{block.path} holds no {NPN_CELL}")

    # Units with an open emitter carry no current and are left out.
    groups = {}
    for t, (row, column) in zip(placements, map_places(placements, rows)):
        kind = rows[row][column]
        if kind not in unit_nets:
            raise WiringError(f"{script_path}: no nets for unit kind {kind}")
        collector, emitter = unit_nets[kind]
        if emitter is None:
            continue
        for net, box, label in ((collector, NPN_COLLECTOR, "collector"), (emitter, NPN_EMITTER, "emitter")):
            shape = db.DBox(*box).transformed(t)
            terminal = Terminal(f"Q{kind} {label} {row} {column}", "Metal1", shape)
            groups.setdefault((kind, label, net), []).append(terminal)

    ports = block.ports()
    paths = []
    for (kind, label, net), terminals in sorted(groups.items()):
        if net not in ports:
            raise WiringError(f"{block.path} has no label {net}")
        network = terminal_network(block, [ports[net]] + terminals, interconnect, mesh)
        share = 1.0 / len(terminals)
        ohms = network.effective_resistance(net, {terminal.name: share for terminal in terminals})
        paths.append(Path(block.name, f"{net} to Q{kind} {label}s", ohms,
                          [net, f"{len(terminals)} {label}s"]))
    return paths


# ==============================================================================
# bgr_mirror, the mirror units' sources on the VDD rail
# ==============================================================================

MIRROR_VALUES = ["unit_pitch", "unit_base", "unit_sd_inner", "unit_sd_outer", "left", "bottom"]
DUMMY = "D"


def read_mirror_script(path):
    if not os.path.isfile(path):
        raise WiringError(f"no script {path}")
    with open(path) as handle:
        text = handle.read()
    values = {}
    for name in MIRROR_VALUES:
        match = re.search(rf"^set\s+{name}\s+(-?[\d.]+)\s*$", text, re.M)
        if not match:
            raise WiringError(f"{path} sets no {name}")
        values[name] = float(match.group(1))
    order = re.search(r"^set\s+order\s+\{([^}]*)\}", text, re.M)
    if not order:
        raise WiringError(f"{path} sets no order")
    return order.group(1).split(), values


def mirror_paths(block, script_path, interconnect, mesh=None):
    order, values = read_mirror_script(script_path)

    # The script draws about its own origin and then moves (left, bottom)
    # to 0 0. Each source is the Cont squares on Activ in its strip.
    dx, dy = -values["left"], -values["bottom"]
    cont = block.region(CONT).inside(block.region(ACTIV))
    branches = {}
    for k, branch in enumerate(order):
        if branch == DUMMY:
            continue
        y = values["unit_base"] + k * values["unit_pitch"] + dy
        strip = db.DBox(values["unit_sd_inner"] + dx, y - values["unit_pitch"] / 2,
                        values["unit_sd_outer"] + dx, y + values["unit_pitch"] / 2)
        squares = cont.inside(db.Region(block.to_dbu(strip)))
        if squares.is_empty():
            raise WiringError(f"{block.path}: unit {k} ({branch}) has no source contacts in {strip}")
        shape = block.to_um(db.Polygon(squares.bbox()))
        branches.setdefault(branch, []).append(Terminal(f"{branch} source {k}", "Metal1", shape))

    ports = block.ports()
    if "VDD" not in ports:
        raise WiringError(f"{block.path} has no VDD label")
    paths = []
    for branch, sources in branches.items():
        network = terminal_network(block, [ports["VDD"]] + sources, interconnect, mesh)
        share = 1.0 / len(sources)
        ohms = network.effective_resistance("VDD", {source.name: share for source in sources})
        paths.append(Path(block.name, f"VDD to {branch} sources", ohms,
                          ["VDD", ", ".join(source.name for source in sources)]))
    return paths


# ==============================================================================
# Main
# ==============================================================================

def all_paths(folder, interconnect, mesh=None, names=BLOCKS, scripts=HERE):
    paths = []
    for name in names:
        block = Block(os.path.join(folder, f"{name}.gds"))
        if name == "bgr_rarray":
            paths += rarray_paths(block, os.path.join(scripts, "bgr_rarray.tcl"), interconnect, mesh)
        elif name == "bgr_qarray":
            paths += qarray_paths(block, os.path.join(scripts, "bgr_qarray.tcl"), interconnect, mesh)
        else:
            paths += mirror_paths(block, os.path.join(scripts, "bgr_mirror.tcl"), interconnect, mesh)
    return paths


def table_rows(paths):
    return [(path.block, path.name, " to ".join(path.terminals), path.ohms) for path in paths]


# Each path's figure name and its place in the block's extracted netlist, for
# runs/wiring_check.py: in series with a port, or on the rail of the devices
# that run to a drain.
PLACES = {
    ("bgr_rarray", "R1 wiring"):                 ("r1_wiring",     {"port": "VPTAT"}),
    ("bgr_rarray", "R2A wiring"):                ("r2a_wiring",    {"port": "VA"}),
    ("bgr_rarray", "R2B wiring"):                ("r2b_wiring",    {"port": "VB"}),
    ("bgr_rarray", "R3 wiring"):                 ("r3_wiring",     {"port": "VREF"}),
    ("bgr_qarray", "VA to Q1 collectors"):       ("q1_collectors", {"port": "VA"}),
    ("bgr_qarray", "Q1_EMITTER to Q1 emitters"): ("q1_emitters",   {"port": "Q1_EMITTER"}),
    ("bgr_qarray", "VB to Q2 collectors"):       ("q2_collectors", {"port": "VB"}),
    ("bgr_qarray", "VPTAT to Q2 emitters"):      ("q2_emitters",   {"port": "VPTAT"}),
    ("bgr_mirror", "VDD to A sources"):          ("mirror_a",      {"drain": "XA", "rail": "VDD"}),
    ("bgr_mirror", "VDD to B sources"):          ("mirror_b",      {"drain": "XB", "rail": "VDD"}),
    ("bgr_mirror", "VDD to O sources"):          ("mirror_o",      {"drain": "XO", "rail": "VDD"}),
}


def records(paths):
    found = []
    for path in paths:
        if (path.block, path.name) not in PLACES:
            raise WiringError(f"{path.block}: no place in the netlist for the path {path.name}")
        identity, place = PLACES[(path.block, path.name)]
        found.append({"id": identity, "block": path.block, "path": path.name,
                      "terminals": path.terminals, "ohms": path.ohms, "insert": place})
    return found


def main(arguments):
    parser = argparse.ArgumentParser(prog="wiring.py")
    parser.add_argument("folder", help="folder of the drawn blocks' GDS")
    parser.add_argument("--json", help="file for the paths' resistances")
    parser.add_argument("--itf", help="interconnect table, by default the kit's typical one")
    parser.add_argument("--mesh", type=float, help="triangulate the metal, with this largest triangle in um2")
    parser.add_argument("--block", action="append", choices=BLOCKS, help="one block only, repeatable")
    options = parser.parse_args(arguments)
    if options.mesh is not None and options.mesh <= 0:
        parser.error("--mesh must be positive")

    try:
        interconnect = read_itf(options.itf or kit_itf())
        paths = all_paths(options.folder, interconnect, options.mesh, options.block or BLOCKS)
        found = records(paths)
    except WiringError as error:
        print(f"wiring.py: {error}", file=sys.stderr)
        return 1

    rows = table_rows(paths)
    heading = ("block", "path", "terminals")
    widths = [max(len(row[k]) for row in rows + [heading]) for k in range(3)]
    print(f"{heading[0]:<{widths[0]}}  {heading[1]:<{widths[1]}}  {heading[2]:<{widths[2]}}  {'R (Ohm)':>9}")
    for block, name, terminals, ohms in rows:
        print(f"{block:<{widths[0]}}  {name:<{widths[1]}}  {terminals:<{widths[2]}}  {ohms:9.3f}")

    if options.json:
        folder = os.path.dirname(options.json)
        if folder:
            os.makedirs(folder, exist_ok=True)
        with open(options.json, "w") as handle:
            json.dump(found, handle, indent=1)
            handle.write("\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
