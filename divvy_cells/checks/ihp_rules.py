import argparse
import sys
from dataclasses import dataclass, field

import gdstk
import numpy as np
from scipy import ndimage

from .cli import command_kits, gds_paths
from .layout import FOUR, CheckError, Raster, Shapes

KIT = "sg13g2"

# The farthest point is searched for by halving boxes until no box can hold a point farther than
# the farthest found by more than this, in nm. The budget bounds the boxes looked at, so that a
# search that cannot settle fails the cell instead of running on.
TOLERANCE = 0.01
BUDGET = 2_000_000
SLICE = 20_000


@dataclass(frozen=True)
class WideRule:
    name: str
    layers: tuple
    width: int
    run: int
    space: int


def wide_rules(kit):
    """The kit file's wide-line rules: the least space beside a line wider than width over a parallel
    run longer than run, in nm."""
    return tuple(WideRule(entry["rule"], tuple(entry["layers"]), entry["width"], entry["run"], entry["space"])
                 for entry in kit.wide)


METAL_NAMES = {"met1": "Metal1", "met2": "Metal2", "met3": "Metal3", "met4": "Metal4", "met5": "Metal5",
               "topmetal2": "TopMetal2"}
FRONT_LAYERS = ("diff", "pplus", "nsd_block", "nwell", "pwell_block", "cont")


def rule_names(kit):
    return ("LU.b",) + tuple(rule.name for rule in wide_rules(kit))


@dataclass
class Result:
    name: str
    figures: dict = field(default_factory=dict)
    failures: list = field(default_factory=list)


def _um(value):
    return f"{value / 1000:.3f}"


def _place(x, y):
    return f"({x / 1000:.3f}, {y / 1000:.3f}) um"


def manhattan(shapes, layers):
    for layer in layers:
        for points in shapes.get(layer):
            steps = np.diff(np.vstack([points, points[:1]]), axis=0)
            if not ((steps[:, 0] == 0) | (steps[:, 1] == 0)).all():
                x, y = points.mean(axis=0)
                raise CheckError(f"{layer} shape near {_place(x, y)} has an edge that is neither horizontal "
                                 f"nor vertical, and these rules are measured on Manhattan shapes only")


def rectangles(raster, mask):
    """The mask as boxes (x0, y0, x1, y1) in nm, cells joined along y and then along x."""
    runs = {}
    for i in np.nonzero(mask.any(axis=1))[0]:
        column = np.concatenate([[False], mask[i], [False]])
        steps = np.diff(column.astype(np.int8))
        for j0, j1 in zip(np.nonzero(steps == 1)[0], np.nonzero(steps == -1)[0]):
            runs.setdefault((int(j0), int(j1)), []).append(int(i))
    boxes = []
    for (j0, j1), columns in runs.items():
        start = columns[0]
        for previous, i in zip(columns, columns[1:] + [None]):
            if i != previous + 1:
                boxes.append((raster.xs[start], raster.ys[j0], raster.xs[previous + 1], raster.ys[j1]))
                start = i
    return np.array(boxes, dtype=float).reshape(-1, 4)


# latch-up
def tie_distances(points, ties):
    dx = np.maximum(np.maximum(ties[None, :, 0] - points[:, None, 0], points[:, None, 0] - ties[None, :, 2]), 0)
    dy = np.maximum(np.maximum(ties[None, :, 1] - points[:, None, 1], points[:, None, 1] - ties[None, :, 3]), 0)
    return np.hypot(dx, dy)


def corners(boxes):
    return np.stack([boxes[:, [0, 1]], boxes[:, [2, 1]], boxes[:, [2, 3]], boxes[:, [0, 3]]], axis=1)


def cut(areas, ties):
    """The boxes cut along every line midway between two facing tie edges.

    Between two parallel ties the distance to the nearest is level along the midway line, and no
    bound taken from the corners of a box astride that line meets it, so the line is made an edge."""
    for axis in (0, 1):
        lows = np.unique(ties[:, axis + 2])
        highs = np.unique(ties[:, axis])
        middles = (lows[:, None] + highs[None, :]) / 2
        lines = np.unique(middles[highs[None, :] > lows[:, None]])
        pieces = []
        for box in areas:
            inside = lines[(lines > box[axis]) & (lines < box[axis + 2])]
            edges = np.concatenate([[box[axis]], inside, [box[axis + 2]]])
            piece = np.repeat(box[None, :], len(edges) - 1, axis=0)
            piece[:, axis] = edges[:-1]
            piece[:, axis + 2] = edges[1:]
            pieces.append(piece)
        areas = np.concatenate(pieces)
    return areas


