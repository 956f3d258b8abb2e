"""Output resistance of the cascode mirror and the IAFCCM, from small-signal formulas on the operating points of their devices.

B is the output mirror device, E its cascode, A the input mirror device and C the input cascode.
Every finger is its own instance in parallel with the others, so gm, gmb and gds of a device are
summed over its fingers, and rds = 1 / gds.

The plain cascode mirror has its cascode gates on a fixed VCASC, which gives Eq. 2 of the reference
paper on the FDCCII with IAFCCM outputs (Section II):

    Rout_eq2 = rds_E + rds_B + gm_E rds_E rds_B  ~  gm_E rds_E rds_B

In the IAFCCM each cascode gate has an amplifier of its own. On the output side S senses NB and
drives GB, the gate of E, against its load M, with the loop gain

    A = gm_S / (gds_S + gds_M)

R and L hold GA, the gate of C, in the same way from NA. Nothing on the input side depends on OUT,
so IN stays put while OUT moves and B is a plain rds_B under E. Eq. 3 of the paper then holds:

    Rout_eq3 = rds_E + rds_B + gm_E (1 + A) rds_E rds_B  ~  gm_E rds_E rds_B (1 + A)

The hand figure adds the body effect of E, whose bulk is on the rail while its source follows NB:

    Rout = rds_E + rds_B + (gm_E (1 + A) + gmb_E) rds_E rds_B

For the plain cascode mirror A = 0, and Rout is Eq. 2 with the body effect of E added.

The operating points come from the mirror_op bench, an .op of the schematics at 100 uA into IN with
OUT at VCM, the plain mirror's VCASC set for 0.55 V across its mirror devices, and the IAFCCM's
VBIAS from a diode-connected guard ring cell at 5 uA. The same run measures |V/I| at OUT at 1 kHz,
the bench figure that the hand figure is held against, and V/Re(I), the resistive part alone. At
several Gohm the capacitance at OUT takes a visible share of |V/I| at 1 kHz, which V/Re(I) leaves
out. A device whose VDS - VDSAT is under 0.1 V at any corner is reported, and the command line then
ends with status 1.
"""

import argparse
import dataclasses
import math
import re
import subprocess
import sys
from pathlib import Path

from spicelib import RawRead

from . import runs
from ..kit import load_kit
from ..primitives import PRIMITIVES, load_sizes
from ..views import spice

ROOT = Path(__file__).resolve().parent.parent.parent
BENCH = "mirror_op"
MIRROR_BENCH = "mirror"
RAW = "mirror_op.raw"
CORNERS = ("tt", "ss", "ff")
CELLS = ("cascode_mirror_n_m", "cascode_mirror_p_m", "iafccm_n_m", "iafccm_p_m")
REG_W_MIN = "_reg_w_min"
MARGIN = 0.1
BAND = 0.35
RESOLVED = 1e-3
VDS_MIRROR = 0.55
IN_CURRENT = 100e-6
BIAS_CURRENT = 5e-6
VCM = 1.65
RESULTS = ROOT / "studies" / "zout.csv"
COMMAND = "python3 -m divvy_cells.analysis.zout"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# probe of one finger inside its subcircuit model, and the model's names of the figures used here
KITS = {
    "sky130": {
        "config": "signoff/divvy_sky130.toml",
        "deck": "benches/mirror_op_sky130.sp",
        "probe": "@m.{path}.m{model}[{name}]",
        "names": {"gm": "gm", "gmb": "gmbs", "gds": "gds", "vds": "vds", "vdsat": "vdsat", "id": "id"},
    },
    "sg13g2": {
        "config": "signoff/divvy_sg13g2.toml",
        "deck": "benches/mirror_op_sg13g2.sp",
        "probe": "@n.{path}.n{model}[{name}]",
        "names": {"gm": "gm", "gmb": "gmb", "gds": "gds", "vds": "vds", "vdsat": "vdss", "id": "ids"},
    },
}
FIGURES = ("gm", "gmb", "gds", "vds", "vdsat", "id")
# |V/I| at 1 kHz, and V/Re(I)
BENCH_FIGURES = ("rout", "rreal")
LETTERS = "ABCERSLM"


