import argparse
import csv
import math
import re
import sys
from pathlib import Path

KITS = (("sky130", "SKY130"), ("sg13g2", "IHP SG13G2"))
NETLISTS = ("schematic", "extracted")
CORNERS = ("tt", "ss", "ff")
CELLS = (("cascode_n", "cascode_mirror_n_m"), ("cascode_p", "cascode_mirror_p_m"),
         ("iafccm_n", "iafccm_n_m"), ("iafccm_p", "iafccm_p_m"))
FIGURES = ("rout", "ratio", "bw")
HAND = "studies/zout.csv"
HAND_COLUMNS = ("kit", "cell", "corner", "rout_eq3_mohm", "rout_mohm")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FigureError(RuntimeError):
    pass


def command(kit, netlist, runs):
    schematic = " --schematic" if netlist == "schematic" else ""
    return f"signoff sim signoff/divvy_{kit}.toml mirror -j 1{schematic} --out {runs}/{kit}/{netlist}"


def finite(text, where):
    if not re.fullmatch(NUMBER, text.strip()) or not math.isfinite(float(text)):
        raise FigureError(f"{where}: {text!r} is not a finite number")
    return float(text)


def read_values(path):
    """{(short, figure, corner): value} of the mirror rows in one run's values.csv."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise FigureError(f"no values file: {error}") from None
    table = list(csv.reader(lines))
    if not table or table[0] != ["row", "where", "value", "unit", "netlist"]:
        raise FigureError(f"{path} does not begin with the header of signoff's values.csv")
    wanted = {f"{short}_{figure}" for short, _ in CELLS for figure in FIGURES}
    values = {}
    for fields in table[1:]:
        if len(fields) != 5:
            raise FigureError(f"{path} has a line of {len(fields)} fields: {fields}")
        row, corner, value = fields[:3]
        if row not in wanted:
            continue
        short, figure = row.rsplit("_", 1)
        key = (short, figure, corner)
        if key in values:
            raise FigureError(f"{path} gives {row} at {corner} twice")
        values[key] = finite(value, f"{path}: {row} at {corner}")
    missing = [f"{short}_{figure} at {corner}" for short, _ in CELLS for figure in FIGURES for corner in CORNERS
               if (short, figure, corner) not in values]
    if missing:
        raise FigureError(f"{path} lacks {', '.join(missing)}")
    return values


def read_range(path):
    """{short: (low, high)} in V from one corner's run.log; (0, 0) is printed when no step meets the row."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise FigureError(f"no run log: {error}") from None
    ranges = {}
    for short, _ in CELLS:
        ends = []
        for end in ("lo", "hi"):
            name = f"z_{end}_{short}_v"
            found = re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)\s*$", text)
            if len(found) != 1:
                raise FigureError(f"{path} prints {name} {len(found)} times, not once")
            ends.append(finite(found[0], f"{path}: {name}"))
        if ends[0] > ends[1]:
            raise FigureError(f"{path}: the Z range of {short} runs from {ends[0]} V down to {ends[1]} V")
        ranges[short] = tuple(ends)
    return ranges


