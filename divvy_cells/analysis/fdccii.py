"""X and Z resistance of the FDCCII, its follower loop gain, Z offset currents and device margins, from the block's own operating point.

Every device of the block is found by walking the instance lines of the schematic and the netlist of
each primitive, so its drain, gate and source are block nets. Gm, gmb and gds of a device are summed
over its fingers, as in divvy_cells.analysis.zout, whose functions do the work inside each cell.

Each Z output is an IAFCCM that sources and one that sinks, both with OUT on Z, so

    Rz = Rout(source) || Rout(sink)

with Rout of each cell from its own B, E, S and M (Eq. 3 of the reference paper with the body
effect of E). With Z held at VCM, the current into Z from outside is what the sink's E takes less
what the source's E gives, each summed over its fingers from the same operating point:

    Iz0 = Id(E of the sink) - Id(E of the source)

which is the dc bench's z_offset figure, signed the same way.

Each X output is a two-stage follower. The second pair's B senses X and drives the mirror load,
whose output and the drain of A of each pair meet at the gate node G of the class-A output device.
The output device and the X sink each reach X through a cascode whose gate is a fixed bias, so a
device with its drain on X and its source on a net that only the device below it shares presents

    g = gds_c gds_m / (gm_c + gmb_c + gds_c + gds_m)

at X (1 / Rout of zout.rout_cell with no loop gain), and hands on a share
(gm_c + gmb_c + gds_c) / (gm_c + gmb_c + gds_c + gds_m) of the current of the device m below it.
A device with its source on a rail presents its own gds. Then

    A1 = gm(B of pair 2) / G1,            G1 = sum of gds on G
    T0 = A1 gm_out / G_X0,                G_X0 = sum of g on X, gm_out = gm(A of the output) times its share
    Rx = 1 / (G_X0 (1 + T0))

with X unloaded, which is the figure that the dc bench gives with its 10 kohm taken out. Into the
10 kohm the loop gain is T = A1 gm_out / (G_X0 + 1 / 10 kohm), and

    Vx/Vy = gm(A of pair 1) / gm(B of pair 2) T / (1 + T)

A and B of one pair carry unequal currents, because their drains sit on G and on the diode of the
mirror load. The tail node of each pair is free, so a pair delivers 2 gm_A gm_B / (gm_A + gm_B) into
G per volt on either gate, and the ratio of these two figures in place of the single devices gives
vx_vy_pairs, which is the closer one.

A device whose drain and source are one block net is a capacitor (the Miller capacitors), so it
has no margin to keep and is left out of the margin check, which covers every other device of the
block. A PMOS with its gate on VSS (or an NMOS with its gate on VDD) is a resistor in triode that
carries no DC current (the Miller capacitors' series resistors), so it too is left out of the margin
check and of the DC conductance of its nets. The fdccii_op bench also holds a copy of the block with every IAFCCM at its _reg_w_min
variant, which predicts the iafccm_shrink fault.
"""
import argparse
import dataclasses
import math
import re
import sys
from pathlib import Path

from . import runs, zout
from .zout import MARGIN, REG_W_MIN, ZoutError
from .. import blocks
from ..blocks import BLOCKS
from ..kit import load_kit
from ..primitives import make

ROOT = zout.ROOT
BLOCK = "fdccii"
SHRINK = f"{BLOCK}{REG_W_MIN}"
BENCH = "fdccii_op"
DC_BENCH = "dc"
RAW = "fdccii_op.raw"
CORNERS = zout.CORNERS
COPIES = {"xdut": BLOCK, "xshrink": SHRINK}
VCM = 1.65
IBIAS = 20e-6
R_X = 10e3
RZ_LIMIT = 2e6
RESULTS = ROOT / "studies" / "fdccii_hand.csv"
COMMAND = "python3 -m divvy_cells.analysis.fdccii"
DECKS = {kit_name: f"benches/{BENCH}_{kit_name}.sp" for kit_name in zout.KITS}
SIDES = ("plus", "minus")
OP_FIGURES = tuple(f"{kind}_{side}{suffix}_mohm" for suffix in ("", "_shrink") for side in SIDES
                   for kind in ("rz", "rzreal"))
DC_FIGURES = ("rx_plus_ohm", "rx_minus_ohm", "vx_vy_plus", "vx_vy_minus", "z_offset_plus_ua", "z_offset_minus_ua")
RAILS = ("VDD", "VSS")


