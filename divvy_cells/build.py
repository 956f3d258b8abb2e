import argparse
import shutil
import sys
from pathlib import Path

from .blocks import BLOCKS, block_names
from .kit import KITS, KitError, load_kit
from .primitives import cell_names, make
from .views import cdl, lef, spice


def build(kit_name, cells, out):
    kit = load_kit(kit_name)
    views = ("gds", "spice", "lef") + (("cdl",) if kit.cdl else ())
    folders = {view: Path(out) / kit_name / view for view in views}
    for folder in folders.values():
        folder.mkdir(parents=True, exist_ok=True)
    for cell in cells:
        # a block is a hand-written schematic of primitives, the same on both kits, with no layout yet
        if cell in BLOCKS:
            shutil.copyfile(BLOCKS[cell], folders["spice"] / f"{cell}.spice")
            print(f"{kit_name} {cell}: schematic")
            continue
        primitive = make(kit, cell)
        canvas = primitive.layout()
        canvas.write_gds(folders["gds"] / f"{cell}.gds")
        (folders["spice"] / f"{cell}.spice").write_text(spice.render(kit, primitive))
        (folders["lef"] / f"{cell}.lef").write_text(lef.render(kit, primitive, canvas))
        if kit.cdl:
            (folders["cdl"] / f"{cell}.cdl").write_text(cdl.render(kit, primitive))
        print(f"{kit_name} {cell}: {canvas.boundary[2] / 1000:.3f} x {canvas.boundary[3] / 1000:.3f} um")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m divvy_cells.build")
    parser.add_argument("--kit", action="append", choices=KITS)
    parser.add_argument("--cell", action="append")
    parser.add_argument("--out", default="build")
    args = parser.parse_args(argv)
    cells = args.cell or cell_names() + block_names()
    try:
        for kit in args.kit or KITS:
            build(kit, cells, args.out)
    except (KitError, KeyError, ValueError) as error:
        print(f"divvy_cells.build: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