def read_middle(path):
    """{short: Rout in Mohm with OUT at VCM} from one corner's run.log."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise FigureError(f"no run log: {error}") from None
    middle = {}
    for short, _ in CELLS:
        name = f"rout_{short}_mid_mohm"
        found = re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)\s*$", text)
        if len(found) != 1:
            raise FigureError(f"{path} prints {name} {len(found)} times, not once")
        middle[short] = finite(found[0], f"{path}: {name}")
    return middle


def read_run(folder):
    """Values, Z ranges and Rout at VCM of one named run: (values, {corner: ranges}, {corner: middle})."""
    folder = Path(folder)
    values = read_values(folder / "spec" / "values.csv")
    logs = {corner: folder / "spec" / "mirror" / corner / "run.log" for corner in CORNERS}
    ranges = {corner: read_range(log) for corner, log in logs.items()}
    middle = {corner: read_middle(log) for corner, log in logs.items()}
    return values, ranges, middle


def read_hand(path):
    """Hand figures from the results file of divvy_cells.analysis.zout: ({(kit, cell, corner): (Eq. 3, Rout)}, commit)."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise FigureError(f"no hand analysis results: {error}") from None
    if len(lines) < 3 or not lines[0].startswith("# command: ") or not lines[1].startswith("# commit: "):
        raise FigureError(f"{path} does not name the command and commit that made it")
    made_at = lines[1].removeprefix("# commit: ").strip()
    if not re.fullmatch(r"[0-9a-f]{40}", made_at):
        raise FigureError(f"{path} was made at '{made_at}', not at a commit")
    table = list(csv.DictReader(lines[2:]))
    if not table or any(column not in table[0] for column in HAND_COLUMNS):
        raise FigureError(f"{path} lacks one of the columns {', '.join(HAND_COLUMNS)}")
    hand = {}
    for fields in table:
        if None in fields or None in fields.values():
            raise FigureError(f"{path} has a line of the wrong length: {fields}")
        key = (fields["kit"], fields["cell"], fields["corner"])
        if key in hand:
            raise FigureError(f"{path} gives {' '.join(key)} twice")
        hand[key] = tuple(finite(fields[column], f"{path}: {' '.join(key)}") for column in HAND_COLUMNS[3:])
    missing = [f"{kit} {cell} {corner}" for kit, _ in KITS for _, cell in CELLS for corner in CORNERS
               if (kit, cell, corner) not in hand]
    if missing:
        raise FigureError(f"{path} lacks {', '.join(missing)}")
    return hand, made_at


def span(ends):
    low, high = ends
    return "none" if low == high == 0 else f"{low:.1f} to {high:.1f}"


def kit_table(title, runs):
    lines = [f".. list-table:: {title}", "   :header-rows: 2", "",
             "   * - cell", "     - corner", "     - Rout (Mohm)", "     -", "     - Iout/Iin", "     -",
             "     - bandwidth (MHz)", "     -", "     - Z range (V)", "     -",
             "   * -", "     -"] + ["     - schematic", "     - extracted"] * 4
    for short, cell in CELLS:
        for corner in CORNERS:
            lines += [f"   * - ``{cell}``", f"     - {corner}"]
            for figure, form in (("rout", "{:.2f}"), ("ratio", "{:.4f}"), ("bw", "{:.0f}")):
                lines += [f"     - {form.format(runs[netlist][0][short, figure, corner])}" for netlist in NETLISTS]
            lines += [f"     - {span(runs[netlist][1][corner][short])}" for netlist in NETLISTS]
    return "\n".join(lines) + "\n"


def prediction_table(all_runs, hand):
    lines = [".. list-table:: Rout with OUT at VCM against the hand analysis", "   :header-rows: 1", "",
             "   * - kit", "     - cell", "     - corner", "     - schematic (Mohm)", "     - extracted (Mohm)",
             "     - Eq. 2 or 3 (Mohm)", "     - hand analysis (Mohm)"]
    for kit, _ in KITS:
        for short, cell in CELLS:
            for corner in CORNERS:
                eq3, rout = hand[kit, cell, corner]
                lines += [f"   * - {kit}", f"     - ``{cell}``", f"     - {corner}"]
                lines += [f"     - {all_runs[kit][netlist][2][corner][short]:.4g}" for netlist in NETLISTS]
                lines += [f"     - {eq3:.4g}", f"     - {rout:.4g}"]
    return "\n".join(lines) + "\n"