class ZoutError(RuntimeError):
    pass


# hand formulas

def _positive(name, value, zero=False):
    if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0 or (value == 0 and not zero):
        raise ZoutError(f"{name} must be a finite {'non-negative' if zero else 'positive'} number, not {value!r}")
    return float(value)


def rout_eq3(gm_e, gds_e, gds_b, gain=0.0):
    """Eq. 2 with gain = 0, Eq. 3 with the loop gain."""
    gm_e, gds_e, gds_b = _positive("gm_E", gm_e), _positive("gds_E", gds_e), _positive("gds_B", gds_b)
    gain = _positive("loop gain", gain, zero=True)
    return 1 / gds_e + 1 / gds_b + gm_e * (1 + gain) / (gds_e * gds_b)


def loop_gain(gm_s, gds_s, gds_m):
    return _positive("gm_S", gm_s) / (_positive("gds_S", gds_s) + _positive("gds_M", gds_m))


def rout_cell(gm_e, gmb_e, gds_e, gds_b, gain=0.0):
    """Eq. 3 with the body effect of E; Eq. 2 with it when gain = 0."""
    gm_e, gmb_e = _positive("gm_E", gm_e), _positive("gmb_E", gmb_e, zero=True)
    gds_e, gds_b = _positive("gds_E", gds_e), _positive("gds_B", gds_b)
    gain = _positive("loop gain", gain, zero=True)
    return 1 / gds_e + 1 / gds_b + (gm_e * (1 + gain) + gmb_e) / (gds_e * gds_b)


def capacitance(rout_ac, rout_real, frequency=1e3):
    """Capacitance at OUT that takes |V/I| at frequency down from V/Re(I) to rout_ac; nan where unresolved."""
    rout_ac, rout_real = _positive("|V/I|", rout_ac), _positive("V/Re(I)", rout_real)
    if rout_ac > rout_real * (1 + 1e-5):
        raise ZoutError(f"|V/I| of {rout_ac:g} ohm is above V/Re(I) of {rout_real:g} ohm")
    # the log prints six digits, so a gap under 0.1 % gives noise rather than a capacitance
    if rout_ac > rout_real * (1 - RESOLVED):
        return math.nan
    return math.sqrt(1 / rout_ac ** 2 - 1 / rout_real ** 2) / (2 * math.pi * frequency)


def agrees(hand, bench, band=BAND):
    """Whether the hand figure is within band of the bench figure, either way."""
    hand, bench = _positive("hand figure", hand), _positive("bench figure", bench)
    return abs(hand / bench - 1) < band


def region(vds, vdsat):
    if vds < vdsat:
        return "triode"
    return "edge" if vds - vdsat < MARGIN else "saturation"


# cells and their variants

def base_cell(cell):
    return cell.removesuffix(REG_W_MIN)


def primitive(kit, cell):
    """The cell's primitive; the _reg_w_min variant has the regulating transistor at the kit's least W."""
    kind, polarity, size = base_cell(cell).rsplit("_", 2)
    if kind not in PRIMITIVES:
        raise ZoutError(f"no cell '{cell}'")
    sizes = load_sizes()
    if cell.endswith(REG_W_MIN):
        if kind != "iafccm":
            raise ZoutError(f"{cell}: only an IAFCCM has a regulating transistor")
        sizes[kind][polarity][kit.name][size]["reg_w"] = kit.rule("gate_width_min", polarity)
    return PRIMITIVES[kind](kit, polarity, size, sizes=sizes)


def subcircuit(kit, cell):
    text = spice.render(kit, primitive(kit, cell))
    if cell.endswith(REG_W_MIN):
        base = base_cell(cell)
        text = re.sub(rf"(?m)^(\.subckt|\.ends) {base}\b", rf"\1 {cell}", text)
        text = text.replace(" netlist() on ", f" netlist() with reg_w at gate_width_min on ", 1)
    return text


def devices(kit, cell):
    """{device letter: [finger instance names]} of the cell's working devices, dummies left out."""
    found = {}
    for instance in primitive(kit, cell).netlist().instances:
        if not instance.dummy:
            found.setdefault(instance.name.rstrip("0123456789"), []).append(instance)
    return found


