import argparse
import shutil
import sys
from pathlib import Path

from .blocks import BLOCKS, block_names, fdccii
from .kit import KITS, KitError, load_kit
from .primitives import cell_names, make
from .route import RouteError
from .views import cdl, lef, spice

LAYOUTS = {"fdccii": fdccii}


def build(kit_name, cells, out):
    kit = load_kit(kit_name)
    views = ("gds", "spice", "lef") + (("cdl",) if kit.cdl else ())
    folders = {view: Path(out) / kit_name / view for view in views}
    for folder in folders.values():
        folder.mkdir(parents=True, exist_ok=True)

    # a block rebuilds the cells that it places, so that a change to one of them reaches it
    cells = list(cells)
    for cell in list(cells):
        if cell in kit.blocks:
            cells[:0] = [used for used in LAYOUTS[cell].used_cells() if used not in cells]
    for cell in cells:
        # a block's schematic is hand-written of primitives, the same on both kits
        if cell in BLOCKS:
            shutil.copyfile(BLOCKS[cell], folders["spice"] / f"{cell}.spice")
            if cell not in kit.blocks:
                print(f"{kit_name} {cell}: schematic, no layout on this kit")
                continue
            block, canvas = LAYOUTS[cell].layout(kit)
            canvas.write_gds(folders["gds"] / f"{cell}.gds")
            (folders["lef"] / f"{cell}.lef").write_text(lef.render_block(kit, cell, LAYOUTS[cell].PORTS, canvas))
            if kit.cdl:
                (folders["cdl"] / f"{cell}.cdl").write_text(cdl.render_block(kit, cell, BLOCKS[cell].read_text()))
            print(f"{kit_name} {cell}: {canvas.boundary[2] / 1000:.3f} x {canvas.boundary[3] / 1000:.3f} um")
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
    except (KitError, KeyError, ValueError, RouteError) as error:
        print(f"divvy_cells.build: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
