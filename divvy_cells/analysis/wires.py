import argparse
import contextlib
import functools
import io
import math
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..blocks import fdccii
from ..kit import KITS, load_kit

ROOT = Path(__file__).resolve().parent.parent.parent
COMMAND = "python3 -m divvy_cells.analysis.wires"
NETS = ("VDD", "VSS", "XP", "XN", "Y1", "Y2", "Y3", "Y4", "ZP", "ZN")
SUPPLIES = ("VDD", "VSS")
RC_NETS = ("XP", "XN", "ZP", "ZN")
METALS = ("met3", "met4")
CUTS = {"via2": ("met2", "met3"), "via3": ("met3", "met4")}
TITLES = {"sky130": "SKY130", "sg13g2": "SG13G2"}

DATASHEET = "doc/datasheets/{kit}/fdccii.rst"
CONFIG = "signoff/divvy_{kit}.toml"
EXTRACTED = "build/extracted/fdccii.spice"
CORNERS = ("tt", "ss", "ff")
IDD_ROW = "dc.idd_ma"
BANDWIDTH_ROWS = ("ac.iz_bw_plus_mhz", "ac.iz_bw_minus_mhz")

AGREEMENT = 0.30
MAGIC_SNAP = 3000
MAGIC_NET = "XP"
RC_CELL = 'name = "fdccii"\n'
RES_EXT = "build/signoff/*.extract.fdccii/cells/fdccii/rc/flat.res.ext"
SUFFIXES = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")
RESIST = re.compile(r'^resist\s+"([^"]+)"\s+"([^"]+)"\s+(\S+)\s*$')
RNODE = re.compile(r'^rnode\s+"([^"]+)"\s+\S+\s+\S+\s+(-?\d+)\s+(-?\d+)\s+\S+\s*$')


class WireError(Exception):
    pass


def centre(box):
    return ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


def inside(box, x, y):
    return box[0] <= x <= box[2] and box[1] <= y <= box[3]


def overlap(a, b):
    """The box that two boxes share, or None where they share no edge or area."""
    x0, y0, x1, y1 = max(a[0], b[0]), max(a[1], b[1]), min(a[2], b[2]), min(a[3], b[3])
    if x0 > x1 or y0 > y1 or (x0 == x1 and y0 == y1):
        return None
    return (x0, y0, x1, y1)


@dataclass(frozen=True)
class Segment:
    """One drawn rectangle of a wire, its length along its longer side."""

    net: str
    layer: str
    box: tuple

    @property
    def length(self):
        return max(self.box[2] - self.box[0], self.box[3] - self.box[1])

    @property
    def width(self):
        return min(self.box[2] - self.box[0], self.box[3] - self.box[1])

    @property
    def squares(self):
        return self.length / self.width

    def ohm(self, kit):
        return self.squares * kit.resistance(self.layer)


def solve(edges, ground, targets):
    """The resistance from ground to each target of a resistor network, None for one not joined to it.

    edges are (node, node, ohm) with hashable nodes."""
    number = {}
    for a, b, _ in edges:
        number.setdefault(a, len(number))
        number.setdefault(b, len(number))
    for node in (ground, *targets):
        number.setdefault(node, len(number))
    conductance = np.zeros((len(number), len(number)))
    for a, b, ohm in edges:
        i, j = number[a], number[b]
        if i == j:
            continue
        conductance[i, i] += 1 / ohm
        conductance[j, j] += 1 / ohm
        conductance[i, j] -= 1 / ohm
        conductance[j, i] -= 1 / ohm
    held = number[ground]
    reached = joined(conductance, held)
    kept = sorted(reached - {held})
    place = {k: n for n, k in enumerate(kept)}
    rows = [place.get(number[target]) for target in targets]
    currents = np.zeros((len(kept), len(targets)))
    for column, row in enumerate(rows):
        if row is not None:
            currents[row, column] = 1.0
    voltages = np.linalg.solve(conductance[np.ix_(kept, kept)], currents) if kept else currents
    found = []
    for column, target in enumerate(targets):
        if number[target] == held:
            found.append(0.0)
        elif rows[column] is None:
            found.append(None)
        else:
            found.append(float(voltages[rows[column], column]))
    return found


