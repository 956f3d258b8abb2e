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
    """The GDS files named on a command line, or else the built GDS of the cells (every cell by default)."""
    if gds:
        return [Path(path) for path in gds]
    return [Path(build) / kit_name / "gds" / f"{cell}.gds" for cell in cells or cell_names()]
