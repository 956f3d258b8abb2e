import argparse
import csv
import math
import statistics
import sys
import textwrap
import tomllib
from pathlib import Path

# the installed package can be another checkout, so take the one beside this script
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from divvy_cells.analysis import runs  # noqa: E402
from divvy_cells.kit import load_kit  # noqa: E402

KITS = {"sky130": "SKY130", "sg13g2": "IHP SG13G2"}
CORNERS = ("tt", "ss", "ff")
SAMPLES = 30
HAND = ROOT / "studies" / "fdccii_hand.csv"
SCHEMATIC_COMMAND = ("signoff sim signoff/divvy_{kit}.toml dc zout ac settle --schematic --corner tt,ss,ff "
                     "--samples 0 --out build/signoff/divvy_{kit}_schematic")
PARASITICS = {"c": "its capacitance and no resistance", "rc": "both its resistance and its capacitance"}

# bench, figure, what it is, unit
FIGURES = [
    ("dc", "vx_vy_plus", "Vx/Vy, XP against Y1, 10 kohm on X", ""),
    ("dc", "vx_vy_minus", "Vx/Vy, minus XN against Y1, 10 kohm on X", ""),
    ("dc", "eq1_xp_y1", "XP against Y1, sign of Eq. 1 taken out", ""),
    ("dc", "eq1_xp_y2", "XP against Y2, sign of Eq. 1 taken out", ""),
    ("dc", "eq1_xp_y3", "XP against Y3, sign of Eq. 1 taken out", ""),
    ("dc", "null_xp_y4", "XP against Y4", ""),
    ("dc", "eq1_xn_y1", "XN against Y1, sign of Eq. 1 taken out", ""),
    ("dc", "eq1_xn_y2", "XN against Y2, sign of Eq. 1 taken out", ""),
    ("dc", "null_xn_y3", "XN against Y3", ""),
    ("dc", "eq1_xn_y4", "XN against Y4, sign of Eq. 1 taken out", ""),
    ("dc", "iz_plus_ratio", "Iz+/Ix at DC", ""),
    ("dc", "iz_minus_ratio", "-Iz-/Ix at DC", ""),
    ("dc", "iz_plus_error_pct", "error of Iz+/Ix at DC, 100 (Iz+/Ix - 1)", "%"),
    ("dc", "iz_minus_error_pct", "error of -Iz-/Ix at DC, 100 (-Iz-/Ix - 1)", "%"),
    ("dc", "rx_plus_ohm", "Rx of XP", "ohm"),
    ("dc", "rx_minus_ohm", "Rx of XN", "ohm"),
    ("dc", "vx_offset_plus_mv", "V(XP) - V(Y1), no mismatch", "mV"),
    ("dc", "vx_offset_minus_mv", "V(XN) - VCM, no mismatch", "mV"),
    ("dc", "z_offset_plus_ua", "current into ZP with no input, 1 kohm to VCM", "uA"),
    ("dc", "z_offset_minus_ua", "current into ZN with no input, 1 kohm to VCM", "uA"),
    ("dc", "x_track_plus_pct", "XP tracking error over VCM +-0.5 V", "%"),
    ("dc", "x_track_minus_pct", "XN tracking error over VCM +-0.5 V", "%"),
    ("dc", "idd_ma", "supply current, IBIAS included", "mA"),
    ("zout", "rz_plus_mohm", "Z+ output resistance at 1 kHz", "Mohm"),
    ("zout", "rz_minus_mohm", "Z- output resistance at 1 kHz", "Mohm"),
    ("ac", "iz_bw_plus_mhz", "Iz+/Ix -3 dB, 0.5 pF on Z+", "MHz"),
    ("ac", "iz_bw_minus_mhz", "Iz-/Ix -3 dB, 0.5 pF on Z-", "MHz"),
    ("ac", "iz_peak_plus_db", "Iz+/Ix peaking, 0.5 pF and 1 kohm on Z+", "dB"),
    ("ac", "iz_peak_minus_db", "Iz-/Ix peaking, 0.5 pF and 1 kohm on Z-", "dB"),
    ("ac", "vx_bw_plus_mhz", "Vx/Vy -3 dB, XP, 10 kohm on X", "MHz"),
    ("ac", "vx_bw_minus_mhz", "Vx/Vy -3 dB, XN, 10 kohm on X", "MHz"),
    ("ac", "vx_peak_plus_db", "Vx/Vy peaking, XP", "dB"),
    ("ac", "vx_peak_minus_db", "Vx/Vy peaking, XN", "dB"),
]
LOADS = {"open": "X open", "r": "10 kohm", "rc": "10 kohm and 2 pF"}
for node in ("x_open", "x_r", "x_rc", "xn_open", "xn_r", "xn_rc", "z_r", "z_rc", "zn_r", "zn_rc"):
    terminal, load = node.split("_")
    FIGURES.append(("settle", f"settle_y_{node}_ns", f"{terminal.upper() + 'P' * (len(terminal) == 1)} "
                    f"after 10 mV on Y1, {LOADS[load]}", "ns"))