def joined(conductance, start):
    seen = {start}
    todo = [start]
    while todo:
        k = todo.pop()
        for other in np.nonzero(conductance[k])[0]:
            if int(other) not in seen:
                seen.add(int(other))
                todo.append(int(other))
    return seen


class Network:
    """The metal 3 and metal 4 wire of one net as resistors between points, with its via cuts.

    A point is a via cut's centre, the centre of the overlap of two rectangles of one layer, or the
    pin's centre. Along each rectangle the points that lie on it are joined in order by the
    squares between them, so a wide rectangle's sideways resistance is left out."""

    def __init__(self, net):
        self.net = net
        self.points = {}
        self.parent = []
        self.edges = []
        self.pin = None
        self.landings = []

    def node(self, layer, x, y):
        key = (layer, float(x), float(y))
        if key not in self.points:
            self.points[key] = len(self.parent)
            self.parent.append(len(self.parent))
        return self.points[key]

    def root(self, index):
        while self.parent[index] != index:
            self.parent[index] = self.parent[self.parent[index]]
            index = self.parent[index]
        return index

    def short(self, a, b):
        self.parent[self.root(a)] = self.root(b)

    def resistor(self, a, b, ohm, layer, squares):
        if ohm <= 0:
            self.short(a, b)
        else:
            self.edges.append((a, b, ohm, layer, squares))

    def squares(self, layer):
        return sum(squares for _, _, _, edge_layer, squares in self.edges if edge_layer == layer)

    def resistances(self, ground, targets):
        """The resistance from ground to each target, solved on the whole network."""
        edges = [(self.root(a), self.root(b), ohm) for a, b, ohm, _, _ in self.edges]
        ohms = solve(edges, self.root(ground), [self.root(target) for target in targets])
        for target, ohm in zip(targets, ohms):
            if ohm is None:
                raise WireError(f"{self.net}: {self.describe(target)} is not joined to {self.describe(ground)}")
        return ohms

    def farthest(self):
        """The resistance from the pin to the landing farthest from it, and that landing; the first of equals."""
        ohms = self.resistances(self.pin, self.landings)
        worst = max(range(len(ohms)), key=lambda k: ohms[k])
        return ohms[worst], self.landings[worst]

    def describe(self, index):
        for (layer, x, y), number in self.points.items():
            if number == index:
                return f"{layer} at ({x / 1000:g}, {y / 1000:g}) um"
        return f"point {index}"


def shapes_of(block, net):
    """The router's unique shapes of one net, by layer, in block coordinates, leaving out every metal
    rectangle that lies wholly inside another, which would otherwise count its metal twice."""
    found = {}
    for layer, box, owner in block.router.drawn:
        if owner == net:
            found.setdefault(layer, set()).add(tuple(box))
    if not found.get("met3") and not found.get("met4"):
        raise WireError(f"{net}: the router drew no metal 3 or metal 4")
    for layer in METALS:
        boxes = found.get(layer, set())
        found[layer] = {box for box in boxes if not any(other != box and overlap(box, other) == box
                                                        for other in boxes)}
    return {layer: sorted(boxes) for layer, boxes in found.items()}


def pin_of(block, canvas, net):
    """The block's pin of a net on metal 3 or metal 4, moved back to block coordinates."""
    dx, dy = block.outline[0], block.outline[1]
    found = [(metal, (box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy))
             for name, metal, box in canvas.pins if name == net and metal in METALS]
    if len(found) != 1:
        raise WireError(f"{net}: {len(found)} pins on metal 3 or metal 4, one expected")
    return found[0]


