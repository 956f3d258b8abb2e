import argparse
import hashlib
import json
import re
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from ..kit import KITS, load_kit
from ..primitives import cell_names, make
from .layout import read_top

RENEW = "python3 -m divvy_cells.checks.geometry --renew tests/cases/geometry_digests.json"
HEX = re.compile(r"[0-9a-f]{64}")


class GeometryError(Exception):
    """The cell or the reference cannot be judged."""


@dataclass
class Shapes:
    """Polygons (layer, datatype, points) and labels (layer, texttype, text, x, y) of one flat cell in nm."""

    polygons: list
    labels: list


def read_cell(path):
    top, scale = read_top(path, GeometryError)
    polygons = []
    for polygon in top.get_polygons():
        points = tuple((round(x * scale), round(y * scale)) for x, y in polygon.points)
        polygons.append((polygon.layer, polygon.datatype, points))
    labels = []
    for label in top.get_labels():
        x, y = label.origin
        labels.append((label.layer, label.texttype, label.text, round(x * scale), round(y * scale)))
    if not polygons:
        raise GeometryError(f"{path}: cell {top.name} is empty")
    return Shapes(polygons, labels)


def canonical(points):
    """The same outline whatever vertex it was written from and whichever way it runs."""
    area = sum(x0 * y1 - x1 * y0 for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]))
    if area < 0:
        points = points[::-1]
    start = points.index(min(points))
    return points[start:] + points[:start]


def digest(shapes):
    """sha256 of the sorted shapes and labels, so neither write order nor timestamps change it."""
    polygons = sorted((layer, datatype, canonical(points)) for layer, datatype, points in shapes.polygons)
    labels = sorted(shapes.labels)
    text = json.dumps({"polygons": polygons, "labels": labels}, separators=(",", ":"))
    return hashlib.sha256(text.encode()).hexdigest()


def rectangle(points):
    if len(points) != 4:
        return None
    for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]):
        if x0 != x1 and y0 != y1:
            return None
    xs = sorted({x for x, _ in points})
    ys = sorted({y for _, y in points})
    if len(xs) != 2 or len(ys) != 2:
        return None
    return (xs[0], ys[0], xs[1], ys[1])


def inside(box, outer):
    return outer[0] <= box[0] and outer[1] <= box[1] and box[2] <= outer[2] and box[3] <= outer[3]


def holds(box, x, y):
    return box[0] <= x <= box[2] and box[1] <= y <= box[3]


def pin_failures(kit, pins, boundary):
    """Pins given as (net, metal, box) that are empty, off the grid or not inside the boundary."""
    failures = []
    for net, metal, box in pins:
        where = f"pin {net} on {metal} at {box}" if net else f"pin box on {metal} at {box}"
        if box[0] >= box[2] or box[1] >= box[3]:
            failures.append(f"{where} is empty")
        if any(value % kit.grid for value in box):
            failures.append(f"{where} is off the {kit.grid} nm grid")
        if not inside(box, boundary):
            failures.append(f"{where} is not inside the boundary {boundary}")
    return failures


def boundary(kit, shapes):
    layer = kit.layer("boundary")
    boxes = [rectangle(points) for number, datatype, points in shapes.polygons if (number, datatype) == layer]
    if len(boxes) != 1 or boxes[0] is None:
        raise GeometryError(f"the boundary layer {layer} holds {len(boxes)} shapes, not one rectangle")
    return boxes[0]


def pin_metals(kit):
    return [name[:-4] for name in kit.layers if name.endswith("_pin") and f"{name[:-4]}_label" in kit.layers]


def gds_pins(kit, shapes):
    """Pin boxes by metal and labels by metal as written, and failures of pin shapes that are no rectangle."""
    boxes = {}
    labels = {}
    failures = []
    for metal in pin_metals(kit):
        pin_layer = kit.layer(f"{metal}_pin")
        label_layer = kit.layer(f"{metal}_label")
        boxes[metal] = []
        for number, datatype, points in shapes.polygons:
            if (number, datatype) != pin_layer:
                continue
            box = rectangle(points)
            if box is None:
                failures.append(f"pin shape on {metal} at {points} is not a rectangle")
            else:
                boxes[metal].append(box)
        labels[metal] = [(text, x, y) for number, texttype, text, x, y in shapes.labels
                         if (number, texttype) == label_layer]
    return boxes, labels, failures