def farthest(areas, ties):
    """Greatest distance from any point of the boxes to the nearest tie, and that point, in nm.

    The distance to one box is convex, so over a box it is greatest at a corner, and the least over
    the ties of those corner figures bounds the distance to the nearest tie from above."""
    best = -1.0
    point = None
    looked = 0

    def bound(boxes):
        nonlocal best, point, looked
        looked += len(boxes)
        if looked > BUDGET:
            raise CheckError(f"LU.b: the farthest point of N+Activ was not settled within {BUDGET} boxes")
        upper = np.empty(len(boxes))
        # in slices, to keep the corner-by-tie table small
        for start in range(0, len(boxes), SLICE):
            points = corners(boxes[start:start + SLICE]).reshape(-1, 2)
            distance = tie_distances(points, ties).reshape(-1, 4, len(ties))
            nearest = distance.min(axis=2).ravel()
            index = int(nearest.argmax())
            if nearest[index] > best:
                best = float(nearest[index])
                point = points[index]
            upper[start:start + SLICE] = distance.max(axis=1).min(axis=1)
        return upper

    boxes = cut(areas, ties)
    upper = bound(boxes)
    while True:
        keep = upper > best + TOLERANCE
        boxes = boxes[keep]
        if not len(boxes):
            return best, point
        x0, y0, x1, y1 = boxes.T
        xm = (x0 + x1) / 2
        ym = (y0 + y1) / 2
        across = np.stack([np.column_stack([x0, y0, xm, y1]), np.column_stack([xm, y0, x1, y1])], axis=1)
        along = np.stack([np.column_stack([x0, y0, x1, ym]), np.column_stack([x0, ym, x1, y1])], axis=1)
        upper_across = bound(across.reshape(-1, 4)).reshape(-1, 2)
        upper_along = bound(along.reshape(-1, 4)).reshape(-1, 2)
        first = upper_across.max(axis=1) < upper_along.max(axis=1)
        level = upper_across.max(axis=1) == upper_along.max(axis=1)
        first |= level & (x1 - x0 >= y1 - y0)
        boxes = np.where(first[:, None, None], across, along).reshape(-1, 4)
        upper = np.where(first[:, None], upper_across, upper_along).ravel()


def latch_up(kit, shapes, result):
    reach = kit.rule("substrate_tie_reach")
    result.figures["LU.b"] = None
    if not shapes.get("diff"):
        return
    raster = Raster([shapes.get(layer) for layer in FRONT_LAYERS])
    mask = {layer: raster.mask(shapes.get(layer)) for layer in FRONT_LAYERS}
    pwell = ~(mask["nwell"] | mask["pwell_block"])
    nplus = mask["diff"] & ~(mask["pplus"] | mask["nsd_block"]) & pwell
    ptap = mask["diff"] & mask["pplus"] & pwell
    if not nplus.any():
        return

    parts, _ = ndimage.label(ptap, structure=FOUR)
    contacted = np.unique(parts[mask["cont"]])
    ties = np.isin(parts, contacted[contacted > 0])
    if not ties.any():
        result.figures["LU.b"] = float("inf")
        result.failures.append(f"LU.b: N+Activ in PWell at {raster.where(nplus)} and no contacted substrate tie "
                               f"(pSD Activ in PWell under a Cont) in the cell")
        return

    distance, (x, y) = farthest(rectangles(raster, nplus), rectangles(raster, ties))
    result.figures["LU.b"] = distance
    if distance > reach:
        result.failures.append(f"LU.b: N+Activ at {_place(x, y)} lies {_um(distance)} um from the nearest "
                               f"contacted substrate tie, more than {_um(reach)} um")


# wide lines
def opened(polygons, width):
    """Parts of the polygons wider than width: shrunk by half of it and grown back."""
    half = width / 2
    shrunk = gdstk.offset([gdstk.Polygon(points) for points in polygons], -half, use_union=True)
    grown = gdstk.offset(shrunk, half, use_union=True)
    return [np.rint(polygon.points).astype(np.int64) for polygon in grown]