def network(kit, block, canvas, net):
    """The resistor network of a net's metal 3 and metal 4 wire, from its pin to its landings."""
    shapes = shapes_of(block, net)
    wire = Network(net)

    # cuts, each landing's via2 ending on metal 2
    for cut, (lower, upper) in CUTS.items():
        for box in shapes.get(cut, []):
            x, y = centre(box)
            bottom, top = wire.node(lower, x, y), wire.node(upper, x, y)
            wire.resistor(bottom, top, kit.resistance(cut), cut, 0.0)
            if cut == "via2":
                wire.landings.append(bottom)
    if not wire.landings:
        raise WireError(f"{net}: no landing")

    # the pin
    layer, box = pin_of(block, canvas, net)
    wire.pin = wire.node(layer, *centre(box))

    # joins of overlapping rectangles
    for layer in METALS:
        boxes = shapes.get(layer, [])
        for i, a in enumerate(boxes):
            for b in boxes[i + 1:]:
                shared = overlap(a, b)
                if shared:
                    wire.node(layer, *centre(shared))

    # squares between neighbouring points along each rectangle
    for layer in METALS:
        sheet = kit.resistance(layer)
        points = [(x, y, index) for (point_layer, x, y), index in wire.points.items() if point_layer == layer]
        for box in shapes.get(layer, []):
            segment = Segment(net, layer, box)
            along = 0 if box[2] - box[0] >= box[3] - box[1] else 1
            on = sorted(((x, y)[along], index) for x, y, index in points if inside(box, x, y))
            for (start, a), (end, b) in zip(on, on[1:]):
                squares = (end - start) / segment.width
                wire.resistor(a, b, squares * sheet, layer, squares)
    return wire


def trunks(block, net):
    """The metal 4 trunks of a net as the router drew them, longest first."""
    boxes = set(shapes_of(block, net).get("met4", []))
    images = {image: mine for mine, (image, _) in fdccii.HALF_NETS.items()}
    found = []
    for route in block.router.routes:
        low, high = route.low, route.high
        if route.net == images.get(net):
            low, high = 2 * block.centre - high, 2 * block.centre - low
        elif route.net != net:
            continue
        match = [box for box in boxes if box[0] == low and box[2] == high and box[1] + box[3] == 2 * route.track]
        if len(match) != 1:
            raise WireError(f"{net}: {len(match)} metal 4 boxes match the trunk at y {route.track / 1000:g} um")
        found.append(Segment(net, "met4", match[0]))
    if not found:
        raise WireError(f"{net}: no trunk")
    return sorted(found, key=lambda segment: (-segment.length, segment.box))


def spines(block, net):
    """The metal 3 spines of a supply, from the router's bottom to its top."""
    router = block.router
    found = [Segment(net, "met3", box) for box in shapes_of(block, net).get("met3", [])
             if box[1] == router.bottom and box[3] == router.top]
    if len(found) != 2:
        raise WireError(f"{net}: {len(found)} spines, two expected")
    return sorted(found, key=lambda segment: segment.box)


@dataclass
class NetFigures:
    net: str
    trunks: list
    spines: list
    squares: dict
    farthest: float
    landing: str


def net_figures(kit, block, canvas, net):
    wire = network(kit, block, canvas, net)
    ohm, landing = wire.farthest()
    return NetFigures(net, trunks(block, net), spines(block, net) if net in SUPPLIES else [],
                      {layer: wire.squares(layer) for layer in METALS}, ohm, wire.describe(landing))


def spice_value(text):
    match = NUMBER.match(text)
    if not match or match.group(2)[:1].lower() not in SUFFIXES:
        raise WireError(f"'{text}' is not a SPICE value")
    suffix = match.group(2).lower()
    scale = 1e6 if suffix.startswith("meg") else SUFFIXES[suffix[:1]]
    return float(match.group(1)) * scale


def net_capacitance(text, nets):
    """The capacitance in farad on each net of an extracted netlist, coupling to other nets included."""
    totals = {net: 0.0 for net in nets}
    seen = set()
    for number, line in enumerate(text.splitlines(), 1):
        if not line[:1] in ("C", "c"):
            continue
        fields = line.split()
        if len(fields) < 4:
            raise WireError(f"line {number} is not a capacitor: {line.strip()}")
        value = spice_value(fields[3])
        for net in nets:
            if (fields[1] == net) != (fields[2] == net):
                totals[net] += value
                seen.add(net)
    missing = [net for net in nets if net not in seen]
    if missing:
        raise WireError(f"the netlist holds no capacitor on {', '.join(missing)}")
    return totals