@dataclasses.dataclass(frozen=True)
class Half:
    x: str
    z: str
    first_pair: str
    second_pair: str
    output: str
    cascode: str


HALVES = {
    "plus": Half("XP", "ZP", "xpair_p1", "xpair_p2", "xout_p", "xcasc_out_p"),
    "minus": Half("XN", "ZN", "xpair_n1", "xpair_n2", "xout_n", "xcasc_out_n"),
}


# block netlist

@dataclasses.dataclass(frozen=True)
class BlockDevice:
    instance: str
    cell: str
    letter: str
    drain: str
    gate: str
    source: str

    @property
    def name(self):
        return f"{self.instance}.{self.letter}"

    @property
    def capacitor(self):
        return self.drain == self.source

    @property
    def resistor(self):
        return (self.polarity, self.gate) in (("p", "VSS"), ("n", "VDD"))

    @property
    def passive(self):
        return self.capacitor or self.resistor

    @property
    def polarity(self):
        words = zout.base_cell(self.cell).rsplit("_", 2)
        return words[1] if len(words) == 3 else ""


def instances(text, name=BLOCK):
    """The ports of one subcircuit of a SPICE text, and its instances as (name, nets, cell)."""
    try:
        return blocks.instances(text, name)
    except blocks.SchematicError as error:
        raise ZoutError(str(error)) from None


def cell_netlist(kit, cell):
    try:
        primitive = zout.primitive(kit, cell) if cell.endswith(REG_W_MIN) else make(kit, cell)
    except KeyError as error:
        raise ZoutError(error.args[0]) from None
    return primitive.netlist()


def block_devices(kit, text, name=BLOCK):
    """{instance.letter: BlockDevice} of every working device, its terminals on block nets."""
    try:
        _, placed = blocks.expand(text, name, lambda cell: cell_netlist(kit, cell))
    except blocks.SchematicError as error:
        raise ZoutError(str(error)) from None
    devices = {}
    for instance, cell, netlist, net in placed:
        for finger in netlist.instances:
            if finger.dummy:
                continue
            device = BlockDevice(instance, cell, finger.name.rstrip("0123456789"), net(finger.drain),
                                 net(finger.gate), net(finger.source))
            devices.setdefault(device.name, device)
    return devices


def shrunk(text):
    """The block as its own subcircuit with every IAFCCM at its _reg_w_min variant."""
    match = re.search(rf"(?ms)^\.subckt[ \t]+{BLOCK}\b.*?^\.ends[ \t]+{BLOCK}\b", text)
    if not match:
        raise ZoutError(f"no subcircuit {BLOCK}")
    lines = [f"* {BLOCK} with the regulating transistors of every IAFCCM at the kit's least W"]
    for line in match[0].splitlines():
        words = line.split()
        if words and words[0].lower() in (".subckt", ".ends"):
            line = line.replace(f" {BLOCK}", f" {SHRINK}", 1)
        elif words and words[0].lower().startswith("x") and words[-1].startswith("iafccm_"):
            line = f"{line.rstrip()}{REG_W_MIN}"
        lines.append(line)
    return "\n".join(lines)


def block_text():
    return BLOCKS[BLOCK].read_text()


def shrunk_cells(text):
    return list(dict.fromkeys(cell for _, _, cell in instances(text)[1] if cell.startswith("iafccm_")))


def probe(kit, copy, device_path, finger, figure):
    path = f"{copy}.{device_path}.{kit.devices['prefix']}{finger.name}".lower()
    names = zout.KITS[kit.name]["names"]
    return zout.KITS[kit.name]["probe"].format(path=path, model=finger.model, name=names[figure]).lower()


# bench deck

def _copy_lines(copy, cell, suffix):
    net = lambda name: f"{name}{suffix}"  # noqa: E731
    return [
        f"ibias{suffix} vdd {net('ib')} {{ibias}}",
        f"rxp{suffix} {net('xp')} cm 10k",
        f"rxn{suffix} {net('xn')} cm 10k",
        f"vtest_zp{suffix} {net('zp')} 0 dc {{vcm}} ac 0",
        f"vtest_zn{suffix} {net('zn')} 0 dc {{vcm}} ac 0",
        f"{copy} vdd 0 {net('ib')} cm cm cm cm {net('xp')} {net('xn')} {net('zp')} {net('zn')} {cell}",
    ]