INTRO = """\
.. generated by doc/make_mirrors.py from the values.csv and run logs of the named sign-off runs

Cascode mirrors
===============

``cascode_mirror`` is a low-voltage (wide-swing) cascode current mirror at 1:1. Mirror devices A and
B share the gate IN, and the cascodes C and E, with their gates on VCASC, carry A's current into IN
and B's current into OUT. VCASC comes from a bias branch of the block. The mirror devices have a
longer gate length than the cascodes. ``iafccm`` is the same mirror with a regulating amplifier on
each cascode gate. R senses A's drain (NA) and drives GA, the gate of C, against its load L, and S
senses B's drain (NB) and drives GB, the gate of E, against its load M. R and S have the mirror's
polarity and hold NA and NB at their own gate-source voltage at the load current. L and M are of
the other polarity, biased from VBIAS, and each has the size of the ``guard_ring`` cell of that
polarity at size ``m``, so that a diode-connected ``guard_ring`` cell fed with 5 uA sets a load
current of 5 uA. The input side's loop does not reach OUT, so the output cascode's resistance is
raised by the loop gain of S alone. Size ``m`` is meant for the Z copies of the FDCCII at 100 uA.

.. list-table:: Ports
   :header-rows: 1

   * - cell
     - ports
   * - ``cascode_mirror_n_m``
     - IN OUT VCASC VSS
   * - ``cascode_mirror_p_m``
     - IN OUT VCASC VDD
   * - ``iafccm_n_m``, ``iafccm_p_m``
     - IN OUT VBIAS VDD VSS

Testbench
---------

``benches/mirror.sp`` holds all four ``m`` cells with ideal sources at VDD = 3.3 V and VCM = 1.65 V.
100 uA is driven into IN of the N cells and drawn from IN of the P cells. VCASC is first set to
v(IN) + 0.55 V (N) or v(IN) - 0.55 V (P) from an operating point, and two more operating points
move it until the mirror devices have 0.55 V of VDS. The bias therefore tracks the corner, and the
testbench names no device model. VBIAS of each IAFCCM copy comes from its own diode-connected
``guard_ring_p_m`` (for ``iafccm_n_m``) or ``guard_ring_n_m`` (for ``iafccm_p_m``) at 5 uA.

.. list-table:: Figures
   :header-rows: 1

   * - figure
     - conditions
     - row
   * - Rout
     - \\|V/I\\| at 1 kHz with an AC voltage on OUT, the least of OUT held at VCM - 0.3 V, VCM and
       VCM + 0.3 V. Each of the three is printed as well (``rout_CELL_lo_mohm``,
       ``rout_CELL_mid_mohm``, ``rout_CELL_hi_mohm``).
     - at least 2 Mohm (cascode mirror) or 20 Mohm (IAFCCM)
   * - Iout/Iin
     - DC current into OUT over the input current, OUT held at VCM
     - 0.99 to 1.01
   * - bandwidth
     - -3 dB frequency of the current in a 1 kohm load to VCM, with 0.5 pF in parallel, for an AC
       current on IN on top of the 100 uA
     - at least 60 MHz
   * - Z range
     - first and last OUT voltage, in steps of 0.1 V from 0.1 V to 3.2 V, at which Rout meets its
       row. The ends of the sweep are reported where the row holds up to them, and "none" means
       that no step meets the row.
     - none

The rows are the project's own and stand beside the specification's in both sign-off
configurations. The extracted columns simulate Magic's extraction with its capacitances, and the
schematic columns the cells' SPICE views.
"""


def runs_text(commit, runs):
    lines = ["Runs", "----", "",
             f"Every figure below is from commit {commit}, on the run that its kit and netlist name.", "",
             ".. list-table:: Runs", "   :header-rows: 1", "", "   * - kit", "     - netlist", "     - command"]
    for kit, _ in KITS:
        for netlist in NETLISTS:
            lines += [f"   * - {kit}", f"     - {netlist}", f"     - ``{command(kit, netlist, runs)}``"]
    return "\n".join(lines) + "\n"