def signoff_extract(config, where):
    """Sign-off's extraction of the block with one configuration, run in where; returns the command."""
    command = ["signoff", "extract", str(config), fdccii.NAME]
    try:
        run = subprocess.run(command, cwd=where, capture_output=True, text=True)
    except OSError as error:
        raise WireError(f"{' '.join(command)} cannot run: {error}") from None
    if run.returncode != 0:
        tail = (run.stdout + run.stderr).strip().splitlines()[-5:]
        raise WireError(f"{' '.join(command)} ended with status {run.returncode}: {' | '.join(tail)}")
    return " ".join(command)


def extract(kit, root=ROOT):
    """Sign-off's extraction of the block, run from the project's root."""
    command = signoff_extract(CONFIG.format(kit=kit), root)
    path = Path(root) / EXTRACTED
    if not path.is_file():
        raise WireError(f"{command} wrote no {EXTRACTED}")
    return path.read_text()


def datasheet_figure(text, row):
    """The extracted block's figure of one row of a datasheet at each corner: {corner: value}."""
    lines = text.splitlines()
    marker = f"(``{row}``)"
    starts = [k for k, line in enumerate(lines) if line.startswith("   * - ") and line.endswith(marker)]
    if len(starts) != 1:
        raise WireError(f"the datasheet holds {len(starts)} rows of {row}")
    start = starts[0]
    header = max((k for k in range(start) if lines[k].strip() == ":header-rows: 1"), default=None)
    if header is None:
        raise WireError(f"the datasheet's row {row} is in no table with a header")
    names = cells(lines, next(k for k in range(header, start) if lines[k].startswith("   * - ")))
    values = cells(lines, start)
    if len(values) != len(names) or not set(CORNERS) <= set(names):
        raise WireError(f"the datasheet's row {row} does not match its header {names}")
    found = {}
    for corner in CORNERS:
        cell = values[names.index(corner)].split(" / ")[0].strip()
        try:
            found[corner] = float(cell)
        except ValueError:
            raise WireError(f"the datasheet's row {row} holds '{cell}' at {corner}") from None
    return found


def cells(lines, start):
    found = [lines[start][len("   * - "):]]
    for line in lines[start + 1:]:
        if not line.startswith("     - ") and line.rstrip() != "     -":
            break
        found.append(line[len("     - "):].strip())
    return found


def supply_current(text):
    """The greatest IDD of the extracted block over the corners, in A, with its corner."""
    figures = datasheet_figure(text, IDD_ROW)
    corner = max(figures, key=figures.get)
    return figures[corner] * 1e-3, f"{IDD_ROW} at {corner}"


def bandwidth(text):
    """The least Iz/Ix -3 dB bandwidth of the extracted block over both Z outputs and the corners, in Hz."""
    found = [(value, row, corner) for row in BANDWIDTH_ROWS for corner, value in datasheet_figure(text, row).items()]
    value, row, corner = min(found)
    return value * 1e6, f"{row} at {corner}"


def agree(first, second, limit=AGREEMENT):
    """Whether two resistances lie within limit of each other, as a share of the smaller."""
    for value in (first, second):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise WireError(f"{value!r} is not a resistance")
    return abs(first - second) / min(first, second) <= limit


def resist_line(line):
    """Nodes and ohms of a resistor line of Magic's .res.ext file."""
    match = RESIST.match(line.strip())
    if not match:
        raise WireError(f"not a resistor line: {line.strip()}")
    first, second, value = match.groups()
    try:
        ohm = float(value)
    except ValueError:
        raise WireError(f"not a resistor line: {line.strip()}") from None
    if not ohm > 0 or not math.isfinite(ohm):
        raise WireError(f"not a resistor line: {line.strip()}")
    return first, second, ohm


def rnode_line(line):
    """Name and position, in Magic's units, of a node line of Magic's .res.ext file."""
    match = RNODE.match(line.strip())
    if not match:
        raise WireError(f"not a node line: {line.strip()}")
    return match.group(1), int(match.group(2)), int(match.group(3))


def magic_label(spice_text, net):
    """The label that sign-off gave a port of the block in Magic's run (XP__label0xn12 is label0x.n12)."""
    labels = set(re.findall(rf"(?<![^\s]){re.escape(net)}__(label\d+x)", spice_text))
    if len(labels) != 1:
        raise WireError(f"{net}: the extracted netlist names {len(labels)} labels of the port, one expected")
    return labels.pop()