def deck(kit_name):
    kit = load_kit(kit_name)
    text = block_text()
    lines = [
        f"operating points of the FDCCII and of its copy with every IAFCCM shrunk, {kit_name}",
        f"* generated by {COMMAND} --write-deck {kit_name}",
        "",
        f".param vcm={VCM} ibias={IBIAS * 1e6:g}u",
        "",
        "vsupply vdd 0 {vdd}",
        "vcm cm 0 {vcm}",
        "",
        "* the dc bench's conditions, with each Z held at VCM by a test source in place of its 1 kohm",
        *_copy_lines("xdut", BLOCK, ""),
        "",
        f"* the same around the block with every IAFCCM at {REG_W_MIN}",
        *_copy_lines("xshrink", SHRINK, "_shrink"),
        "",
    ]

    # the variants are not library cells, so the deck carries them
    for cell in shrunk_cells(text):
        lines += zout.subcircuit(kit, f"{cell}{REG_W_MIN}").strip().splitlines() + [""]
    lines += shrunk(text).splitlines() + [""]

    tests = [f"vtest_{port}{suffix}" for suffix in ("", "_shrink") for port in ("zp", "zn")]
    lines += [".control", "set filetype=ascii", "save v(vdd) v(xp) v(xn) v(xp_shrink) v(xn_shrink)",
              "save " + " ".join(f"i({source})" for source in tests)]
    for copy, cell in COPIES.items():
        for instance, _, inner in instances(shrunk(text) if cell == SHRINK else text, cell)[1]:
            for finger in cell_netlist(kit, inner).instances:
                if not finger.dummy:
                    lines.append("save " + " ".join(probe(kit, copy, instance, finger, figure) for figure in zout.FIGURES))
    lines += ["op", f"write {RAW}"]

    # Z resistance at 1 kHz, and its resistive part
    for source in tests:
        side = "plus" if "_zp" in source else "minus"
        name = f"{side}{'_shrink' * source.endswith('_shrink')}"
        lines += [f"alter {source} ac = 1", "ac lin 1 1k 1k",
                  f"let rz_{name}_mohm = 1e-6 / abs(i({source}))",
                  f"let rzreal_{name}_mohm = 1e-6 / abs(real(i({source})))",
                  f"print rz_{name}_mohm rzreal_{name}_mohm", f"alter {source} ac = 0"]
    lines += [".endc", "", ".end"]
    return "\n".join(lines) + "\n"


# bench figures

def read_figures(text, names):
    """{name: value} of the 'name = number' lines of a run's log, each of names exactly once."""
    return runs.figures(text, ZoutError, names)


# hand figures

@dataclasses.dataclass(frozen=True)
class Follower:
    side: str
    g1: float
    a1: float
    gm_out: float
    g_x0: float
    open_gain: float
    rx: float
    loop_gain: float
    vx_vy: float
    vx_vy_pairs: float


@dataclasses.dataclass(frozen=True)
class Result:
    kit: str
    corner: str
    followers: dict
    cells: dict
    devices: dict
    capacitors: tuple
    bench: dict = dataclasses.field(default_factory=dict)
    z_offsets: dict = dataclasses.field(default_factory=dict)
    resistors: tuple = ()

    def rz(self, side, shrink=False):
        """Rout of every IAFCCM with OUT on the side's Z, in parallel."""
        found = self.cells["xshrink" if shrink else "xdut", side]
        return 1 / sum(1 / cell.rout for cell in found.values())

    def shrunk_devices(self):
        return {f"{instance}.{device.name}": device for (copy, _), found in self.cells.items() if copy == "xshrink"
                for instance, cell in found.items() for device in cell.devices.values()}

    @property
    def tight(self):
        """Devices of the block with under MARGIN of VDS - VDSAT, least margin first."""
        return sorted((device for device in self.devices.values() if device.margin < MARGIN), key=lambda d: d.margin)

    @property
    def least(self):
        if not self.devices:
            raise ZoutError("no devices to take the least margin of")
        return min(self.devices.values(), key=lambda device: device.margin)


def instance_points(points, copy, instance, cell):
    """The figures of one instance's fingers, named as zout names those of a cell at the top of its bench."""
    inner = f"{copy}.{instance}.".lower()
    found = {}
    for name, value in points.items():
        kind, _, rest = name.partition(".")
        if name.startswith("@") and rest.startswith(inner):
            found[f"{kind}.x{cell}.{rest[len(inner):]}"] = value
    return found


