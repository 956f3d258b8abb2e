import argparse
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import gdstk
import numpy as np
from scipy import ndimage

from .cli import closing, command_kits, gds_paths, report_cell

FOUR = ndimage.generate_binary_structure(2, 1)


class CheckError(Exception):
    """The check cannot judge the cell."""


@dataclass
class Finger:
    index: int
    centre: tuple
    gate: tuple
    sides: tuple
    strip: int
    horizontal: bool

    @property
    def tied(self):
        return len(self.sides) == 2 and self.sides[0] == self.sides[1] == self.gate


def read_top(path, error=None):
    """The one top cell of a GDS file and the scale of its units to nm; error names the exception to raise."""
    error = error or CheckError
    path = Path(path)
    if not path.is_file():
        raise error(f"{path} is missing")
    try:
        library = gdstk.read_gds(str(path))
    except Exception as reason:
        raise error(f"{path} cannot be read as GDS: {reason}") from None
    tops = library.top_level()
    if len(tops) != 1:
        raise error(f"{path} has {len(tops)} top cells, not one")
    return tops[0], library.unit / 1e-9


class Shapes:
    """Polygons of one flat cell by the kit's layer names, in integer nm."""

    def __init__(self, kit, path):
        top, scale = read_top(path)
        self.name = top.name
        names = {}
        for name, number in kit.layers.items():
            names.setdefault(tuple(number), []).append(name)
        self.polygons = {}
        count = 0
        for polygon in top.get_polygons():
            count += 1
            points = np.rint(polygon.points * scale).astype(np.int64)
            for name in names.get((polygon.layer, polygon.datatype), []):
                self.polygons.setdefault(name, []).append(points)
        if count == 0:
            raise CheckError(f"{path}: cell {top.name} is empty")
        self.labels = []
        for label in top.get_labels():
            for name in names.get((label.layer, label.texttype), []):
                x, y = label.origin
                self.labels.append((name, label.text, round(x * scale), round(y * scale)))

    def get(self, name):
        return self.polygons.get(name, [])


def _box(points):
    x0, y0 = points.min(axis=0)
    x1, y1 = points.max(axis=0)
    return (int(x0), int(y0), int(x1), int(y1))


def gap(first, second):
    """Space between two boxes measured along x and then y, as a path round a ring's corner runs."""
    dx = max(0, second[0] - first[2], first[0] - second[2])
    dy = max(0, second[1] - first[3], first[1] - second[3])
    return dx + dy


class Raster:
    """Every layer on one grid whose lines are the shapes' own edges, so that no gap is lost."""

    def __init__(self, polygon_lists):
        xs = set()
        ys = set()
        for polygons in polygon_lists:
            for points in polygons:
                xs.update(points[:, 0].tolist())
                ys.update(points[:, 1].tolist())
        if not xs:
            raise CheckError("no shapes to check")
        # frame of one empty cell all round, so that the outside is one region
        xs.update((min(xs) - 1000, max(xs) + 1000))
        ys.update((min(ys) - 1000, max(ys) + 1000))
        self.xs = np.array(sorted(xs))
        self.ys = np.array(sorted(ys))
        self.shape = (len(self.xs) - 1, len(self.ys) - 1)

    def mask(self, polygons):
        result = np.zeros(self.shape, dtype=bool)
        for points in polygons:
            x0, y0 = points.min(axis=0)
            x1, y1 = points.max(axis=0)
            i0, i1 = np.searchsorted(self.xs, [x0, x1])
            j0, j1 = np.searchsorted(self.ys, [y0, y1])
            if len(points) == 4 or (len(points) == 5 and (points[0] == points[-1]).all()):
                if len(np.unique(points[:, 0])) == 2 and len(np.unique(points[:, 1])) == 2:
                    result[i0:i1, j0:j1] = True
                    continue
            cx = (self.xs[i0:i1] + self.xs[i0 + 1:i1 + 1]) / 2
            cy = (self.ys[j0:j1] + self.ys[j0 + 1:j1 + 1]) / 2
            grid_x, grid_y = np.meshgrid(cx, cy, indexing="ij")
            centres = np.column_stack([grid_x.ravel(), grid_y.ravel()])
            inside = np.array(gdstk.inside(centres, [gdstk.Polygon(points)]), dtype=bool)
            result[i0:i1, j0:j1] |= inside.reshape(grid_x.shape)
        return result

    def where(self, cells):
        """Centre of a set of cells, in um, for messages."""
        i, j = np.nonzero(cells)
        x = (self.xs[i.min()] + self.xs[i.max() + 1]) / 2000
        y = (self.ys[j.min()] + self.ys[j.max() + 1]) / 2000
        return f"({x:.3f}, {y:.3f}) um"

    def cell_at(self, x, y):
        i = np.searchsorted(self.xs, x, side="right") - 1
        j = np.searchsorted(self.ys, y, side="right") - 1
        return int(i), int(j)


