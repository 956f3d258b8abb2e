import argparse
import csv
import dataclasses
import math
import os
import re
import statistics
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# the installed package can be another checkout, so take the one beside this study
sys.path.insert(0, str(ROOT))

from divvy_cells.analysis import runs  # noqa: E402
from divvy_cells.kit import load_kit  # noqa: E402
from divvy_cells.primitives import make  # noqa: E402

RESULTS = ROOT / "studies" / "pair_offset.csv"
BENCH = "pair_offset"
SAMPLES = 30
SIZE = "m"
PLANNED = {"w": 5.0, "l": 1.0, "fingers": 4}

KITS = {
    "sky130": {
        "config": "signoff/divvy_sky130.toml",
        "devices": {"n": "sky130_fd_pr__nfet_g5v0d10v5", "p": "sky130_fd_pr__pfet_g5v0d10v5"},
    },
    "sg13g2": {
        "config": "signoff/divvy_sg13g2.toml",
        "devices": {"n": "sg13_hv_nmos", "p": "sg13_hv_pmos"},
    },
}
POLARITIES = ("n", "p")

COLUMNS = [
    "kit", "cell", "device", "netlist", "samples", "vos_mean_mv", "vos_sigma_mv", "gm_id",
    "finger_w_um", "l_um", "fingers", "a_vt_mv_um", "a_beta_pct_um", "sigma_l_nm", "sigma_w_nm",
    "pelgrom_vt_mv", "pelgrom_beta_mv", "pelgrom_mv", "ratio",
]
TEXT_COLUMNS = ("kit", "cell", "device", "netlist")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class StudyError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Mismatch:
    vt_mv_um: float
    beta_pct_um: float = 0.0
    length_nm: float = 0.0
    width_nm: float = 0.0
    source: str = ""


def cell_name(polarity):
    return f"diff_pair_{polarity}_{SIZE}"


def _positive(name, value, zero=False):
    if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0 or (value == 0 and not zero):
        raise ValueError(f"{name} must be a finite {'non-negative' if zero else 'positive'} number, not {value!r}")
    return float(value)


def pelgrom_mv(mismatch, finger_w, length, fingers, gm_id):
    """Sigma of a pair's offset, mV, as (threshold term, beta term, both), for two equal devices.

    finger_w and length are in um. Every finger is its own instance with its own draw, which is how the
    kits apply the fixed L and W deviations.
    """
    finger_w = _positive("finger width", finger_w)
    length = _positive("gate length", length)
    gm_id = _positive("gm/Id", gm_id)
    if not isinstance(fingers, int) or fingers < 1:
        raise ValueError(f"fingers must be a whole number of 1 or more, not {fingers!r}")
    for name in ("vt_mv_um", "beta_pct_um", "length_nm", "width_nm"):
        _positive(name, getattr(mismatch, name), zero=True)

    area = finger_w * length * fingers
    vt = math.sqrt(2 / area) * mismatch.vt_mv_um
    beta_device = math.sqrt((mismatch.beta_pct_um / 100) ** 2 / area
                            + ((mismatch.length_nm * 1e-3 / length) ** 2
                               + (mismatch.width_nm * 1e-3 / finger_w) ** 2) / fingers)
    beta = 1e3 * math.sqrt(2) * beta_device / gm_id
    return vt, beta, math.hypot(vt, beta)


# kit mismatch parameters