def magic_network(res_text, label):
    """The resistors of one net of Magic's .res.ext file, between its nodes, and each node's position in
    Magic's units."""
    edges = []
    positions = {}
    mine = lambda node: node == label or node.startswith(label + ".")
    for line in res_text.splitlines():
        if line.startswith("rnode"):
            name, x, y = rnode_line(line)
            if mine(name):
                positions[name] = (x, y)
        elif line.startswith("resist"):
            first, second, ohm = resist_line(line)
            if mine(first) and mine(second):
                edges.append((first, second, ohm))
            elif mine(first) or mine(second):
                raise WireError(f"{label}: a resistor joins the net to another: {line.strip()}")
    if label not in positions:
        raise WireError(f"the .res.ext file holds no node {label}")
    if not edges:
        raise WireError(f"the .res.ext file holds no resistor of {label}")
    return edges, positions


@dataclass
class Comparison:
    kit: str
    net: str
    ours: float
    landing: tuple
    magic: float
    node: str
    distance: float

    @property
    def agrees(self):
        return agree(self.ours, self.magic)


@functools.cache
def laid_out(name):
    """The kit and the block's layout, drawn once for each kit."""
    kit = load_kit(name)
    return kit, *fdccii.layout(kit)


def compare(name, spice_text, res_text, net=MAGIC_NET, snap=MAGIC_SNAP):
    """Pin to farthest landing of a net, from the squares and from Magic's RC extraction of the block.

    Magic's unit is taken from its port node, which sits at the pin's centre. Of Magic's nodes within
    snap nm of the landing the one nearest the pin in resistance is taken, because the others lie
    beyond the landing on the lower metals and their contacts."""
    kit, block, canvas = laid_out(name)
    wire = network(kit, block, canvas, net)
    ours, landing = wire.farthest()
    (_, x, y), = [key for key, index in wire.points.items() if index == landing]

    label = magic_label(spice_text, net)
    edges, positions = magic_network(res_text, label)
    dx, dy = block.outline[0], block.outline[1]
    _, pin = pin_of(block, canvas, net)
    pin_x, pin_y = centre(pin)
    port_x, port_y = positions[label]
    if not port_x or not port_y:
        raise WireError(f"{net}: Magic's port node lies on an axis, so its unit cannot be read")
    unit = (pin_x - dx) / port_x
    if not unit > 0 or abs((pin_y - dy) / port_y - unit) > 0.01 * unit:
        raise WireError(f"{net}: Magic's port node at {positions[label]} does not lie at the pin's centre")

    near = {node: math.hypot(px * unit + dx - x, py * unit + dy - y) for node, (px, py) in positions.items()}
    near = {node: distance for node, distance in near.items() if distance <= snap}
    if not near:
        raise WireError(f"{net}: Magic has no node within {snap} nm of {wire.describe(landing)}")
    ohm, node = nearest_node(edges, label, near)
    return Comparison(name, net, ours, (x, y), ohm, node, near[node])


def nearest_node(edges, label, nodes):
    """Of Magic's nodes, the one least in resistance from the port, with that resistance."""
    nodes = sorted(nodes)
    found = [(ohm, node) for ohm, node in zip(solve(edges, label, nodes), nodes) if ohm is not None]
    if not found:
        raise WireError(f"{label}: none of Magic's nodes near the landing is joined to the port")
    return min(found)


def magic_rc(name, work, root=ROOT):
    """Sign-off's extraction of the block with parasitics = "rc", in a scratch configuration under work.

    The block and its cells are built there, so the project's own build is left alone. Returns the
    netlist and Magic's .res.ext file."""
    from ..build import build

    work = Path(work)
    config = Path(root) / CONFIG.format(kit=name)
    text = config.read_text()
    if text.count(RC_CELL) != 1:
        raise WireError(f"{config} holds {text.count(RC_CELL)} cells named fdccii, one expected")
    include = re.search(r'^include = "([^"]+)"', text, re.MULTILINE)
    (work / "signoff").mkdir(parents=True, exist_ok=True)
    if include:
        shutil.copyfile(Path(root) / include.group(1), work / include.group(1))
    scratch = work / "signoff" / f"rc_{name}.toml"
    scratch.write_text(text.replace(RC_CELL, RC_CELL + 'parasitics = "rc"\n'))
    with contextlib.redirect_stdout(io.StringIO()):
        build(name, [fdccii.NAME], work / "build")

    command = signoff_extract(scratch.relative_to(work), work)
    netlist = work / EXTRACTED
    found = sorted(work.glob(RES_EXT))
    if not netlist.is_file() or len(found) != 1:
        raise WireError(f"{command} left {EXTRACTED} {'in place' if netlist.is_file() else 'missing'} "
                        f"and {len(found)} .res.ext files")
    return netlist.read_text(), found[0].read_text()