def _instance_devices(kit, points, copy, instance, cell):
    try:
        return zout.device_points(kit, cell, instance_points(points, copy, instance, cell))
    except ZoutError as error:
        raise ZoutError(str(error).replace(f".x{cell}.", f".{copy}.{instance}.")) from None


def _instance_currents(kit, points, copy, instance, cell):
    """{device letter: drain current summed over its fingers}; the probes were checked by _instance_devices."""
    inner = instance_points(points, copy, instance, cell)
    return {letter: sum(inner[zout.probe(kit, cell, finger, "id")] for finger in fingers)
            for letter, fingers in zout.devices(kit, cell).items()}


def _one(devices, instance, terminal, net):
    found = [name for name, device in devices.items() if device.instance == instance and getattr(device, terminal) == net]
    if len(found) != 1:
        raise ZoutError(f"{instance} has {len(found)} devices with the {terminal} on {net}, not one")
    return found[0]


def _on(devices, net):
    return [name for name, device in devices.items() if not device.passive and net in (device.drain, device.source)]


def below(devices, name, net):
    """The device under a cascode: the one other device on the far side of name from net, itself on a rail."""
    device = devices[name]
    far = device.source if device.drain == net else device.drain
    if far in RAILS:
        return None
    found = [other for other in _on(devices, far) if other != name]
    if len(found) != 1 or not {devices[found[0]].drain, devices[found[0]].source} & set(RAILS):
        return None
    return found[0]


def stacked(devices, points, name, net):
    """Conductance that a device presents at net, and the share of the current of the device below it
    that reaches net; a device with no device below it presents its own gds and passes its own current."""
    gds = zout._positive(f"gds of {name}", points[name].gds)
    lower = below(devices, name, net)
    if lower is None:
        return gds, 1.0
    point = points[name]
    rout = zout.rout_cell(point.gm, point.gmb, gds, points[lower].gds)
    total = point.gm + point.gmb + gds + points[lower].gds
    return 1 / rout, (point.gm + point.gmb + gds) / total


def _conductance(devices, points, net):
    """Sum of what every device with its drain or source on net presents there, capacitors and
    resistors left out."""
    return sum(stacked(devices, points, name, net)[0] for name in _on(devices, net))


def follower(side, devices, points):
    """Rx, T and Vx/Vy of one X output; devices are the block's, points their summed figures."""
    half = HALVES[side]
    cascode = _one(devices, half.cascode, "drain", half.x)
    output = _one(devices, half.output, "drain", devices[cascode].source)
    if below(devices, cascode, half.x) != output:
        raise ZoutError(f"{output} is not the only device under {cascode}")
    gate = devices[output].gate
    sensing = _one(devices, half.second_pair, "gate", half.x)
    driven = _one(devices, half.first_pair, "drain", gate)
    g1 = _conductance(devices, points, gate)
    g_x0 = _conductance(devices, points, half.x)
    a1 = zout._positive(f"gm of {sensing}", points[sensing].gm) / g1
    gm_out = zout._positive(f"gm of {output}", points[output].gm) * stacked(devices, points, cascode, half.x)[1]
    open_gain = a1 * gm_out / g_x0
    loop_gain = a1 * gm_out / (g_x0 + 1 / R_X)
    vx_vy = points[driven].gm / points[sensing].gm * loop_gain / (1 + loop_gain)
    pairs = pair_gm(devices, points, half.first_pair) / pair_gm(devices, points, half.second_pair)
    return Follower(side, g1, a1, gm_out, g_x0, open_gain, 1 / (g_x0 * (1 + open_gain)), loop_gain, vx_vy,
                    pairs * loop_gain / (1 + loop_gain))


def z_offset(devices, currents, net):
    """Current into net from outside at the operating point: what the NMOS devices on it sink less what
    the PMOS devices source."""
    names = _on(devices, net)
    odd = [name for name in names if devices[name].polarity not in ("n", "p")]
    if odd:
        raise ZoutError(f"the cells of {', '.join(odd)} on {net} name no polarity")
    if {devices[name].polarity for name in names} != {"n", "p"}:
        raise ZoutError(f"{net} needs a device that sinks and one that sources, and has {', '.join(names) or 'none'}")
    total = 0.0
    for name in names:
        current = currents[name]
        if not isinstance(current, float) or not math.isfinite(current):
            raise ZoutError(f"the drain current of {name} is {current!r}")
        total += abs(current) if devices[name].polarity == "n" else -abs(current)
    return total


