import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ..primitives import cell_names
from .cli import command_kits

OUTCOME = re.compile(r"\|\s*Outcome\s*\|\s*Comparison mode: (PASS|FAIL) \(([^)]*)\)")


class LvsError(Exception):
    """The deck cannot judge the cell."""


def interpreter():
    """PYTHON_EXE where it is set, or else the Python that runs this check, which the set-up gave the
    klayout module; returned with where it came from, once it has imported klayout.db."""
    if os.environ.get("PYTHON_EXE"):
        python, source = os.environ["PYTHON_EXE"], "PYTHON_EXE"
    else:
        python, source = sys.executable, "this check's own Python, as PYTHON_EXE is not set"
    try:
        done = subprocess.run([python, "-c", "import klayout.db"], capture_output=True, text=True)
    except OSError as error:
        raise LvsError(f"the Python {python} ({source}) cannot be run: {error}") from None
    if done.returncode:
        raise LvsError(f"the Python {python} ({source}) cannot import klayout, so it cannot run the deck")
    return python, source


def deck_command(kit, gds, cdl, run_dir, cell, python):
    """The deck's command line; the kit file names the deck under PDK_ROOT and its options."""
    if not os.environ.get("PDK_ROOT"):
        raise LvsError("PDK_ROOT is not set, so the deck cannot be found")
    deck = Path(os.environ["PDK_ROOT"]) / kit.lvs["deck"]
    if not deck.is_file():
        raise LvsError(f"the kit's LVS deck {deck} is missing")
    for path in (gds, cdl):
        if not Path(path).is_file():
            raise LvsError(f"{path} is missing")
    options = kit.lvs["block_options"] if cell in kit.blocks else kit.lvs["options"]
    return [python, str(deck), f"--layout={gds}", f"--netlist={cdl}", f"--run_dir={run_dir}",
            f"--topcell={cell}", *options]


def outcome(log, report):
    """True for a match and False for a mismatch, from the deck's summary and its report file."""
    found = OUTCOME.findall(log)
    if len(found) != 1:
        raise LvsError(f"the deck's log holds {len(found)} comparison outcomes, not one")
    if not Path(report).is_file():
        raise LvsError(f"the deck wrote no report {report}")
    verdict, words = found[0]
    if (verdict == "PASS") != (words == "netlists match"):
        raise LvsError(f"the deck's outcome '{verdict} ({words})' is not understood")
    return verdict == "PASS"


def run_cell(kit, build, cell, runner=None):
    python, source = runner or interpreter()
    gds = Path(build) / kit.name / "gds" / f"{cell}.gds"
    cdl = Path(build) / kit.name / "cdl" / f"{cell}.cdl"
    run_dir = Path(build) / kit.name / "lvs_klayout" / cell
    # the deck appends to the log of an earlier run in its folder and reads its outcome from the first
    # one there, so every run starts in an empty folder
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)
    command = deck_command(kit, gds, cdl, run_dir, cell, python)
    result = subprocess.run(command, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (run_dir / "deck.log").write_text(f"interpreter: {python} ({source})\ncommand: {' '.join(command)}\n{log}")
    if result.returncode:
        raise LvsError(f"the deck ended with status {result.returncode} (log {run_dir / 'deck.log'})")
    return outcome(log, run_dir / f"{gds.stem}.lvsdb")


def judge(kit, build, cell, runner):
    try:
        return "match" if run_cell(kit, build, cell, runner) else "mismatch"
    except (LvsError, OSError) as error:
        return f"error: {error}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m divvy_cells.checks.klayout_lvs")
    parser.add_argument("--kit", action="append", required=True)
    parser.add_argument("--cell", action="append")
    parser.add_argument("--build", default="build")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)

    failed = 0
    for kit_name, kit in command_kits(args.kit):
        if kit is None:
            failed += 1
            continue
        if not kit.lvs:
            print(f"FAIL {kit_name}: the kit file names no LVS deck of the kit's own, so there is nothing to run")
            failed += 1
            continue
        try:
            runner = interpreter()
        except LvsError as error:
            print(f"FAIL {kit_name}: {error}")
            failed += 1
            continue
        print(f"{kit_name}: the deck runs with {runner[0]} ({runner[1]})")
        cells = args.cell or cell_names() + list(kit.blocks)
        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            results = dict(zip(cells, pool.map(lambda cell: judge(kit, args.build, cell, runner), cells)))
        for cell, result in results.items():
            print(f"{'pass' if result == 'match' else 'FAIL'} {kit_name} {cell}: {result}")
            failed += result != "match"
        # a run of some cells updates their entries and keeps the others
        summary = Path(args.build) / kit_name / "lvs_klayout" / "summary.json"
        summary.parent.mkdir(parents=True, exist_ok=True)
        try:
            known = json.loads(summary.read_text())
        except (OSError, ValueError):
            known = {}
        known.update(results)
        summary.write_text(json.dumps(known, indent=1, sort_keys=True) + "\n")
    print(f"kit LVS deck: {'all cells match' if not failed else f'{failed} failed'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