@dataclass
class Report:
    kit: str
    sheet: dict
    nets: dict
    current: float
    current_source: str
    bandwidth: float
    bandwidth_source: str
    capacitance: dict
    capacitance_source: str
    drops: dict = field(default_factory=dict)

    def __post_init__(self):
        self.drops = {net: self.current * self.nets[net].farthest for net in SUPPLIES}

    def time_constant(self, net):
        return self.nets[net].farthest * self.capacitance[net]

    def pole(self, net):
        return 1 / (2 * math.pi * self.time_constant(net))


def report(name, netlist, capacitance_source, current=None, band=None, root=ROOT):
    """Every figure of one kit. netlist is the text of sign-off's extracted block; current (A) and
    band (Hz) are read from the kit's datasheet where they are not given."""
    kit, block, canvas = laid_out(name)
    sheet_text = None
    if current is None or band is None:
        path = Path(root) / DATASHEET.format(kit=name)
        if not path.is_file():
            raise WireError(f"{path} is missing")
        sheet_text = path.read_text()
    current, current_source = (current, "given") if current is not None else supply_current(sheet_text)
    band, band_source = (band, "given") if band is not None else bandwidth(sheet_text)
    if current_source != "given":
        current_source += f" of {DATASHEET.format(kit=name)}"
    if band_source != "given":
        band_source += f" of {DATASHEET.format(kit=name)}"
    return Report(name, {layer: kit.resistance(layer) for layer in (*METALS, *CUTS)},
                  {net: net_figures(kit, block, canvas, net) for net in NETS}, current, current_source,
                  band, band_source, net_capacitance(netlist, RC_NETS), capacitance_source)


def list_table(title, header, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}".rstrip() for cell in row[1:]]
    return "\n".join(lines)


def tables(reports):
    sheet = [[TITLES[r.kit], *(f"{r.sheet[layer]:g}" for layer in (*METALS, *CUTS))] for r in reports]
    wires = []
    for r in reports:
        for net in NETS:
            figures = r.nets[net]
            trunk = figures.trunks[0]
            wires.append([TITLES[r.kit], net, str(len(figures.trunks)), f"{trunk.length / 1000:.2f}",
                          f"{trunk.width / 1000:.2f}", f"{trunk.squares:.1f}", f"{trunk.ohm(load_kit(r.kit)):.2f}",
                          f"{figures.farthest:.2f}"])
        for net in SUPPLIES:
            spine = r.nets[net].spines[0]
            wires.append([TITLES[r.kit], f"{net} spine", str(len(r.nets[net].spines)), f"{spine.length / 1000:.2f}",
                          f"{spine.width / 1000:.2f}", f"{spine.squares:.1f}", f"{spine.ohm(load_kit(r.kit)):.2f}", ""])
    drops = [[TITLES[r.kit], net, f"{r.current * 1e3:.3f}", f"{r.nets[net].farthest:.2f}", f"{r.drops[net] * 1e3:.2f}"]
             for r in reports for net in SUPPLIES]
    poles = [[TITLES[r.kit], net, f"{r.nets[net].farthest:.2f}", f"{r.capacitance[net] * 1e15:.1f}",
              f"{r.time_constant(net) * 1e12:.3f}", f"{r.pole(net) / 1e9:.1f}", f"{r.bandwidth / 1e6:.1f}",
              f"{r.pole(net) / r.bandwidth:.0f}"] for r in reports for net in RC_NETS]
    return "\n\n".join([
        list_table("Typical resistance of the routing layers",
                   ["kit", "metal 3 (ohm/sq)", "metal 4 (ohm/sq)", "via2 (ohm a cut)", "via3 (ohm a cut)"], sheet),
        list_table("Metal 4 trunks and metal 3 supply spines, the longest of each net",
                   ["kit", "net", "count", "length (um)", "width (um)", "squares", "ohm",
                    "pin to farthest landing (ohm)"], wires),
        list_table("Supply drop, bound",
                   ["kit", "supply", "IDD (mA)", "pin to farthest landing (ohm)", "IDD times that (mV)"], drops),
        list_table("RC of the X and Z wires against the Iz/Ix bandwidth",
                   ["kit", "net", "pin to farthest landing (ohm)", "net capacitance (fF)", "RC (ps)",
                    "pole (GHz)", "Iz/Ix -3 dB (MHz)", "pole / bandwidth"], poles),
    ])