def pair_gm(devices, points, instance):
    """Current into G per volt on either gate of a pair whose tail node is free: 2 gm_A gm_B / (gm_A + gm_B)."""
    first, second = (points[name].gm for name, device in devices.items() if device.instance == instance)
    return 2 * first * second / (first + second)


def analyse_points(kit_name, corner, points, bench=None):
    kit = load_kit(kit_name)
    text = block_text()
    devices = block_devices(kit, text)
    figures, currents = {}, {}
    for instance, _, cell in instances(text)[1]:
        for letter, device in _instance_devices(kit, points, "xdut", instance, cell).items():
            figures[f"{instance}.{letter}"] = dataclasses.replace(device, name=f"{instance}.{letter}")
        for letter, current in _instance_currents(kit, points, "xdut", instance, cell).items():
            currents[f"{instance}.{letter}"] = current
    followers = {side: follower(side, devices, figures) for side in SIDES}
    offsets = {side: z_offset(devices, currents, HALVES[side].z) for side in SIDES}

    # the IAFCCMs with OUT on each Z, in both copies
    cells = {}
    for copy, name in COPIES.items():
        source = shrunk(text) if name == SHRINK else text
        for instance, nets, cell in instances(source, name)[1]:
            if not cell.startswith("iafccm_"):
                continue
            out = dict(zip(cell_netlist(kit, cell).ports, nets))["OUT"]
            side = next((side for side, half in HALVES.items() if half.z == out), None)
            if side:
                cells.setdefault((copy, side), {})[instance] = zout.analyse_points(
                    kit_name, cell, corner, instance_points(points, copy, instance, cell))
    for key in ((copy, side) for copy in COPIES for side in SIDES):
        if len(cells.get(key, {})) != 2:
            raise ZoutError(f"{key[0]} has {len(cells.get(key, {}))} IAFCCMs with OUT on {HALVES[key[1]].z}, not two")

    capacitors = tuple(name for name, device in devices.items() if device.capacitor)
    resistors = tuple(name for name, device in devices.items() if device.resistor)
    working = {name: device for name, device in figures.items() if name not in capacitors + resistors}
    return Result(kit_name, corner, followers, cells, working, capacitors, dict(bench or {}), offsets, resistors)


def analyse(kit_name, corner, op, figures=None, dc=None):
    """Hand figures of one kit and corner from an operating point file; figures and dc are the logs of
    the fdccii_op and dc runs, or of the committed cases, for the bench figures beside them."""
    if kit_name not in zout.KITS:
        raise ZoutError(f"no kit '{kit_name}'")
    bench = {}
    if figures is not None:
        bench.update(read_figures(figures, OP_FIGURES))
    if dc is not None:
        bench.update(read_figures(dc, DC_FIGURES))
    return analyse_points(kit_name, corner, zout.read_op(op, corner), bench)


def worst(results):
    """The result with the least Rz of either side; the first of equals."""
    if not results:
        raise ZoutError("no results to pick the worst of")
    return min(results, key=lambda result: min(result.rz(side) for side in SIDES))


def bench_value(result, name):
    """A bench figure in ohm, A or as printed."""
    value = result.bench.get(name, math.nan)
    scale = {"_mohm": 1e6, "_ua": 1e-6}
    return value * next((factor for suffix, factor in scale.items() if name.endswith(suffix)), 1)


# signoff runs

def run(kit_name, corner):
    """The fdccii_op run's operating point file and log, and the dc run's log, at one corner."""
    op, log = zout.simulate(kit_name, corner, f"build/fdccii/{BENCH}/{kit_name}", BENCH)
    _, dc = zout.simulate(kit_name, corner, dc_out(kit_name), DC_BENCH, samples=0)
    return op.with_name(RAW), log, dc


def dc_out(kit_name):
    return f"build/fdccii/{DC_BENCH}/{kit_name}"