def probe(kit, cell, instance, figure):
    path = f"x{cell}.{kit.devices['prefix']}{instance.name}".lower()
    return KITS[kit.name]["probe"].format(path=path, model=instance.model, name=KITS[kit.name]["names"][figure]).lower()


# bench deck

def deck_cells():
    return [*CELLS, *(f"{cell}{REG_W_MIN}" for cell in CELLS if cell.startswith("iafccm"))]


def _bias_lines(cell):
    polarity = base_cell(cell).split("_")[-2]
    net = lambda name: f"{cell}_{name}"  # noqa: E731
    lines = [f"* {cell}"]
    if polarity == "n":
        lines.append(f"iin_{cell} vdd {net('in')} {{iin}}")
    else:
        lines.append(f"iin_{cell} {net('in')} 0 {{iin}}")
    lines.append(f"vout_{cell} {net('out')} 0 dc {{vcm}} ac 1")
    if cell.startswith("cascode_mirror"):
        rail = "0" if polarity == "n" else "vdd"
        lines.append(f"vcasc_{cell} {net('vcasc')} 0 {{vdd/2}}")
        lines.append(f"x{cell} {net('in')} {net('out')} {net('vcasc')} {rail} {cell}")
    else:
        size = base_cell(cell).rsplit("_", 1)[1]
        if polarity == "n":
            lines.append(f"xbias_{cell} {net('vbias')} {net('vbias')} vdd vdd guard_ring_p_{size}")
            lines.append(f"ibias_{cell} {net('vbias')} 0 {{ibias}}")
        else:
            lines.append(f"xbias_{cell} {net('vbias')} {net('vbias')} 0 0 guard_ring_n_{size}")
            lines.append(f"ibias_{cell} vdd {net('vbias')} {{ibias}}")
        lines.append(f"x{cell} {net('in')} {net('out')} {net('vbias')} vdd 0 {cell}")
    return lines


def _casc_lines(cell):
    """Moves VCASC until the mirror device A sees VDS_MIRROR; NA follows VCASC one for one."""
    source = f"vcasc_{cell}"
    if "_n_" in cell:
        first = f"v({cell}_in) + {VDS_MIRROR}"
        step = f"@{source}[dc] + {VDS_MIRROR} - v(x{cell}.na)"
    else:
        first = f"v({cell}_in) - {VDS_MIRROR}"
        step = f"@{source}[dc] + v(vdd) - {VDS_MIRROR} - v(x{cell}.na)"
    return first, step, source


def deck(kit_name):
    kit = load_kit(kit_name)
    cells = deck_cells()
    lines = [
        f"operating points of the m cascode mirrors and IAFCCMs, {kit_name}",
        f"* generated by {COMMAND} --write-deck {kit_name}",
        "",
        f".param vcm={VCM} iin={IN_CURRENT * 1e6:g}u ibias={BIAS_CURRENT * 1e6:g}u",
        "",
        "vsupply vdd 0 {vdd}",
        "",
    ]
    for cell in cells:
        lines += _bias_lines(cell) + [""]

    # the variants are not library cells, so the deck carries them
    for cell in cells:
        if cell.endswith(REG_W_MIN):
            lines += subcircuit(kit, cell).strip().splitlines() + [""]

    lines += [".control", "set filetype=ascii", "save v(vdd)"]
    for cell in cells:
        nodes = ["na", "nb", "ga", "gb"] if cell.startswith("iafccm") else ["na", "nb"]
        lines.append(f"save v({cell}_in) " + " ".join(f"v(x{cell}.{node})" for node in nodes) + f" i(vout_{cell})")
    for cell in cells:
        for instances in devices(kit, cell).values():
            for instance in instances:
                lines.append("save " + " ".join(probe(kit, cell, instance, figure) for figure in FIGURES))

    # vcasc of the plain mirrors, from a first op and three corrections
    casc = [_casc_lines(cell) for cell in cells if cell.startswith("cascode_mirror")]
    lines.append("op")
    for first, _, source in casc:
        lines += [f"let next = {first}", f"alter {source} dc = $&next"]
    lines.append("repeat 3")
    lines.append("op")
    for _, step, source in casc:
        lines += [f"let next = {step}", f"alter {source} dc = $&next"]
    lines += ["end", "op", f"write {RAW}"]
    for first, _, source in casc:
        name = source.removeprefix("v")
        lines += [f"let {name} = @{source}[dc]", f"print {name}"]

    # output resistance at 1 kHz, and its resistive part
    lines.append("ac lin 1 1k 1k")
    for cell in cells:
        lines += [f"let rout_{cell}_mohm = 1e-6 / abs(i(vout_{cell}))", f"print rout_{cell}_mohm",
                  f"let rreal_{cell}_mohm = 1e-6 / abs(real(i(vout_{cell})))", f"print rreal_{cell}_mohm"]
    lines += [".endc", "", ".end"]
    return "\n".join(lines) + "\n"