for node in ("x_open", "x_r", "x_rc", "z_open", "z_r", "z_rc"):
    terminal, load = node.split("_")
    FIGURES.append(("settle", f"settle_i_{node}_ns", f"{terminal.upper()}P after 10 uA into XP, {LOADS[load]}", "ns"))
MISMATCH = ["vx_offset_plus_mv", "vx_offset_minus_mv", "z_offset_plus_ua", "z_offset_minus_ua", "vx_vy_plus",
            "vx_vy_minus", "iz_plus_ratio", "iz_minus_ratio", "idd_ma"]

# mismatch figure, what it is, centre and half width of its band, unit
CURRENTS = [
    ("iz_plus_ratio", "Iz+/Ix", 1, 0.02, ""),
    ("iz_minus_ratio", "-Iz-/Ix", 1, 0.02, ""),
    ("z_offset_plus_ua", "current into ZP with no input", 0, 1, "uA"),
    ("z_offset_minus_ua", "current into ZN with no input", 0, 1, "uA"),
]


class DatasheetError(RuntimeError):
    pass


def read_log(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no log {path}")
    return path.read_text(errors="replace")


def bench_figures(run, bench, corner, names):
    """{name: value} of one run's log, each of names printed exactly once."""
    path = Path(run) / "spec" / bench / corner / "run.log"
    return runs.figures(read_log(path), lambda message: DatasheetError(f"{path}: {message}"), names)


def spread(values):
    """Mean, standard deviation of the samples (n - 1) and three times it."""
    if len(values) < 2:
        raise DatasheetError(f"{len(values)} samples give no spread")
    sigma = statistics.stdev(values)
    return statistics.fmean(values), sigma, 3 * sigma


def outside(values, centre, tolerance):
    """How many values lie farther than tolerance from centre; one exactly on an edge is inside."""
    low, high = centre - tolerance, centre + tolerance
    count = 0
    for value in values:
        if not math.isfinite(value):
            raise DatasheetError(f"{value} is not a finite number")
        count += value < low or value > high
    return count


def band_spread(values, centre, tolerance):
    """Mean, sigma, least, greatest and the count outside centre +- tolerance."""
    mean, sigma, _ = spread(values)
    return mean, sigma, min(values), max(values), outside(values, centre, tolerance)


def netlist_kind(run, bench, corner):
    """"extracted" or "schematic", from the netlist that signoff wrote beside the log."""
    path = Path(run) / "spec" / bench / corner / "cells.spice"
    if not path.is_file():
        raise DatasheetError(f"no netlist {path}")
    lines = [line.strip() for line in path.read_text(errors="replace").splitlines()]
    if not any(line.lower().split()[:2] == [".subckt", "fdccii"] for line in lines):
        raise DatasheetError(f"{path} holds no fdccii")
    return "extracted" if "* fdccii, extracted by Magic" in lines else "schematic"


def expect(run, bench, corner, kind):
    found = netlist_kind(run, bench, corner)
    if found != kind:
        raise DatasheetError(f"{Path(run) / 'spec' / bench / corner} simulated the {found} netlist, not the {kind} one")


def corner_figures(run, kind):
    """{corner: {name: value}} of every figure of the table, each log checked for the netlist it ran."""
    found = {corner: {} for corner in CORNERS}
    for bench in dict.fromkeys(bench for bench, *_ in FIGURES):
        names = [figure for owner, figure, *_ in FIGURES if owner == bench]
        for corner in CORNERS:
            expect(run, bench, corner, kind)
            found[corner].update(bench_figures(run, bench, corner, names))
    return found


def samples(run, corner="tt", count=SAMPLES, kind=None):
    """{name: [value of each sample]} of the mismatch figures."""
    found = {name: [] for name in MISMATCH}
    for sample in range(1, count + 1):
        if kind:
            expect(run, "dc", f"{corner}_sample_{sample}", kind)
        figures = bench_figures(run, "dc", f"{corner}_sample_{sample}", MISMATCH)
        for name in MISMATCH:
            found[name].append(figures[name])
    return found


def limits(kit):
    """{bench.figure: (min, max, stretch)} of the rows of both configuration files that judge one run."""
    rows = {}
    for path in (ROOT / "signoff" / f"divvy_{kit}.limits.toml", ROOT / "signoff" / f"divvy_{kit}.toml"):
        for row in tomllib.loads(path.read_text()).get("spec", []):
            # rows on mismatch samples judge a statistic, never one run's figure
            if "samples" not in row:
                rows[row["figure"]] = (row.get("min"), row.get("max"), row.get("stretch", False))
    return rows


def has_layout(kit):
    return "fdccii" in load_kit(kit).blocks


def parasitics(kit):
    """What sign-off's extraction of the block keeps, from its cell entry."""
    config = tomllib.loads((ROOT / "signoff" / f"divvy_{kit}.toml").read_text())
    cell = [entry for entry in config.get("cell", []) if entry.get("name") == "fdccii"]
    if not cell:
        raise DatasheetError(f"signoff/divvy_{kit}.toml lists no fdccii cell")
    kind = cell[0].get("parasitics", "c")
    if kind not in PARASITICS:
        raise DatasheetError(f"signoff/divvy_{kit}.toml: parasitics {kind!r} of fdccii is unknown here")
    return PARASITICS[kind]


def limit_text(bound):
    low, high, stretch = bound
    parts = ([f"at least {low:g}"] if low is not None else []) + ([f"at most {high:g}"] if high is not None else [])
    return ", ".join(parts) + (" (stretch)" if stretch else "")


def worst(values, bound):
    """The corner whose value lies nearest its bound, or past it farthest; the first of equals."""
    low, high, _ = bound
    if low is None and high is None:
        raise DatasheetError("a figure without a bound has no worst corner")

    def slack(item):
        value = item[1]
        return min(value - low if low is not None else math.inf, high - value if high is not None else math.inf)

    return min(values.items(), key=slack)[0]


def number(value):
    if value == 0 or 1e-3 <= abs(value) < 1e5:
        return f"{value:.5g}"
    return f"{value:.3e}"


def hand_rows(kit, path=HAND):
    lines = Path(path).read_text().splitlines()
    header = [line for line in lines if line.startswith("#")]
    table = list(csv.DictReader(line for line in lines if not line.startswith("#")))
    rows = {row["corner"]: row for row in table if row["kit"] == kit}
    if set(rows) != set(CORNERS):
        raise DatasheetError(f"{path} lacks a corner of {kit}: it has {sorted(rows)}")
    return header, rows


def paragraph(text):
    return textwrap.fill(text, 100, break_on_hyphens=False).splitlines() + [""]


def list_table(title, header, rows, widths=None):
    lines = [f".. list-table:: {title}", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    lines.append("")
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


PORTS = [
    ("VDD", "supply", "3.3 V nominal, 3.0 V to 3.3 V, -40 C to 125 C"),
    ("VSS", "supply", "ground and substrate"),
    ("IBIAS", "input", "reference current of 20 uA into the pin, the only bias input"),
    ("Y1, Y2, Y3, Y4", "input", "high-impedance voltage inputs"),
    ("XP, XN", "in and out", "low-impedance voltage outputs and current inputs"),
    ("ZP, ZN", "output", "high-impedance current outputs"),
]

DESIGN = """\
The FDCCII is the schematic ``divvy_cells/blocks/fdccii.spice``, built from the library's
primitives only. With every voltage taken about VCM and every current flowing into the block, it
gives V(XP) = V(Y1) - V(Y2) + V(Y3), V(XN) = -V(Y1) + V(Y2) + V(Y4), I(ZP) = I(XP) and
I(ZN) = I(XN), as Eq. 1 of the reference paper has it.

Each X is a two-stage follower. Two NMOS pairs (``diff_pair_n_m``), one driven by Y1 and Y2 and the
other by Y3 (or Y4) and X, share a PMOS mirror load (``simple_mirror_p_load``) and have their tails
in one common-centroid cell (``array_cc_n_tail``), so that both pairs have one gm. The load drives a
class-A PMOS output device (``array_cc_p_m``), which has a 100 uA sink and a copy of itself on the
same gate. The output device, its copy and the sink each sit under a cascode (``guard_ring_p_casc``
and ``guard_ring_n_casc``), so the copy carries the output device's current whatever the voltages of
X and of the copy's drain. The Miller capacitor (``guard_ring_p_miller``) is a PMOS in accumulation,
with its well, source and drain on X. Its gate meets the output device's gate (GP or GN) through a
PMOS and an NMOS in triode in parallel (``guard_ring_p_null``, gate on VSS and well on GP or GN,
and ``guard_ring_n_null``, gate on VDD), whose resistance moves the capacitor's right-half-plane
zero into the left half-plane. The PMOS loses drive as GP falls with the supply and the temperature,
and the NMOS gains it, so the pair keeps the resistance that the follower with nothing on X needs
at slow devices, -40 C and 3.0 V. The copy's current is folded through an
NMOS IAFCCM into a PMOS IAFCCM that sources it into Z. An NMOS IAFCCM sinks from Z the copy of a
replica of the output stage with no input, whose output device is a diode on a replica of the sink,
so that Z sinks and sources currents made the same way and both sides of Z are regulated cascodes.
Every bias comes from IBIAS through guard ring cells and arrays, the cascode gates from two diodes
at 20 uA (``guard_ring_p_cbias`` and ``guard_ring_n_cbias``), and the IAFCCMs' regulating loads run
at 5 uA.
"""

RANGE = ("The block is meant to work from 3.0 V to 3.3 V and from -40 C to 125 C. Corner crossings runs the "
         "schematic's benches at the crossings of that range (ss at -40 C, ff at 125 C and 3.0 V, and ss at -40 C "
         "and 3.0 V), where every row that is not a stretch row is met on both kits. On the extracted block, "
         "sign-off holds the four settle rows with X open at ss, -40 C and 3.0 V as rows of their own, and the "
         "other rows are not run at a crossing.")


def render(kit, run, commit, command, hand=HAND, schematic_run=None, schematic_command=None):
    """The datasheet of one kit. Where the kit has a layout, run is the sign-off run of the extracted block
    and schematic_run the run of the schematic that its command made."""
    name = KITS[kit]
    bounds = limits(kit)
    laid_out = has_layout(kit)
    if laid_out and (schematic_run is None or schematic_command is None):
        raise DatasheetError(f"the FDCCII on {name} has a layout, so its datasheet needs a run of the schematic too")
    if laid_out and not Path(schematic_run).is_dir():
        raise DatasheetError(f"no run of the schematic in {schematic_run}, which {schematic_command} makes")
    extracted = corner_figures(run, "extracted" if laid_out else "schematic")
    schematic = corner_figures(schematic_run, "schematic") if laid_out else None
    mismatch = samples(run, kind="extracted" if laid_out else "schematic")
    hand_header, hand = hand_rows(kit, hand)

    source = "the sign-off run, a run of the schematic" if laid_out else "a sign-off run"
    lines = [f".. generated by doc/make_datasheets.py from {source} and studies/fdccii_hand.csv", "",
             f"FDCCII on {name}", "=" * len(f"FDCCII on {name}"), ""]
    for text in DESIGN.split("\n\n"):
        lines += paragraph(" ".join(text.split()))
    lines += list_table("Ports, in the order of the subcircuit line", ["port", "direction", "function"],
                        [list(port) for port in PORTS], [15, 15, 70])
    if laid_out:
        lines += paragraph(f"On {name} the block is also laid out, by ``divvy_cells/blocks/fdccii.py`` from the "
                           f"library's cells, and its floorplan is given in Cells (FDCCII block on {name}). Every "
                           "figure at a corner is given for the extracted block and for the schematic, both "
                           "simulated with the models that sign-off uses, at VDD = 3.3 V, 27 C and VCM = 1.65 V "
                           "with 20 uA into IBIAS. The parasitics come from sign-off's Magic extraction of the "
                           f"laid-out block, which keeps {parasitics(kit)}. The conditions of each figure are "
                           "those of its bench, and those of the specification's rows are in the row's own text. "
                           "The worst corner is the one at which the extracted block lies nearest its bound.")
        lines += paragraph(RANGE)
    else:
        lines += paragraph("Every figure below is of the schematic, simulated with the models that sign-off uses, "
                           "at VDD = 3.3 V, 27 C and VCM = 1.65 V with 20 uA into IBIAS. The column of the "
                           "extracted cell waits for the layout. The conditions of each figure are those of its "
                           "bench, and those of the specification's rows are in the row's own text. The worst "
                           "corner is the one nearest its bound.")
    rows = []
    for bench, figure, about, unit in FIGURES:
        bound = bounds.get(f"{bench}.{figure}")
        values = {corner: extracted[corner][figure] for corner in CORNERS}
        if laid_out:
            cells = [f"{number(values[corner])} / {number(schematic[corner][figure])}" for corner in CORNERS]
        else:
            cells = [number(values[corner]) for corner in CORNERS]
        rows.append([f"{about} (``{bench}.{figure}``)", limit_text(bound) if bound else "", *cells,
                     worst(values, bound) if bound else "", unit])
    if laid_out:
        lines += list_table("Figures at each corner, extracted / schematic",
                            ["figure", "limit", "tt", "ss", "ff", "worst", "unit"], rows, [34, 14, 13, 13, 13, 7, 6])
    else:
        lines += list_table("Figures at each corner, schematic", ["figure", "limit", "tt", "ss", "ff", "worst", "unit"],
                            rows, [40, 14, 9, 9, 9, 7, 7])

    if laid_out:
        sampled = (f"The mismatch figures are {SAMPLES} samples of the ``dc`` bench at tt on the extracted block, "
                   "from the sign-off run with signoff's fixed seeds. The schematic was not sampled.")
    else:
        sampled = f"The mismatch figures are {SAMPLES} samples of the ``dc`` bench at tt, with signoff's fixed seeds."
    lines += paragraph(sampled + " The standard deviation is that of the samples (n - 1). Signoff judges the X "
                       "offset rows of the specification on the mean plus and minus three sigma.")
    rows = [[f"``dc.{figure}``", *(number(value) for value in spread(values))]
            for figure, values in mismatch.items()]
    lines += list_table("Mismatch at tt, extracted" if laid_out else "Mismatch at tt",
                        ["figure", "mean", "sigma", "3 sigma"], rows, [40, 20, 20, 20])

    lines += paragraph("The current outputs of the same samples are given below with the number of samples "
                       "whose figure lies outside its band. A sample exactly on an edge of the band is inside.")
    rows = []
    for figure, about, centre, tolerance, unit in CURRENTS:
        mean, sigma, least, greatest, count = band_spread(mismatch[figure], centre, tolerance)
        rows.append([f"{about} (``dc.{figure}``)", number(mean), number(sigma), number(least), number(greatest),
                     f"{number(centre - tolerance)} to {number(centre + tolerance)}",
                     f"{count} of {len(mismatch[figure])}", unit])
    lines += list_table("Current outputs of the mismatch samples at tt" + (", extracted" if laid_out else ""),
                        ["figure", "mean", "sigma", "least", "greatest", "band", "outside", "unit"], rows,
                        [30, 10, 10, 10, 10, 12, 10, 8])

    lines += paragraph("The hand analysis works each figure out from gm and gds at the schematic's own operating "
                       "point, from the ``fdccii_op`` bench (Z outputs of the FDCCII, in the design review), and "
                       "its bench figures are of the schematic too. "
                       "The shrunk Rz is that of the block with the regulating transistors of every IAFCCM "
                       "at the kit's least width, which is the iafccm_shrink fault.")
    rows = []
    for corner in CORNERS:
        row = hand[corner]
        rows.append([corner, f"{row['rx_plus_ohm']} / {row['rx_plus_bench_ohm']}", row["loop_gain_plus"],
                     f"{row['vx_vy_pairs_plus']} / {row['vx_vy_plus_bench']}",
                     f"{row['rz_plus_mohm']} / {row['rz_plus_bench_mohm']}",
                     f"{row['rz_plus_shrink_mohm']} / {row['rz_plus_shrink_bench_mohm']}",
                     f"{row['z_offset_plus_ua']} / {row['z_offset_plus_bench_ua']}",
                     f"{row['least_margin_v']} ({row['least_margin_device']})"])
    lines += list_table("Hand analysis against the testbenches, XP and ZP",
                        ["corner", "Rx, hand / bench (ohm)", "loop gain, 10 kohm", "Vx/Vy, hand / bench",
                         "Rz, hand / bench (Mohm)", "shrunk Rz, hand / bench (Mohm)", "Z offset, hand / bench (uA)",
                         "least VDS - VDSAT (V)"], rows)

    lines += ["Runs", "----", ""]
    if laid_out:
        lines += paragraph(f"The figures of the extracted block and the mismatch samples are from ``{command}``, "
                           f"and those of the schematic are from ``{schematic_command}``, both at commit "
                           f"{commit}. The hand analysis is from the run that the first lines of "
                           "``studies/fdccii_hand.csv`` name:")
    else:
        lines += paragraph(f"The figures at each corner and the mismatch samples are from ``{command}`` at commit "
                           f"{commit}. The hand analysis is from the run that the first lines of "
                           "``studies/fdccii_hand.csv`` name:")
    lines += [*(f"   {line.lstrip('# ')}" for line in hand_header), ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 doc/make_datasheets.py")
    parser.add_argument("--commit", required=True, help="the commit of the sign-off runs")
    parser.add_argument("--kit", choices=KITS, action="append")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "datasheets",
                        help="folder of the datasheets, one folder a kit")
    args = parser.parse_args(argv)
    for kit in args.kit or KITS:
        run = ROOT / "build" / "signoff" / f"divvy_{kit}"
        command = f"signoff run signoff/divvy_{kit}.toml"
        schematic_run = ROOT / "build" / "signoff" / f"divvy_{kit}_schematic"
        path = args.out.resolve() / kit / "fdccii.rst"
        try:
            text = render(kit, run, args.commit, command, schematic_run=schematic_run,
                          schematic_command=SCHEMATIC_COMMAND.format(kit=kit))
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(text)
        except (DatasheetError, OSError, KeyError) as error:
            print(f"make_datasheets: {kit}: {error}", file=sys.stderr)
            return 1
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