def save_run(folder, kit_name, corner, op, log, dc, command, made_at):
    """Keeps one corner's operating point and the figures of both benches, as test cases."""
    folder = Path(folder)
    stem = folder / f"{BENCH}_{kit_name}_{corner}"
    stem.with_suffix(".op").write_bytes(Path(op).read_bytes())
    lines = [f"# command: {command}", f"# commit: {made_at}"]
    lines += [f"{name} = {value:.6g}" for name, value in read_figures(log, OP_FIGURES).items()]
    stem.with_suffix(".figures").write_text("\n".join(lines) + "\n")
    dc_command = " ".join(zout.sim_command(kit_name, corner, DC_BENCH, dc_out(kit_name), samples=0))
    lines = [f"# command: {dc_command}", f"# commit: {made_at}", f"# kept by {command}"]
    lines += [f"{name} = {value:.6g}" for name, value in read_figures(dc, DC_FIGURES).items()]
    (folder / f"{DC_BENCH}_{kit_name}_{corner}.figures").write_text("\n".join(lines) + "\n")


# results file

FOLLOWER_COLUMNS = ("rx_{}_ohm", "rx_{}_bench_ohm", "open_gain_{}", "loop_gain_{}", "vx_vy_{}", "vx_vy_pairs_{}",
                    "vx_vy_{}_bench")
RZ_COLUMNS = ("rz_{}_mohm", "rz_{}_bench_mohm", "rz_{}_real_mohm")
OFFSET_COLUMNS = ("z_offset_{}_ua", "z_offset_{}_bench_ua")
COLUMNS = ["kit", "corner", *(column.format(side) for side in SIDES for column in FOLLOWER_COLUMNS),
           *(column.format(f"{side}{shrink}") for shrink in ("", "_shrink") for side in SIDES for column in RZ_COLUMNS),
           *(column.format(side) for side in SIDES for column in OFFSET_COLUMNS),
           "least_margin_v", "least_margin_device", "tight"]


def row(result):
    figures = {"kit": result.kit, "corner": result.corner}
    for side, found in result.followers.items():
        values = (found.rx, bench_value(result, f"rx_{side}_ohm"), found.open_gain, found.loop_gain, found.vx_vy,
                  found.vx_vy_pairs, bench_value(result, f"vx_vy_{side}"))
        formats = (".4g", ".4g", ".4g", ".4g", ".5f", ".5f", ".5f")
        figures |= {column.format(side): f"{value:{form}}" for column, value, form in zip(FOLLOWER_COLUMNS, values, formats)}
        for shrink in ("", "_shrink"):
            name = f"{side}{shrink}"
            values = (result.rz(side, bool(shrink)), bench_value(result, f"rz_{name}_mohm"),
                      bench_value(result, f"rzreal_{name}_mohm"))
            figures |= {column.format(name): f"{value / 1e6:.4g}" for column, value in zip(RZ_COLUMNS, values)}
        values = (result.z_offsets[side], bench_value(result, f"z_offset_{side}_ua"))
        figures |= {column.format(side): f"{value * 1e6:.4g}" for column, value in zip(OFFSET_COLUMNS, values)}
    figures["least_margin_v"] = f"{result.least.margin:.3f}"
    figures["least_margin_device"] = result.least.name
    figures["tight"] = " ".join(f"{device.name}:{device.region}" for device in result.tight)
    return figures


def write_results(path, results, command, made_at):
    runs.write_table(path, COLUMNS, (row(result) for result in results), command, made_at)


# command line