def gds_pin_failures(kit, shapes, pins):
    """Failures of the pins as written, checked on their own and against the pins the cell reports."""
    outline = boundary(kit, shapes)
    boxes, labels, failures = gds_pins(kit, shapes)
    for metal in boxes:
        failures += pin_failures(kit, [(None, metal, box) for box in boxes[metal]], outline)
        for text, x, y in labels[metal]:
            if not any(holds(box, x, y) for box in boxes[metal]):
                failures.append(f"label {text} at ({x}, {y}) lies outside every {metal} pin box")

    # the pins the cell reports
    reported = sorted((metal, box) for _, metal, box in pins)
    written = sorted((metal, box) for metal in boxes for box in boxes[metal])
    if reported != written:
        failures.append(f"pin boxes written {written} differ from those the cell reports {reported}")
    for metal, box in set(written):
        nets = sorted(net for net, pin_metal, pin_box in pins if (pin_metal, pin_box) == (metal, box))
        named = sorted({text for text, x, y in labels[metal] if holds(box, x, y)})
        if named != nets:
            failures.append(f"{metal} pin box {box} holds labels {named}, not {nets}")
    return failures


def write_cell(kit, cell, folder):
    canvas = make(kit, cell).layout()
    path = Path(folder) / kit.name / f"{cell}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    canvas.write_gds(path)
    return canvas, path


def load_digests(path):
    path = Path(path)
    hint = f"renew it with `{RENEW}`"
    if not path.is_file():
        raise GeometryError(f"reference digests {path} are missing; {hint}")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise GeometryError(f"reference digests {path} cannot be read: {error}; {hint}") from None
    table = data.get("digests") if isinstance(data, dict) else None
    if not isinstance(table, dict) or not all(isinstance(cells, dict) for cells in table.values()):
        raise GeometryError(f"reference digests {path} hold no table of digests by kit and cell; {hint}")
    for kit_name, cells in table.items():
        for cell, value in cells.items():
            if not isinstance(value, str) or not HEX.fullmatch(value):
                raise GeometryError(f"reference digest of {kit_name} {cell} in {path} is not a sha256; {hint}")
    return table


def check_digests(reference, current):
    """Number of cells that match; raises naming every cell that is missing, changed or gone."""
    failures = []
    for kit_name, cells in current.items():
        known = reference.get(kit_name, {})
        for cell, value in cells.items():
            if cell not in known:
                failures.append(f"{kit_name} {cell} has no reference digest")
            elif known[cell] != value:
                failures.append(f"{kit_name} {cell} differs from its reference digest")
    for kit_name, cells in reference.items():
        for cell in cells:
            if cell not in current.get(kit_name, {}):
                failures.append(f"{kit_name} {cell} has a reference digest but is no longer a cell")
    if failures:
        raise GeometryError("\n".join(failures + [f"if the change is meant, renew the reference with `{RENEW}`"]))
    return sum(len(cells) for cells in current.values())


def renew(path):
    table = {}
    with tempfile.TemporaryDirectory() as folder:
        for kit_name in KITS:
            kit = load_kit(kit_name)
            table[kit_name] = {cell: digest(read_cell(write_cell(kit, cell, folder)[1])) for cell in cell_names()}
    data = {"generator": f"python3 -m divvy_cells.checks.geometry --renew {path}", "digests": table}
    Path(path).write_text(json.dumps(data, indent=2) + "\n")
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m divvy_cells.checks.geometry")
    parser.add_argument("--renew", required=True, metavar="JSON")
    args = parser.parse_args(argv)
    table = renew(args.renew)
    print(f"{args.renew}: {sum(len(cells) for cells in table.values())} cells on {', '.join(table)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