# operating points

def read_op(path, corner=None):
    """{name: value} of an ngspice .op raw file, with v() and i() taken off the device figures."""
    path = Path(path)
    if not path.is_file():
        raise ZoutError(f"no operating point file {path}")
    try:
        raw = RawRead(path, traces_to_read="*", dialect="ngspice", verbose=False)
        names = raw.get_trace_names()
        values = {name: raw.get_trace(name).get_wave() for name in names}
    except Exception as error:  # spicelib raises several kinds on a garbled file
        raise ZoutError(f"can't read {path}: {error}") from None
    if raw.get_raw_property("Plotname").strip().lower() != "operating point":
        raise ZoutError(f"{path} holds a {raw.get_raw_property('Plotname').strip()}, not an operating point")
    title = raw.get_raw_property("Title")
    if corner is not None and not re.search(rf"\brun at {re.escape(corner)},", title):
        raise ZoutError(f"{path} is the run '{title.strip()}', not one at {corner}")
    found = {}
    for name, wave in values.items():
        if len(wave) != 1:
            raise ZoutError(f"{path}: {name} has {len(wave)} points, not one")
        value = wave[0]
        if isinstance(value, complex) or not math.isfinite(value):
            raise ZoutError(f"{path}: {name} is {value}, not a finite number")
        found[re.sub(r"^[vi]\((@.*)\)$", r"\1", name).lower()] = float(value)
    return found


def read_figures(text, figure="rout"):
    """{cell: bench figure in ohm} from the 'FIGURE_CELL_mohm = number' lines of a run's log."""
    if figure not in BENCH_FIGURES:
        raise ZoutError(f"the bench prints no figure '{figure}'")
    figures = {}
    for cell, value in re.findall(rf"(?m)^\s*{figure}_(\w+?)_mohm\s*=\s*(\S+)\s*$", text):
        if not re.fullmatch(NUMBER, value) or not math.isfinite(float(value)):
            raise ZoutError(f"{figure}_{cell}_mohm = {value} is not a finite number")
        if cell in figures:
            raise ZoutError(f"{figure}_{cell}_mohm is printed twice")
        figures[cell] = float(value) * 1e6
    return figures


def read_mirror_figures(text):
    """{name: ohm} of the mirror bench's Rout figures in one corner's log: iafccm_n is the least of its
    three OUT voltages, and iafccm_n_lo, iafccm_n_mid and iafccm_n_hi are VCM - 0.3 V, VCM and VCM + 0.3 V."""
    figures = {}
    for name, value in re.findall(r"(?m)^\s*rout_(\w+?)_mohm\s*=\s*(\S+)\s*$", text):
        if not re.fullmatch(NUMBER, value) or not math.isfinite(float(value)) or float(value) <= 0:
            raise ZoutError(f"rout_{name}_mohm = {value} is not a finite positive number")
        if name in figures:
            raise ZoutError(f"rout_{name}_mohm is printed twice")
        figures[name] = float(value) * 1e6
    for short in ("cascode_n", "cascode_p", "iafccm_n", "iafccm_p"):
        points = [figures.get(f"{short}{point}") for point in ("", "_lo", "_mid", "_hi")]
        if None in points:
            raise ZoutError(f"the mirror bench's log lacks a Rout figure of {short}")
        if not math.isclose(points[0], min(points[1:]), rel_tol=1e-4):
            raise ZoutError(f"rout_{short}_mohm is not the least of its three points")
    return figures


