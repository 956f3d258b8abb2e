from pathlib import Path

from ..kit import KITS, KitError, load_kit
from ..primitives import cell_names


def command_kits(names, only=None):
    """(name, kit) of each kit named on a command line, or (name, None) after printing why it fails."""
    for name in names:
        try:
            if name not in KITS:
                raise KitError(f"unknown kit '{name}' (known: {', '.join(KITS)})")
            if only and name != only:
                raise KitError(f"the rules are those of kit {only}, so kit {name} is refused")
            yield name, load_kit(name)
        except KitError as error:
            print(f"FAIL {name}: {error}")
            yield name, None


def gds_paths(build, kit_name, cells, gds):
    """The GDS files named on a command line, or else the built GDS of the cells (every cell and
    every block laid out on the kit by default)."""
    if gds:
        return [Path(path) for path in gds]
    if not cells:
        cells = cell_names() + list(load_kit(kit_name).blocks)
    return [Path(build) / kit_name / "gds" / f"{cell}.gds" for cell in cells]


def report_cell(kit_name, cell, failures):
    """Prints a cell's failures, or a pass line; 1 when it failed."""
    for message in failures:
        print(f"FAIL {kit_name} {cell}: {message}")
    if not failures:
        print(f"pass {kit_name} {cell}")
    return 1 if failures else 0


def closing(title, checked, failed):
    """Prints the count line and gives the exit status, which fails a run that checked nothing."""
    print(f"{title}: {checked - failed} passed, {failed} failed")
    return 1 if failed or not checked else 0