def _text(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise StudyError(f"can't read the kit's model file: {error}") from None


def _subckt(text, device, path):
    found = re.search(rf"(?ims)^\s*\.subckt\s+{re.escape(device)}\s.*?^\s*\.ends\b", text)
    if not found:
        raise StudyError(f"{path} defines no subcircuit {device}")
    return [line.strip() for line in found[0].split("\n") if line.strip() and not line.strip().startswith("*")]


def _param(text, name, path):
    values = re.findall(rf"(?im)^\s*(?:\.param|\+)\s+{re.escape(name)}\s*=\s*({NUMBER})\s*(?:;.*)?$", text)
    if len(values) != 1:
        raise StudyError(f"{path} gives {name} {len(values)} times, not once")
    return float(values[0])


def sky130_mismatch(pdk_root, device):
    """The continuous models that sky130.lib.spice loads in its _mm sections draw a threshold shift only."""
    folder = Path(pdk_root) / "sky130A" / "libs.tech" / "combined" / "continuous"
    models, constants = folder / "models_fet.spice", folder / "models_global.spice"
    name = f"sw_mm_vth0_{device}"
    drawn = [line for line in _subckt(_text(models), device, models) if "agauss" in line.lower()]
    expected = rf"\+\s*delvto\s*=.*\b{name}\*mismatch_factor\*MC_MM_SWITCH\*AGAUSS\(0,1\.0,1\)/sqrt\(l\*w\*mult\)\}}$"
    if len(drawn) != 1 or not re.fullmatch(expected, drawn[0].replace(" ", ""), re.I):
        raise StudyError(f"{device} in {models} draws mismatch in a way this study does not read: {drawn}")
    return Mismatch(vt_mv_um=1e3 * _param(_text(constants), name, constants), source=f"{constants.name}: {name}")


def sg13g2_mismatch(pdk_root, device):
    """The HV MOS wrapper draws delvto and factuo by area, and W and L by a fixed deviation."""
    folder = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    constants, wrapper = folder / "sg13g2_moshv_mismatch.lib", folder / "sg13g2_moshv_mod_mismatch.lib"
    stem = "sg13g2_" + device.removeprefix("sg13_")
    forms = {
        "delvto": rf"\+delvto='agauss\(0,{stem}_delvto_mm/sqrt\(m\*l\*w\*1e12\),\(mm_ok!=1\?0:1\)\)'",
        "factuo": rf"\+factuo='agauss\(1,{stem}_factuo_mm/sqrt\(m\*l\*w\*1e12\),\(mm_ok!=1\?0:1\)\)'",
        "dw": rf"\+w='agauss\(w,{stem}_dw_mm,\(mm_ok!=1\?0:1\)\)'",
        "dl": rf"\+l='agauss\(l,{stem}_dl_mm,\(mm_ok!=1\?0:1\)\)'",
    }
    drawn = [line.replace(" ", "") for line in _subckt(_text(wrapper), device, wrapper) if "agauss" in line.lower()]
    unknown = [line for line in drawn if not any(re.fullmatch(form, line) for form in forms.values())]
    missing = [key for key, form in forms.items() if not any(re.fullmatch(form, line) for line in drawn)]
    if unknown or missing:
        raise StudyError(f"{device} in {wrapper} draws mismatch in a way this study does not read: "
                         f"{unknown or 'no ' + ', '.join(missing)}")
    text = _text(constants)
    value = {key: _param(text, f"{stem}_{key}_mm", constants) for key in forms}
    return Mismatch(vt_mv_um=1e3 * value["delvto"], beta_pct_um=100 * value["factuo"],
                    length_nm=1e9 * value["dl"], width_nm=1e9 * value["dw"],
                    source=f"{constants.name}: {stem}_delvto_mm, _factuo_mm, _dl_mm, _dw_mm")


READERS = {"sky130": sky130_mismatch, "sg13g2": sg13g2_mismatch}


def kit_mismatch(kit, polarity, pdk_root=None):
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise StudyError("PDK_ROOT is not set")
    return READERS[kit](pdk_root, KITS[kit]["devices"][polarity])


def size(kit, polarity):
    """Finger width and length in um and fingers a device, from the cell, or the planned ones while it is not built."""
    try:
        primitive = make(load_kit(kit), cell_name(polarity))
    except KeyError:
        print(f"note: divvy_cells has no {cell_name(polarity)} yet; the planned size is taken")
        return dict(PLANNED)
    return {"w": primitive.width / 1000, "l": primitive.length / 1000, "fingers": primitive.fingers}


# signoff runs

def signoff_command(kit, config, schematic):
    command = ["signoff", "sim", config, BENCH, "--samples", str(SAMPLES), "-j", "1", "--out", f"build/pair_offset/{kit}"]
    return command + ["--schematic"] * schematic


def runs_folder(output):
    """The folder of the bench's runs, from what signoff sim printed."""
    if not re.search(rf"(?m)^{BENCH} \S+ mismatch: ", output):
        raise StudyError(f"signoff printed no mismatch summary of {BENCH}")
    found = re.findall(r"(?m)^Not a sign-off\..*; runs in (\S+)\s*$", output)
    if len(found) != 1:
        raise StudyError("signoff did not say where its runs are")
    return ROOT / found[0] / BENCH


def read_log(text):
    """{figure: value} of one run's log; every figure of the deck must be printed once, as a finite number."""
    found = {}
    for polarity in POLARITIES:
        for name in (f"vos_{polarity}_mv", f"gm_id_{polarity}"):
            values = re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)\s*$", text)
            if len(values) != 1:
                raise StudyError(f"{name} is printed {len(values)} times, not once")
            if not re.fullmatch(NUMBER, values[0]) or not math.isfinite(float(values[0])):
                raise StudyError(f"{name} = {values[0]} is not a finite number")
            found[name] = float(values[0])
    return found