@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    fingers: int
    gm: float
    gmb: float
    gds: float
    vds: float
    vdsat: float

    @property
    def margin(self):
        return self.vds - self.vdsat

    @property
    def region(self):
        return region(self.vds, self.vdsat)


@dataclasses.dataclass(frozen=True)
class Result:
    kit: str
    cell: str
    corner: str
    devices: dict
    rout_plain: float
    loop_gain: float
    rout_eq3: float
    rout: float
    rout_bench: float = math.nan
    rout_real: float = math.nan

    @property
    def tight(self):
        """Devices with under MARGIN of VDS - VDSAT, least margin first."""
        return sorted((device for device in self.devices.values() if device.margin < MARGIN), key=lambda d: d.margin)


def device_points(kit, cell, points):
    """Each working device of the cell with its fingers summed; VDS and VDSAT of its finger with the least margin."""
    found = {}
    for letter, instances in devices(kit, cell).items():
        fingers = []
        for instance in instances:
            figures = {}
            for figure in FIGURES:
                name = probe(kit, cell, instance, figure)
                if name not in points:
                    raise ZoutError(f"the operating point lacks {name}")
                figures[figure] = points[name]
            fingers.append(figures)
        least = min(fingers, key=lambda figures: figures["vds"] - figures["vdsat"])
        found[letter] = Device(letter, len(fingers), sum(f["gm"] for f in fingers), sum(f["gmb"] for f in fingers),
                               sum(f["gds"] for f in fingers), least["vds"], least["vdsat"])
    return found


def analyse_points(kit_name, cell, corner, points, bench=math.nan, real=math.nan):
    kit = load_kit(kit_name)
    found = device_points(kit, cell, points)
    b, e = found["B"], found["E"]
    gain = loop_gain(found["S"].gm, found["S"].gds, found["M"].gds) if "S" in found else 0.0
    return Result(kit_name, cell, corner, found, rout_plain=rout_eq3(e.gm, e.gds, b.gds),
                  loop_gain=gain, rout_eq3=rout_eq3(e.gm, e.gds, b.gds, gain),
                  rout=rout_cell(e.gm, e.gmb, e.gds, b.gds, gain), rout_bench=bench, rout_real=real)


def analyse(kit_name, cell, corner, op=None, figures=None):
    """Hand analysis of one cell at one corner, from an operating point file or a fresh run of the bench.

    cell is one of CELLS, or an IAFCCM with _reg_w_min. figures, a run's log text, gives the bench figures.
    """
    if kit_name not in KITS:
        raise ZoutError(f"no kit '{kit_name}'")
    if cell not in deck_cells():
        raise ZoutError(f"the {BENCH} bench holds no {cell}; it holds {', '.join(deck_cells())}")
    if op is None:
        op, figures = simulate(kit_name, corner)
    bench = {figure: math.nan for figure in BENCH_FIGURES}
    if figures is not None:
        bench = {figure: read_figures(figures, figure).get(cell, math.nan) for figure in BENCH_FIGURES}
    return analyse_points(kit_name, cell, corner, read_op(op, corner), bench["rout"], bench["rreal"])


def worst(results):
    """The result with the least Rout; the first of equals."""
    if not results:
        raise ZoutError("no results to pick the worst of")
    return min(results, key=lambda result: result.rout)


def tight_devices(results):
    """{device: (least margin, corner)} of every device under MARGIN at any corner."""
    found = {}
    for result in results:
        for device in result.tight:
            if device.name not in found or device.margin < found[device.name][0]:
                found[device.name] = (device.margin, result.corner)
    return found


# signoff runs

def sim_command(kit_name, corner, bench=BENCH, out=None, samples=None):
    """samples = 0 leaves out the rows with mismatch samples, whose runs give nothing read here."""
    out = out or f"build/zout/{kit_name}"
    command = ["signoff", "sim", KITS[kit_name]["config"], bench, "--corner", corner, "--schematic", "-j", "1", "--out", str(out)]
    return command + (["--samples", str(samples)] if samples is not None else [])


