import contextlib
import io
import sys
import tempfile
from collections import Counter
from pathlib import Path

import gdstk

# the installed package can be another checkout, so take the one beside this study
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from divvy_cells.build import build  # noqa: E402
from divvy_cells.checks.layout import check_cell  # noqa: E402
from divvy_cells.guard import ring_width  # noqa: E402
from divvy_cells.kit import KITS, load_kit  # noqa: E402
from divvy_cells.primitives import cell_names, make  # noqa: E402


def boxes_on(library, kit, layer):
    number, datatype = kit.layer(layer)
    found = []
    for polygon in library.top_level()[0].polygons:
        if (polygon.layer, polygon.datatype) == (number, datatype):
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.append(tuple(round(v * 1000) for v in (x0, y0, x1, y1)))
    return found


def ring_groups(kit, library, layer, polarity):
    """The ring's cuts of one layer as four runs: bottom and top rows by x, left and right columns by y."""
    taps = boxes_on(library, kit, "tap")
    x0, y0 = min(b[0] for b in taps), min(b[1] for b in taps)
    x1, y1 = max(b[2] for b in taps), max(b[3] for b in taps)
    width = ring_width(kit, polarity)
    cuts = boxes_on(library, kit, layer)
    between = [c for c in cuts if y0 + width <= c[1] and c[3] <= y1 - width]
    return [
        sorted(c for c in cuts if c[3] <= y0 + width),
        sorted(c for c in cuts if c[1] >= y1 - width),
        sorted((c for c in between if c[2] <= x0 + width), key=lambda c: c[1]),
        sorted((c for c in between if c[0] >= x1 - width), key=lambda c: c[1]),
    ]


def without(kit, source, target, layer, cut):
    """Copy of a cell with one cut taken out."""
    library = gdstk.read_gds(str(source))
    top = library.top_level()[0]
    number, datatype = kit.layer(layer)
    for polygon in list(top.polygons):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        if (polygon.layer, polygon.datatype) == (number, datatype) and \
                tuple(round(v * 1000) for v in (x0, y0, x1, y1)) == cut:
            top.remove(polygon)
    library.write_gds(str(target))
    return target


def main():
    counts = Counter()
    seen = Counter()
    with tempfile.TemporaryDirectory() as folder:
        out = Path(folder)
        for kit_name in KITS:
            kit = load_kit(kit_name)
            with contextlib.redirect_stdout(io.StringIO()):
                build(kit_name, cell_names(), out)
            for cell in cell_names():
                source = out / kit_name / "gds" / f"{cell}.gds"
                library = gdstk.read_gds(str(source))
                for layer in kit.check["ring_cuts"]:
                    for run in ring_groups(kit, library, layer, make(kit, cell).polarity):
                        for index, cut in enumerate(run):
                            place = "next to a corner" if index in (0, len(run) - 1) else "elsewhere"
                            counts[place] += 1
                            failures = check_cell(kit, without(kit, source, out / "probe.gds", layer, cut))
                            seen[place] += any(f"gap on {layer}" in message for message in failures)
    print(f"{'ring cut deleted':<18} {'cases':>6} {'seen':>6} {'not seen':>9}")
    for place in ("next to a corner", "elsewhere"):
        print(f"{place:<18} {counts[place]:>6} {seen[place]:>6} {counts[place] - seen[place]:>9}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