def enclosed(mask, cells):
    """True when cells lie in a hole of mask, cut off from the outside; a shape under the mask is not."""
    free = cells & ~mask
    if not free.any():
        return False
    return bool(ndimage.binary_fill_holes(mask, structure=FOUR)[free].all())


class LayoutCheck:
    """Guard rings and end dummies of one cell, from its GDS alone."""

    def __init__(self, kit, path):
        self.kit = kit
        self.check = kit.check
        if not self.check:
            raise CheckError(f"kit {kit.name} has no [check] table")
        self.shapes = Shapes(kit, path)
        self.name = self.shapes.name
        self.failures = []

        self.raster = Raster([self.shapes.get(name) for name in self.kit.layers])
        self.masks = {name: self.raster.mask(self.shapes.get(name)) for name in self.kit.layers}

    def cut_limit(self, cut):
        """Neighbouring cuts of a ring must lie closer than one missing cut: two spaces and a cut."""
        return 2 * self.kit.rule(f"{cut}_space") + self.kit.rule(f"{cut}_size")

    def cut_chain(self, cut, ring):
        """The ring's cuts, each joined to every cut closer than the limit by the box over both."""
        boxes = []
        for points in self.shapes.get(cut):
            box = _box(points)
            i, j = self.raster.cell_at((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
            if ring[i, j]:
                boxes.append(box)
        limit = self.cut_limit(cut)
        joined = list(boxes)
        for index, first in enumerate(boxes):
            for second in boxes[index + 1:]:
                if gap(first, second) < limit:
                    joined.append((min(first[0], second[0]), min(first[1], second[1]),
                                   max(first[2], second[2]), max(first[3], second[3])))
        corners = [np.array([[b[0], b[1]], [b[2], b[1]], [b[2], b[3]], [b[0], b[3]]]) for b in joined]
        return self.raster.mask(corners)

    def layer(self, name):
        if name not in self.masks:
            raise CheckError(f"kit {self.kit.name} has no layer '{name}'")
        return self.masks[name]

    def fail(self, message):
        self.failures.append(message)

    def run(self):
        self.front()
        if not self.gate_count:
            raise CheckError(f"{self.name} holds no gate, so there is no ring or row to check")
        self.nets()
        fingers = self.fingers()
        self.rings(fingers)
        self.rows(fingers)
        return self.failures

    # front end
    def front(self):
        diff = self.layer("diff")
        poly = self.layer("poly")
        active = diff | self.layer("tap")
        gate_mask = poly & diff
        self.gates, count = ndimage.label(gate_mask, structure=FOUR)
        self.gate_count = count
        self.strips, _ = ndimage.label(diff, structure=FOUR)
        with_gates = np.unique(self.strips[gate_mask])
        device_active = np.isin(self.strips, with_gates[with_gates > 0])
        if self.kit.layer("tap") == self.kit.layer("diff"):
            self.tap = diff & ~device_active & ~poly
        else:
            self.tap = self.layer("tap") & ~poly
        self.regions, _ = ndimage.label(active & ~poly, structure=FOUR)
        self.polys, _ = ndimage.label(poly, structure=FOUR)
        self.well = self.masks.get("nwell", np.zeros(self.raster.shape, dtype=bool))

    def body_type(self, cells):
        return "n" if self.well[cells].any() else "p"

    def implant_ok(self, kind):
        """Cells whose implant makes a tap of the given type, and cells of the opposite implant."""
        pplus = self.masks.get("pplus")
        nplus = self.masks.get("nplus")
        if pplus is None:
            raise CheckError(f"kit {self.kit.name} has no pplus layer")
        if kind == "p":
            opposite = nplus if nplus is not None else np.zeros_like(pplus)
            return pplus & ~opposite, opposite
        own = nplus if nplus is not None else ~pplus
        return own & ~pplus, pplus

    # nets
    def nets(self):
        parent = {}

        def find(key):
            while parent.setdefault(key, key) != key:
                parent[key] = parent[parent[key]]
                key = parent[key]
            return key

        def join(a, b):
            parent[find(a)] = find(b)

        labels = {}
        for name in self.check["conductors"]:
            labels[name], _ = ndimage.label(self.layer(name), structure=FOUR)
        for cut, lower, upper in self.check["cuts"]:
            cuts, _ = ndimage.label(self.layer(cut), structure=FOUR)
            for index, box in enumerate(ndimage.find_objects(cuts), start=1):
                cells = cuts[box] == index
                ends = []
                for side in (lower, upper):
                    if side == "front":
                        found = [("region", int(v)) for v in np.unique(self.regions[box][cells]) if v]
                        found += [("poly", int(v)) for v in np.unique(self.polys[box][cells]) if v]
                    else:
                        found = [(side, int(v)) for v in np.unique(labels[side][box][cells]) if v]
                    ends.append(found)
                keys = ends[0] + ends[1]
                if len(ends[0]) and len(ends[1]):
                    for key in keys[1:]:
                        join(keys[0], key)
        self._find = find
        self.net_names = {}
        for layer, text, x, y in self.shapes.labels:
            metal = self.check["labels"].get(layer)
            if metal is None:
                continue
            i, j = self.raster.cell_at(x, y)
            if 0 <= i < self.raster.shape[0] and 0 <= j < self.raster.shape[1] and labels[metal][i, j]:
                self.net_names.setdefault(find((metal, int(labels[metal][i, j]))), text)

    def net(self, key):
        return self._find(key)

    def net_name(self, net):
        return self.net_names.get(net, f"unnamed net {net[0]} {net[1]}")

    # fingers
    def fingers(self):
        result = []
        objects = ndimage.find_objects(self.gates)
        for index, box in enumerate(objects, start=1):
            cells = self.gates == index
            poly = np.unique(self.polys[cells])
            gate_net = self.net(("poly", int(poly[poly > 0][0])))
            i0, i1 = box[0].start, box[0].stop
            j0, j1 = box[1].start, box[1].stop
            left = self._side(self.regions[i0 - 1, j0:j1])
            right = self._side(self.regions[i1, j0:j1])
            below = self._side(self.regions[i0:i1, j0 - 1])
            above = self._side(self.regions[i0:i1, j1])
            horizontal = bool(left and right)
            if horizontal:
                sides = (left, right)
            elif below and above:
                sides = (below, above)
            else:
                sides = tuple(v for v in (left, right, below, above) if v)
            nets = tuple(self.net(("region", region)) for region in sides)
            x = (self.raster.xs[i0] + self.raster.xs[i1]) / 2
            y = (self.raster.ys[j0] + self.raster.ys[j1]) / 2
            strip = int(np.unique(self.strips[cells])[0])
            result.append(Finger(index, (x, y), gate_net, nets, strip, horizontal))
        return result

    @staticmethod
    def _side(line):
        values = np.unique(line[line > 0])
        return int(values[0]) if len(values) == 1 else None

    # rings
    def rings(self, fingers):
        tap_parts, count = ndimage.label(self.tap, structure=FOUR)
        filled = [ndimage.binary_fill_holes(tap_parts == part, structure=FOUR) for part in range(1, count + 1)]
        judged = {}
        self.enclosure = {}
        for finger in fingers:
            cells = self.gates == finger.index
            place = self.raster.where(cells)
            kind = self.body_type(cells)
            parts = tuple(part for part in range(1, count + 1) if filled[part - 1][cells].all())
            self.enclosure[finger.strip] = parts
            if not parts:
                self.fail(f"gate at {place} is not inside a closed ring of tap diffusion")
                continue
            if (parts, kind) in judged:
                self.failures.extend(f"{message} (gate at {place})" for message in judged[parts, kind])
                continue
            before = len(self.failures)
            self.ring(np.isin(tap_parts, parts), kind)
            judged[parts, kind] = self.failures[before:]
            self.failures[before:] = [f"{message} (gate at {place})" for message in judged[parts, kind]]

    def ring(self, ring, kind):
        own, opposite = self.implant_ok(kind)
        if (ring & opposite).any():
            self.fail(f"ring tap carries the opposite implant at {self.raster.where(ring & opposite)}")
        elif (ring & ~own).any():
            self.fail(f"ring tap lacks the {kind}-type body implant at {self.raster.where(ring & ~own)}")
        inside = ndimage.binary_fill_holes(ring, structure=FOUR) & ~ring
        for layer, mask in self.ring_layers(kind, ring):
            parts, _ = ndimage.label(mask, structure=FOUR)
            touching = np.unique(parts[ring & mask])
            on_ring = np.isin(parts, touching[touching > 0])
            if not enclosed(on_ring, inside & ~on_ring):
                self.fail(f"ring has a gap on {layer}")

    def ring_layers(self, kind, ring):
        layers = []
        implant = "pplus" if kind == "p" else "nplus"
        if implant in self.masks and self.shapes.get(implant):
            layers.append((implant, self.masks[implant]))
        for cut in self.check["ring_cuts"]:
            layers.append((cut, self.cut_chain(cut, ring)))
        for metal in self.check["ring_metals"]:
            layers.append((metal, self.layer(metal)))
        return layers

    # rows
    def rows(self, fingers):
        strips = {}
        for finger in fingers:
            strips.setdefault(finger.strip, []).append(finger)
        bands = []
        # a band is the strips of one ring that lie side by side
        for strip, members in strips.items():
            cells = self.strips == strip
            horizontal = all(f.horizontal for f in members)
            j = np.nonzero(cells.any(axis=0 if horizontal else 1))[0]
            span = (horizontal, int(j.min()), int(j.max()))
            ring = self.enclosure.get(strip, ())
            for band in bands:
                if band["horizontal"] == horizontal and band["ring"] == ring \
                        and span[1] <= band["high"] and span[2] >= band["low"]:
                    band["strips"].append(strip)
                    band["low"] = min(band["low"], span[1])
                    band["high"] = max(band["high"], span[2])
                    break
            else:
                bands.append({"horizontal": horizontal, "low": span[1], "high": span[2], "strips": [strip],
                              "ring": ring})
        for band in bands:
            members = [f for strip in band["strips"] for f in strips[strip]]
            devices = {(f.gate, frozenset(f.sides)) for f in members if not f.tied}
            if len(devices) < 2:
                continue
            axis = 0 if band["horizontal"] else 1
            for strip in band["strips"]:
                ordered = sorted(strips[strip], key=lambda f: f.centre[axis])
                for end, finger in (("first", ordered[0]), ("last", ordered[-1])):
                    if not finger.tied:
                        self.fail(f"row at {self.raster.where(self.strips == strip)} holds {len(devices)} devices "
                                  f"and its {end} finger (gate {self.net_name(finger.gate)}) is not a tied dummy")


def check_cell(kit, path):
    """Failures of one cell; raises CheckError when the cell cannot be judged.

    A block is judged cell by cell: each cell that it places is checked as drawn, and the block's own
    shapes may only be wires and cuts, so that they add no device, ring or row."""
    top, _ = read_top(path)
    if not top.references:
        return LayoutCheck(kit, path).run()
    names = {tuple(number): name for name, number in kit.layers.items()}
    failures = []
    own = {(polygon.layer, polygon.datatype) for polygon in top.get_polygons(depth=0)}
    for number in sorted(own):
        name = names.get(number, f"{number[0]}/{number[1]}")
        if not name.startswith(("met", "via")) and name != "boundary":
            failures.append(f"the block draws {name} of its own")
    with tempfile.TemporaryDirectory() as folder:
        for cell in sorted({reference.cell.name: reference.cell for reference in top.references}.values(),
                           key=lambda cell: cell.name):
            library = gdstk.Library(unit=1e-6, precision=1e-9)
            library.add(cell, *cell.dependencies(True))
            single = Path(folder) / f"{cell.name}.gds"
            library.write_gds(str(single))
            failures += [f"{cell.name}: {message}" for message in LayoutCheck(kit, single).run()]
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m divvy_cells.checks.layout")
    parser.add_argument("--kit", action="append", required=True)
    parser.add_argument("--cell", action="append")
    parser.add_argument("--build", default="build")
    parser.add_argument("gds", nargs="*")
    args = parser.parse_args(argv)

    failed = 0
    checked = 0
    for kit_name, kit in command_kits(args.kit):
        if kit is None:
            failed += 1
            continue
        for path in gds_paths(args.build, kit_name, args.cell, args.gds):
            checked += 1
            try:
                failures = check_cell(kit, path)
            except CheckError as error:
                failures = [str(error)]
            failed += report_cell(kit_name, path.stem, failures)
    return closing("layout check", checked, failed)


if __name__ == "__main__":
    sys.exit(main())