def simulate(kit_name, corner, out=None, bench=BENCH, samples=None):
    """Runs a bench on the schematics at one corner; its operating point file and the run's log text."""
    command = sim_command(kit_name, corner, bench, out, samples)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise ZoutError(f"{' '.join(command)} ended with {done.returncode}: {(done.stdout + done.stderr).strip()[-400:]}")
    found = re.findall(r"(?m)^Not a sign-off\..*; runs in (\S+)\s*$", done.stdout)
    if len(found) != 1:
        raise ZoutError(f"signoff did not say where its runs are: {done.stdout.strip()[-400:]}")
    run = ROOT / found[0] / bench / corner
    try:
        log = (run / "run.log").read_text(errors="replace")
    except OSError as error:
        raise ZoutError(f"no log of the {corner} run: {error}") from None
    return run / RAW, log


# results file

COLUMNS = ["kit", "cell", "corner", "rout_plain_mohm", "loop_gain", "rout_eq3_mohm", "rout_mohm", "rout_bench_mohm",
           "rout_real_mohm", "c_out_ff", "ratio", "ratio_eq3", *(f"margin_{letter}" for letter in LETTERS), "tight"]


def row(result):
    c_out = capacitance(result.rout_bench, result.rout_real)
    figures = {
        "kit": result.kit, "cell": result.cell, "corner": result.corner,
        "rout_plain_mohm": f"{result.rout_plain / 1e6:.4g}", "loop_gain": f"{result.loop_gain:.4g}",
        "rout_eq3_mohm": f"{result.rout_eq3 / 1e6:.4g}", "rout_mohm": f"{result.rout / 1e6:.4g}",
        "rout_bench_mohm": f"{result.rout_bench / 1e6:.4g}", "rout_real_mohm": f"{result.rout_real / 1e6:.4g}",
        "c_out_ff": "" if math.isnan(c_out) else f"{c_out * 1e15:.3g}",
        "ratio": f"{result.rout / result.rout_bench:.3f}", "ratio_eq3": f"{result.rout_eq3 / result.rout_bench:.3f}",
        "tight": " ".join(f"{device.name}:{device.region}" for device in result.tight),
    }
    for letter in LETTERS:
        device = result.devices.get(letter)
        figures[f"margin_{letter}"] = f"{device.margin:.3f}" if device else ""
    return figures


def commit():
    return runs.commit(ROOT, ZoutError)


def write_results(path, results, command, made_at):
    runs.write_table(path, COLUMNS, (row(result) for result in results), command, made_at)


def save_run(folder, kit_name, corner, op, log, command, made_at):
    """Keeps one run's operating point and bench figures, as test cases."""
    folder = Path(folder)
    stem = folder / f"{BENCH}_{kit_name}_{corner}"
    stem.with_suffix(".op").write_bytes(Path(op).read_bytes())
    lines = [f"# command: {command}", f"# commit: {made_at}"]
    for figure in BENCH_FIGURES:
        lines += [f"{figure}_{cell}_mohm = {value / 1e6:.6g}" for cell, value in read_figures(log, figure).items()]
    stem.with_suffix(".figures").write_text("\n".join(lines) + "\n")


def save_mirror_run(folder, kit_name, corner, made_at):
    """Keeps the mirror bench's Rout figures of one corner on the schematics, as a test case."""
    command = sim_command(kit_name, corner, MIRROR_BENCH, f"build/zout/{MIRROR_BENCH}/{kit_name}")
    _, log = simulate(kit_name, corner, command[-1], MIRROR_BENCH)
    lines = [f"# command: {' '.join(command)}", f"# commit: {made_at}"]
    lines += [f"rout_{name}_mohm = {value / 1e6:.6g}" for name, value in read_mirror_figures(log).items()]
    path = Path(folder) / f"{MIRROR_BENCH}_{kit_name}_{corner}.figures"
    path.write_text("\n".join(lines) + "\n")
    return path


# command line

