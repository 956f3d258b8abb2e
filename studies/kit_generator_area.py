import os
import subprocess
import sys
import tempfile
from pathlib import Path

import klayout.db as db

# the installed package can be another checkout, so take the one beside this study
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from divvy_cells.kit import load_kit  # noqa: E402
from divvy_cells.primitives import cell_names, make  # noqa: E402

PDK_ROOT = Path(os.environ.get("PDK_ROOT", ""))
MAGICRC = {
    "sky130": (PDK_ROOT / "sky130A/libs.tech/magic/sky130A.magicrc", "sky130"),
    "sg13g2": (PDK_ROOT / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc", "sg13g2"),
}
KIND = "guard_ring"

SCRIPT = """\
cellname create top
load top
box values 0 0 0 0
magic::gencell {library}::{device} inst1 w {width:g} l {length:g} nf {fingers} guard 1
select top cell
gds write {gds}
quit -noprompt
"""


def magic_box(kit, primitive, folder):
    """Width and height in um of the device that Magic's own generator draws with its guard ring."""
    magicrc, library = MAGICRC[kit.name]
    device = kit.device(primitive.polarity)
    stem = f"{kit.name}_{primitive.name}"
    gds = folder / f"{stem}.gds"
    script = folder / f"{stem}.tcl"
    script.write_text(SCRIPT.format(library=library, device=device, width=primitive.width / 1000,
                                    length=primitive.length / 1000, fingers=primitive.fingers, gds=gds))
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc), str(script)],
                   cwd=folder, check=True, capture_output=True, timeout=300)
    layout = db.Layout()
    layout.read(str(gds))
    box = layout.top_cell().dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise RuntimeError(f"magic wrote an empty {device} into {gds}")
    return box.width(), box.height()


def compare(folder):
    """One row per guard ring cell: kit, cell, primitive, Magic's area and the cell's own, in um2."""
    rows = []
    for kit_name in MAGICRC:
        kit = load_kit(kit_name)
        for cell in cell_names():
            if not cell.startswith(KIND):
                continue
            primitive = make(kit, cell)
            width, height = magic_box(kit, primitive, folder)
            boundary = primitive.layout().boundary
            ours = (boundary[2] - boundary[0]) * (boundary[3] - boundary[1]) / 1e6
            rows.append((kit_name, cell, primitive, width * height, ours))
    return rows


def main():
    print(f"{'kit':<8} {'cell':<16} {'w x nf, l (um)':<16} {'magic (um2)':>11} {'divvy (um2)':>11} {'ratio':>6}")
    with tempfile.TemporaryDirectory() as folder:
        for kit_name, cell, primitive, magic, ours in compare(Path(folder)):
            size = f"{primitive.width / 1000:g} x {primitive.fingers}, {primitive.length / 1000:g}"
            print(f"{kit_name:<8} {cell:<16} {size:<16} {magic:>11.2f} {ours:>11.2f} {ours / magic:>6.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