def print_results(results):
    print(f"{'kit':<7} {'corner':<6} {'side':<5} {'Rx ohm':>8} {'bench':>8} {'T0':>8} {'T':>8} {'Vx/Vy':>8} "
          f"{'pairs':>8} {'bench':>8} {'Rz Mohm':>9} {'bench':>9} {'shrunk':>8} {'bench':>8}")
    for result in results:
        for side, found in result.followers.items():
            print(f"{result.kit:<7} {result.corner:<6} {side:<5} {found.rx:>8.4g} {bench_value(result, f'rx_{side}_ohm'):>8.4g} "
                  f"{found.open_gain:>8.4g} {found.loop_gain:>8.4g} {found.vx_vy:>8.5f} {found.vx_vy_pairs:>8.5f} "
                  f"{bench_value(result, f'vx_vy_{side}'):>8.5f} {result.rz(side) / 1e6:>9.4g} "
                  f"{bench_value(result, f'rz_{side}_mohm') / 1e6:>9.4g} {result.rz(side, True) / 1e6:>8.4g} "
                  f"{bench_value(result, f'rz_{side}_shrink_mohm') / 1e6:>8.4g}")
    print()
    print(f"{'kit':<7} {'corner':<6} {'side':<5} {'Z offset uA':>11} {'bench':>9}")
    for result in results:
        for side in SIDES:
            print(f"{result.kit:<7} {result.corner:<6} {side:<5} {result.z_offsets[side] * 1e6:>11.4g} "
                  f"{bench_value(result, f'z_offset_{side}_ua') * 1e6:>9.4g}")
    print()
    print(f"{'kit':<7} {'corner':<6} {'shrunk device':<16} {'VDS':>6} {'VDSAT':>6} {'margin':>7}  region")
    for result in results:
        for name, device in result.shrunk_devices().items():
            print(f"{result.kit:<7} {result.corner:<6} {name:<16} {device.vds:>6.3f} {device.vdsat:>6.3f} "
                  f"{device.margin:>7.3f}  {device.region}")
    print()
    for result in results:
        least = result.least
        print(f"{result.kit} {result.corner}: least VDS - VDSAT {least.margin:.3f} V, {least.name}")
        for side in SIDES:
            shrunk_rz = result.rz(side, True)
            print(f"{result.kit} {result.corner}: shrunk Rz {side} {shrunk_rz / 1e6:.4g} Mohm, "
                  f"{'under' if shrunk_rz < RZ_LIMIT else 'not under'} {RZ_LIMIT / 1e6:g} Mohm")
    capacitors = sorted({name for result in results for name in result.capacitors})
    print(f"left out as capacitors, drain and source on one net: {', '.join(capacitors)}")
    resistors = sorted({name for result in results for name in result.resistors})
    print(f"left out as resistors, gate on the far rail: {', '.join(resistors) or 'none'}")
    for kit_name in dict.fromkeys(result.kit for result in results):
        tight = zout.tight_devices([result for result in results if result.kit == kit_name])
        for name, (margin, corner) in sorted(tight.items()):
            print(f"{kit_name} {name}: VDS - VDSAT {margin:.3f} V at {corner}, under {MARGIN} V")
        if not tight:
            print(f"{kit_name}: every device keeps {MARGIN} V of VDS - VDSAT at every corner run")
        print(f"{kit_name}: least Rz at {worst([result for result in results if result.kit == kit_name]).corner}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog=COMMAND, description="X and Z resistance, loop gain and device margins of the FDCCII")
    parser.add_argument("--kit", choices=zout.KITS, action="append")
    parser.add_argument("--corner", choices=CORNERS, action="append")
    parser.add_argument("--op", type=Path, help="a kept operating point file in place of a run (one kit and corner), "
                        "read with the figure files beside it")
    parser.add_argument("--write", type=Path, nargs="?", const=RESULTS, help="results of every kit and corner")
    parser.add_argument("--save-runs", type=Path, metavar="FOLDER", help="keep each run's operating point and figures")
    parser.add_argument("--write-deck", choices=zout.KITS, help="write the fdccii_op bench deck of one kit")
    args = parser.parse_args(argv)
    kits, corners = args.kit or list(zout.KITS), args.corner or list(CORNERS)

    if args.write_deck:
        path = ROOT / DECKS[args.write_deck]
        path.write_text(deck(args.write_deck))
        print(f"wrote {path.relative_to(ROOT)}")
        return 0

    if args.op:
        if len(kits) != 1 or len(corners) != 1:
            parser.error("--op is one run's file, so give its --kit and --corner")
        figures = args.op.with_suffix(".figures")
        dc = args.op.parent / f"{DC_BENCH}_{kits[0]}_{corners[0]}.figures"
        for path in (figures, dc):
            if not path.is_file():
                raise ZoutError(f"no figures file {path} beside the operating point")
        results = [analyse(kits[0], corners[0], args.op, figures.read_text(), dc.read_text())]
    else:
        command = " ".join([COMMAND, *argv])
        made_at = zout.commit() if args.write or args.save_runs else ""
        results = []
        for kit_name in kits:
            for corner in corners:
                op, log, dc = run(kit_name, corner)
                if args.save_runs:
                    save_run(args.save_runs, kit_name, corner, op, log, dc, command, made_at)
                results.append(analyse(kit_name, corner, op, log, dc))
        if args.write:
            write_results(args.write, results, command, made_at)
            print(f"wrote {args.write}")
    print_results(results)
    return 1 if any(result.tight for result in results) else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ZoutError as error:
        print(f"fdccii: {error}", file=sys.stderr)
        sys.exit(1)