def gaps(raster, metal, wide, axis):
    """Empty runs between metal along one axis, joined over the bands where they keep both edges.

    Yields (space, run, x, y) for each pair of facing edges, the run counted only over bands where the
    metal on one side belongs to a wide line."""
    if axis == 0:
        along, across = raster.xs, raster.ys
    else:
        metal, wide = metal.T, wide.T
        along, across = raster.ys, raster.xs
    start_i, start_j = np.nonzero(metal[:-1] & ~metal[1:])
    end_i, end_j = np.nonzero(~metal[:-1] & metal[1:])
    edge = np.concatenate([start_i, end_i]) + 1
    band = np.concatenate([start_j, end_j])
    opening = np.concatenate([np.ones(len(start_i), bool), np.zeros(len(end_i), bool)])
    order = np.lexsort((edge, band))
    edge, band, opening = edge[order], band[order], opening[order]

    # each start is followed in its band by the end that closes the gap; the frame round the
    # raster is empty, so the last start of a band has no end
    pairs = np.nonzero(opening[:-1] & (band[:-1] == band[1:]))[0]
    low, high, band = edge[pairs], edge[pairs + 1], band[pairs]
    for side in (wide[low - 1, band], wide[high, band]):
        a, b, j = low[side], high[side], band[side]
        order = np.lexsort((j, b, a))
        a, b, j = a[order], b[order], j[order]
        if not len(a):
            continue
        new = np.ones(len(a), bool)
        new[1:] = (a[1:] != a[:-1]) | (b[1:] != b[:-1]) | (j[1:] != j[:-1] + 1)
        first = np.nonzero(new)[0]
        last = np.append(first[1:], len(a)) - 1
        for f, l in zip(first, last):
            space = along[b[f]] - along[a[f]]
            run = across[j[l] + 1] - across[j[f]]
            middle_along = (along[b[f]] + along[a[f]]) / 2
            middle_across = (across[j[l] + 1] + across[j[f]]) / 2
            x, y = (middle_along, middle_across) if axis == 0 else (middle_across, middle_along)
            yield float(space), float(run), x, y


def wide_spaces(shapes, rule, result):
    worst = None
    for layer in rule.layers:
        polygons = shapes.get(layer)
        if not polygons:
            continue
        judged = polygons
        if layer == "topmetal2" and shapes.get("ind"):
            # TM2.bR is not checked within IND (note 1 of section 5.25)
            judged = gdstk.boolean([gdstk.Polygon(p) for p in polygons],
                                   [gdstk.Polygon(p) for p in shapes.get("ind")], "not")
            judged = [np.rint(polygon.points).astype(np.int64) for polygon in judged]
        wide = opened(judged, rule.width) if judged else []
        if not wide:
            continue
        raster = Raster([polygons, wide])
        metal = raster.mask(polygons)
        broad = raster.mask(wide)
        failing = []
        for axis in (0, 1):
            for space, run, x, y in gaps(raster, metal, broad, axis):
                if run <= rule.run:
                    continue
                margin = space - rule.space
                if worst is None or margin < worst:
                    worst = margin
                if margin < 0:
                    failing.append((space, run, x, y))
        if failing:
            space, run, x, y = min(failing)
            more = f" (and {len(failing) - 1} more)" if len(failing) > 1 else ""
            result.failures.append(
                f"{rule.name}: {METAL_NAMES[layer]} space {_um(space)} um at {_place(x, y)} is under "
                f"{_um(rule.space)} um beside a line wider than {_um(rule.width)} um over a {_um(run)} um run, "
                f"more than {_um(rule.run)} um{more}")
    result.figures[rule.name] = worst


def check_cell(kit, path):
    """Figures and failures of one cell; raises CheckError when the cell cannot be judged."""
    if kit.name != KIT:
        raise CheckError(f"the rules are those of SG13G2, so kit {kit.name} is refused")
    shapes = Shapes(kit, path)
    manhattan(shapes, FRONT_LAYERS + tuple(METAL_NAMES) + ("ind",))
    result = Result(shapes.name)
    latch_up(kit, shapes, result)
    for rule in wide_rules(kit):
        wide_spaces(shapes, rule, result)
    return result


def figure(rule, value):
    if value is None:
        return "n/a"
    if rule == "LU.b":
        return "no tie" if value == float("inf") else _um(value)
    return f"{value / 1000:+.3f}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m divvy_cells.checks.ihp_rules")
    parser.add_argument("--kit", action="append", required=True)
    parser.add_argument("--cell", action="append")
    parser.add_argument("--build", default="build")
    parser.add_argument("gds", nargs="*")
    args = parser.parse_args(argv)

    failed = 0
    checked = 0
    for kit_name, kit in command_kits(args.kit, only=KIT):
        if kit is None:
            failed += 1
            continue
        paths = gds_paths(args.build, kit_name, args.cell, args.gds)
        print(f"{kit_name} rule figures in um: LU.b is the farthest N+Activ from a tie (at most "
              f"{_um(kit.rule('substrate_tie_reach'))}), the others the least space less the rule's, n/a where "
              "the rule does not apply")
        for path in paths:
            checked += 1
            try:
                result = check_cell(kit, path)
            except CheckError as error:
                print(f"FAIL {kit_name} {path.stem}: {error}")
                failed += 1
                continue
            figures = "  ".join(f"{rule} {figure(rule, result.figures[rule])}" for rule in rule_names(kit))
            print(f"{'FAIL' if result.failures else 'pass'} {kit_name} {path.stem}  {figures}")
            for message in result.failures:
                print(f"FAIL {kit_name} {path.stem}: {message}")
            if result.failures:
                failed += 1
    print(f"SG13G2 rules: {checked} checked, {failed} failed")
    return 1 if failed or not checked else 0


if __name__ == "__main__":
    sys.exit(main())