def read_samples(folder):
    """{figure: [values by sample]} from the run folders that signoff sim left."""
    samples = {}
    for run in Path(folder).glob("*_sample_*"):
        number = re.fullmatch(r".+_sample_(\d+)", run.name)
        if number:
            samples[int(number[1])] = run
    if sorted(samples) != list(range(1, SAMPLES + 1)):
        raise StudyError(f"{folder} holds samples {sorted(samples)}, not 1 to {SAMPLES}")
    logs = {number: read_log(_log(samples[number])) for number in sorted(samples)}
    figures = {name: [logs[number][name] for number in sorted(logs)] for name in logs[1]}
    for name, values in figures.items():
        if name.startswith("vos") and len(set(values)) == 1:
            raise StudyError(f"{name} is {values[0]} in every sample, so mismatch did not act")
    return figures


def _log(run):
    try:
        return (run / "run.log").read_text(errors="replace")
    except OSError as error:
        raise StudyError(f"no log of {run.name}: {error}") from None


def simulate(kit, config, schematic):
    command = signoff_command(kit, config, schematic)
    print("$ " + " ".join(command), flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(done.stdout, end="")
    if done.returncode != 0:
        raise StudyError(f"signoff sim on {kit} ended with {done.returncode}: {(done.stdout + done.stderr).strip()[-400:]}")
    return read_samples(runs_folder(done.stdout))


# results

def result_rows(kit, figures, schematic, pdk_root=None):
    rows = []
    for polarity in POLARITIES:
        offsets, gm_id = figures[f"vos_{polarity}_mv"], statistics.fmean(figures[f"gm_id_{polarity}"])
        mismatch, geometry = kit_mismatch(kit, polarity, pdk_root), size(kit, polarity)
        vt, beta, both = pelgrom_mv(mismatch, geometry["w"], geometry["l"], geometry["fingers"], gm_id)
        sigma = statistics.stdev(offsets)
        rows.append({
            "kit": kit, "cell": cell_name(polarity), "device": KITS[kit]["devices"][polarity],
            "netlist": "schematic" if schematic else "extracted", "samples": len(offsets),
            "vos_mean_mv": statistics.fmean(offsets), "vos_sigma_mv": sigma, "gm_id": gm_id,
            "finger_w_um": geometry["w"], "l_um": geometry["l"], "fingers": geometry["fingers"],
            "a_vt_mv_um": mismatch.vt_mv_um, "a_beta_pct_um": mismatch.beta_pct_um,
            "sigma_l_nm": mismatch.length_nm, "sigma_w_nm": mismatch.width_nm,
            "pelgrom_vt_mv": vt, "pelgrom_beta_mv": beta, "pelgrom_mv": both, "ratio": sigma / both,
        })
    return rows


def commit():
    return runs.commit(ROOT, StudyError, results=[RESULTS.name])


def write_results(path, rows, command, made_at):
    formatted = ({key: value if isinstance(value, str) or key in ("samples", "fingers") else f"{value:.6g}"
                  for key, value in row.items()} for row in rows)
    runs.write_table(path, COLUMNS, formatted, command, made_at)


def read_results(path=RESULTS):
    """(command, commit, {(kit, cell): row}) of a results file; anything missing or garbled raises StudyError."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise StudyError(f"no results file: {error}") from None
    if len(lines) < 3:
        raise StudyError(f"{path} is too short to hold results")
    command = re.fullmatch(r"# command: (python3 studies/pair_offset\.py.*)", lines[0])
    made_at = re.fullmatch(r"# commit: ([0-9a-f]{40}(?:\+changes)?)", lines[1])
    if not command or not made_at:
        raise StudyError(f"{path} does not begin with its command and commit")
    table = list(csv.reader(lines[2:]))
    if table[0] != COLUMNS:
        raise StudyError(f"{path} has the columns {table[0]}, not {COLUMNS}")
    rows = {}
    for cells in table[1:]:
        if len(cells) != len(COLUMNS):
            raise StudyError(f"{path} has a row of {len(cells)} fields: {cells}")
        row = dict(zip(COLUMNS, cells))
        for key in COLUMNS:
            if key in TEXT_COLUMNS:
                continue
            if not re.fullmatch(NUMBER, row[key]) or not math.isfinite(float(row[key])):
                raise StudyError(f"{path}: {key} of {row['kit']} {row['cell']} is {row[key]!r}, not a finite number")
            row[key] = int(row[key]) if key in ("samples", "fingers") else float(row[key])
        if row["samples"] != SAMPLES or row["netlist"] not in ("extracted", "schematic"):
            raise StudyError(f"{path}: {row['kit']} {row['cell']} has {row['samples']} samples on the {row['netlist']} netlist")
        key = (row["kit"], row["cell"])
        if key in rows:
            raise StudyError(f"{path} holds {key} twice")
        rows[key] = row
    wanted = {(kit, cell_name(polarity)) for kit in KITS for polarity in POLARITIES}
    if set(rows) != wanted:
        raise StudyError(f"{path} holds {sorted(rows)}, not {sorted(wanted)}")
    return command[1], made_at[1], rows


def print_table(rows):
    print(f"{'kit':<7} {'cell':<14} {'netlist':<9} {'n':>3} {'mean mV':>8} {'sigma mV':>8} {'gm/Id':>6} "
          f"{'Vt mV':>6} {'beta mV':>7} {'Pelgrom':>7} {'ratio':>6}")
    for row in rows:
        print(f"{row['kit']:<7} {row['cell']:<14} {row['netlist']:<9} {row['samples']:>3} {row['vos_mean_mv']:>8.3f} "
              f"{row['vos_sigma_mv']:>8.3f} {row['gm_id']:>6.2f} {row['pelgrom_vt_mv']:>6.3f} {row['pelgrom_beta_mv']:>7.3f} "
              f"{row['pelgrom_mv']:>7.3f} {row['ratio']:>6.3f}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(description="Input-referred offset of the m differential pairs against Pelgrom")
    parser.add_argument("--config", action="append", default=[], metavar="KIT=PATH", help="another configuration for a kit")
    parser.add_argument("--schematic", action="store_true", help="simulate the schematics, not the extracted cells")
    parser.add_argument("--output", type=Path, default=RESULTS, help="results file")
    args = parser.parse_args(argv)
    configs = {kit: KITS[kit]["config"] for kit in KITS}
    for one in args.config:
        kit, _, path = one.partition("=")
        if kit not in KITS or not path:
            raise StudyError(f"--config takes KIT=PATH with KIT one of {', '.join(KITS)}")
        configs[kit] = path

    made_at = commit()
    rows = []
    for kit, config in configs.items():
        rows += result_rows(kit, simulate(kit, config, args.schematic), args.schematic)
    print_table(rows)
    write_results(args.output, rows, " ".join(["python3", "studies/pair_offset.py", *argv]), made_at)
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except StudyError as error:
        print(f"pair_offset: {error}", file=sys.stderr)
        sys.exit(1)