def sources(reports):
    lines = []
    for r in reports:
        lines.append(f".. {r.kit}: IDD {r.current * 1e3:.4g} mA ({r.current_source}), Iz/Ix -3 dB "
                     f"{r.bandwidth / 1e6:.5g} MHz ({r.bandwidth_source}), capacitance from {r.capacitance_source}")
    return "\n".join(lines)


def comparison_table(comparisons):
    rows = [[TITLES[c.kit], c.net, f"{c.ours:.2f}", f"{c.magic:.2f}", c.node, f"{c.distance / 1000:.2f}",
             f"{100 * (c.ours - c.magic) / c.magic:+.1f}"] for c in comparisons]
    return list_table("Pin to farthest landing, from the squares and from Magic's RC extraction",
                      ["kit", "net", "squares (ohm)", "Magic (ohm)", "Magic's node", "node to landing (um)",
                       "difference (%)"], rows)


def pairs(values, kind, parse=float):
    found = {}
    for value in values or []:
        kit, _, text = value.partition("=")
        if kit not in KITS or not text:
            raise WireError(f"--{kind} takes KIT=VALUE with KIT one of {', '.join(KITS)}, not '{value}'")
        try:
            found[kit] = parse(text)
        except ValueError:
            raise WireError(f"--{kind} {value}: '{text}' is not a number") from None
    return found


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog=COMMAND, description="Wire resistance of the FDCCII's routing")
    parser.add_argument("--kit", choices=KITS, action="append")
    parser.add_argument("--extracted", action="append", metavar="KIT=PATH",
                        help="sign-off's extracted block in place of a run of signoff extract")
    parser.add_argument("--idd", action="append", metavar="KIT=MA", help="the block's supply current in mA")
    parser.add_argument("--bandwidth", action="append", metavar="KIT=MHZ", help="the Iz/Ix -3 dB bandwidth in MHz")
    parser.add_argument("--magic-rc", action="store_true",
                        help=f"also compare {MAGIC_NET} with sign-off's extraction of the block with parasitics = \"rc\"")
    args = parser.parse_args(argv)
    kits = list(dict.fromkeys(args.kit or KITS))
    netlists = pairs(args.extracted, "extracted", Path)
    currents = pairs(args.idd, "idd")
    bands = pairs(args.bandwidth, "bandwidth")

    reports = []
    for kit in kits:
        if kit in netlists:
            if not netlists[kit].is_file():
                raise WireError(f"{netlists[kit]} is missing")
            text, source = netlists[kit].read_text(), str(netlists[kit])
        else:
            text, source = extract(kit), f"signoff extract {CONFIG.format(kit=kit)} {fdccii.NAME}"
        current = currents[kit] * 1e-3 if kit in currents else None
        band = bands[kit] * 1e6 if kit in bands else None
        reports.append(report(kit, text, source, current, band))
    print(sources(reports))
    print()
    print(tables(reports))
    if args.magic_rc:
        comparisons = []
        for kit in kits:
            with tempfile.TemporaryDirectory(prefix=f"wires-{kit}-") as work:
                comparisons.append(compare(kit, *magic_rc(kit, work)))
        print()
        print(comparison_table(comparisons))
        if not all(c.agrees for c in comparisons):
            print(f"{COMMAND}: the squares and Magic differ by more than {AGREEMENT:.0%}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except WireError as error:
        print(f"{COMMAND}: {error}", file=sys.stderr)
        sys.exit(1)