PREDICTION = """\
Hand analysis
-------------

``divvy_cells.analysis.zout`` works Rout out from gm and gds of each device at the operating point
of the schematic with OUT at VCM. The cascode mirror follows Eq. 2 of the reference paper and the
IAFCCM follows Eq. 3, with the loop gain of S against M. The last column adds the body effect of E
to either. The testbench columns are \\|V/I\\| at 1 kHz with OUT at VCM, the middle of the three
points of Rout.

The hand analysis is a resistance, and it leaves out the capacitance at OUT. At 1 kHz 10 fF has
16 Gohm of reactance, so an IAFCCM of several Gohm reads low in the testbench. The resistive part
of the AC run in the ``mirror_op`` testbench agrees with the hand figure within 4 % on every cell,
kit and corner. The extracted netlists add wiring and junction capacitance to OUT, so the extracted
figures of ``iafccm_n_m`` on SKY130 and ``iafccm_p_m`` on SG13G2 fall further, while the plain
cascode mirrors read the same on both netlists.
"""


SHRUNK = """\
Regulating transistors at the least width
-----------------------------------------

With both regulating transistors of an IAFCCM at the kit's least gate width, in one finger each,
the loop gain falls and R and S need a larger VGS, which moves NA and NB away from the rail. The
table gives the hand figure, the ``mirror_op`` testbench's \\|V/I\\| at 1 kHz on the same schematic
with OUT at VCM, and every device with under 0.1 V of VDS - VDSAT. This is the prediction for a
fault that shrinks the regulating transistor of a Z output.
"""


def read_shrunk(path):
    """Hand and testbench figures of the IAFCCMs with the regulating transistors at the least width."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise FigureError(f"no hand analysis results: {error}") from None
    table = list(csv.DictReader(line for line in lines if not line.startswith("#")))
    shrunk = {}
    for fields in table:
        if fields.get("cell", "").endswith("_reg_w_min"):
            key = (fields["kit"], fields["cell"].removesuffix("_reg_w_min"), fields["corner"])
            label = f"{path}: {' '.join(key)} at the least width"
            shrunk[key] = (finite(fields["rout_mohm"], label), finite(fields["rout_bench_mohm"], label),
                           fields.get("tight") or "none")
    missing = [f"{kit} {cell} {corner}" for kit, _ in KITS for _, cell in CELLS if cell.startswith("iafccm")
               for corner in CORNERS if (kit, cell, corner) not in shrunk]
    if missing:
        raise FigureError(f"{path} lacks the least-width figures of {', '.join(missing)}")
    return shrunk


def shrunk_table(shrunk):
    lines = [".. list-table:: IAFCCM with the regulating transistors at the least width, OUT at VCM",
             "   :header-rows: 1", "", "   * - kit", "     - cell", "     - corner", "     - hand analysis (Mohm)",
             "     - testbench (Mohm)", "     - under 0.1 V of VDS - VDSAT"]
    for (kit, cell, corner), (rout, bench, tight) in sorted(shrunk.items()):
        lines += [f"   * - {kit}", f"     - ``{cell}``", f"     - {corner}", f"     - {rout:.4g}",
                  f"     - {bench:.4g}", f"     - {tight}"]
    return "\n".join(lines) + "\n"


def render(commit, runs, hand_path=HAND):
    folders = {kit: {netlist: read_run(Path(runs) / kit / netlist) for netlist in NETLISTS} for kit, _ in KITS}
    hand, made_at = read_hand(hand_path)
    parts = [INTRO, runs_text(commit, runs), "Results\n-------\n"]
    for kit, title in KITS:
        parts.append(kit_table(title, folders[kit]))
    parts += [PREDICTION, f"The hand figures are from ``{HAND}``, made at commit {made_at[:7]}.\n",
              prediction_table(folders, hand), SHRUNK, shrunk_table(read_shrunk(hand_path))]
    return "\n".join(parts)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--commit", required=True)
    parser.add_argument("--runs", default="build/mirror")
    parser.add_argument("--out", default="doc/mirrors.rst")
    parser.add_argument("--hand", default=HAND)
    args = parser.parse_args(argv)
    if not re.fullmatch(r"[0-9a-f]{7,40}", args.commit):
        raise FigureError(f"--commit takes a commit hash, not {args.commit!r}")
    Path(args.out).write_text(render(args.commit, args.runs, args.hand))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FigureError as error:
        print(f"make_mirrors: {error}", file=sys.stderr)
        sys.exit(1)