def print_result(results):
    print(f"{'corner':<7} {'Eq. 2 Mohm':>10} {'A':>8} {'Eq. 3 Mohm':>11} {'Rout Mohm':>10} {'bench Mohm':>10} "
          f"{'V/Re(I) Mohm':>12}")
    for result in results:
        print(f"{result.corner:<7} {result.rout_plain / 1e6:>10.4g} {result.loop_gain:>8.4g} {result.rout_eq3 / 1e6:>11.4g} "
              f"{result.rout / 1e6:>10.4g} {result.rout_bench / 1e6:>10.4g} {result.rout_real / 1e6:>12.4g}")
    print()
    print(f"{'corner':<7} {'device':<6} {'fingers':>7} {'gm uS':>8} {'gds uS':>8} {'VDS':>6} {'VDSAT':>6} {'margin':>7}  region")
    for result in results:
        for device in result.devices.values():
            print(f"{result.corner:<7} {device.name:<6} {device.fingers:>7} {device.gm * 1e6:>8.2f} {device.gds * 1e6:>8.4f} "
                  f"{device.vds:>6.3f} {device.vdsat:>6.3f} {device.margin:>7.3f}  {device.region}")
    tight = tight_devices(results)
    print()
    if tight:
        for name, (margin, corner) in sorted(tight.items()):
            print(f"{name}: VDS - VDSAT {margin:.3f} V at {corner}, under {MARGIN} V")
    else:
        print(f"every device keeps {MARGIN} V of VDS - VDSAT at every corner")
    print(f"least Rout at {worst(results).corner}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog=COMMAND, description="Output resistance of the m cascode mirrors and IAFCCMs from small-signal formulas")
    parser.add_argument("--kit", choices=KITS, action="append")
    parser.add_argument("--cell", help=f"one of {', '.join(CELLS)}")
    parser.add_argument("--reg-w-min", action="store_true", help="the IAFCCM with its regulating transistor at the kit's least W")
    parser.add_argument("--corner", choices=CORNERS, action="append")
    parser.add_argument("--op", type=Path, help="an operating point file in place of a run (one kit and corner)")
    parser.add_argument("--write", type=Path, nargs="?", const=RESULTS, help="results of every cell, kit and corner")
    parser.add_argument("--save-runs", type=Path, metavar="FOLDER", help="keep each run's operating point and figures")
    parser.add_argument("--save-mirror-run", type=Path, metavar="FOLDER",
                        help="keep the mirror bench's Rout figures of one kit and corner")
    parser.add_argument("--write-deck", choices=KITS, help="write the bench deck of one kit")
    args = parser.parse_args(argv)
    kits, corners = args.kit or list(KITS), args.corner or list(CORNERS)

    if args.write_deck:
        path = ROOT / KITS[args.write_deck]["deck"]
        path.write_text(deck(args.write_deck))
        print(f"wrote {path.relative_to(ROOT)}")
        return 0

    if args.save_mirror_run:
        if len(kits) != 1 or len(corners) != 1:
            parser.error("--save-mirror-run takes one --kit and one --corner")
        path = save_mirror_run(args.save_mirror_run, kits[0], corners[0], commit())
        print(f"wrote {path}")
        return 0

    command = " ".join([COMMAND, *argv])
    made_at = commit() if args.write or args.save_runs else ""
    if args.write or args.save_runs:
        results = []
        for kit_name in kits:
            for corner in corners:
                op, log = simulate(kit_name, corner)
                if args.save_runs:
                    save_run(args.save_runs, kit_name, corner, op, log, command, made_at)
                results += [analyse(kit_name, cell, corner, op, log) for cell in deck_cells()]
        if args.write:
            write_results(args.write, results, command, made_at)
            print(f"wrote {args.write}")
        return 0

    if not args.cell or len(kits) != 1:
        parser.error("give one --kit and a --cell, or --write")
    cell = args.cell + REG_W_MIN * args.reg_w_min
    if args.op:
        if len(corners) != 1:
            parser.error("--op is one corner's file, so give that --corner")
        figures = args.op.with_suffix(".figures")
        results = [analyse(kits[0], cell, corners[0], args.op, figures.read_text() if figures.is_file() else None)]
    else:
        results = [analyse(kits[0], cell, corner) for corner in corners]
    print(f"{kits[0]} {cell}")
    print_result(results)
    return 1 if tight_devices(results) else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ZoutError as error:
        print(f"zout: {error}", file=sys.stderr)
        sys.exit(1)
