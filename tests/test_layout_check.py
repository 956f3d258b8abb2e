import dataclasses
from pathlib import Path

import gdstk
import numpy as np
import pytest

from divvy_cells.build import build
from divvy_cells.checks.layout import CheckError, Raster, check_cell, gap, main
from divvy_cells.guard import ring_width
from divvy_cells.kit import KITS, load_kit
from divvy_cells.primitives import cell_names, make

SIDES = ("bottom", "top", "left", "right")
MIRRORS = [f"simple_mirror_{p}_{s}" for p in "np" for s in "sml"]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("cells")
    for kit_name in KITS:
        build(kit_name, cell_names() + list(load_kit(kit_name).blocks), out)
    return out


def gds(built, kit, cell):
    return built / kit.name / "gds" / f"{cell}.gds"


def ring_box(kit, path):
    """Outer box of the tap ring and its width, in nm."""
    number, datatype = kit.layer("tap")
    library = gdstk.read_gds(str(path))
    boxes = [p.bounding_box() for p in library.top_level()[0].polygons
             if (p.layer, p.datatype) == (number, datatype)]
    x0 = min(b[0][0] for b in boxes)
    y0 = min(b[0][1] for b in boxes)
    x1 = max(b[1][0] for b in boxes)
    y1 = max(b[1][1] for b in boxes)
    polarity = Path(path).stem.split("_")[-2]
    return [round(v * 1000) for v in (x0, y0, x1, y1)], ring_width(kit, polarity)


def side_box(outer, width, side):
    x0, y0, x1, y1 = outer
    return {
        "bottom": (x0, y0, x1, y0 + width),
        "top": (x0, y1 - width, x1, y1),
        "left": (x0, y0, x0 + width, y1),
        "right": (x1 - width, y0, x1, y1),
    }[side]


def grow(box, by):
    return (box[0] - by, box[1] - by, box[2] + by, box[3] + by)


def mutate(kit, source, target, cuts=(), adds=()):
    """Copy a cell, cutting each (layer, box) out of that layer and adding each (layer, box); boxes in nm."""
    library = gdstk.read_gds(str(source))
    cell = library.top_level()[0]
    for layer, box in cuts:
        number, datatype = kit.layer(layer)
        hole = gdstk.rectangle((box[0] / 1000, box[1] / 1000), (box[2] / 1000, box[3] / 1000))
        keep = []
        for polygon in list(cell.polygons):
            if (polygon.layer, polygon.datatype) != (number, datatype):
                continue
            cell.remove(polygon)
            keep += gdstk.boolean(polygon, hole, "not", layer=number, datatype=datatype)
        cell.add(*keep)
    for layer, box in adds:
        number, datatype = kit.layer(layer)
        cell.add(gdstk.rectangle((box[0] / 1000, box[1] / 1000), (box[2] / 1000, box[3] / 1000),
                                 layer=number, datatype=datatype))
    library.write_gds(str(target))
    return target


def ring_layers(kit, polarity):
    layers = ["tap", "cont", "met1"] + (list(kit.local) if kit.local else [])
    implant = "pplus" if polarity == "n" else "nplus"
    return layers + ([implant] if implant in kit.layers else [])


def implant_reach(kit):
    return kit.rule("implant_tap_enc")


def cut_side(kit, built, tmp_path, cell, side, layers):
    source = gds(built, kit, cell)
    outer, width = ring_box(kit, source)
    box = side_box(outer, width, side)
    cuts = [(layer, grow(box, implant_reach(kit)) if layer in ("pplus", "nplus") else box) for layer in layers]
    return check_cell(kit, mutate(kit, source, tmp_path / f"{cell}.gds", cuts))


def said(failures, words):
    return any(words in message for message in failures)


@pytest.mark.parametrize("cell", cell_names())
def test_clean_cell_passes(kit, built, cell):
    assert check_cell(kit, gds(built, kit, cell)) == []


@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("cell", ["guard_ring_n_m", "guard_ring_p_m", "simple_mirror_n_m", "simple_mirror_p_s"])
def test_ring_side_deleted_on_every_layer_fails(kit, built, tmp_path, cell, side):
    polarity = cell.split("_")[-2]
    failures = cut_side(kit, built, tmp_path, cell, side, ring_layers(kit, polarity))
    assert said(failures, "not inside a closed ring of tap diffusion")


@pytest.mark.parametrize("cell", ["guard_ring_p_m", "guard_ring_n_s", "simple_mirror_p_l"])
def test_ring_tap_alone_deleted_on_one_side_fails(kit, built, tmp_path, cell):
    failures = cut_side(kit, built, tmp_path, cell, "left", ["tap"])
    assert said(failures, "not inside a closed ring of tap diffusion")


@pytest.mark.parametrize("cell", ["simple_mirror_n_m", "guard_ring_n_l"])
def test_ring_implant_deleted_on_one_side_of_an_n_cell_fails(kit, built, tmp_path, cell):
    failures = cut_side(kit, built, tmp_path, cell, "right", ["pplus"])
    assert said(failures, "lacks the p-type body implant")


def test_ring_implant_deleted_on_one_side_of_a_p_cell_fails(built, tmp_path):
    kit = load_kit("sky130")
    failures = cut_side(kit, built, tmp_path, "guard_ring_p_m", "top", ["nplus"])
    assert said(failures, "lacks the n-type body implant")


@pytest.mark.parametrize("cell", ["guard_ring_p_m", "simple_mirror_p_m"])
def test_opposite_implant_on_a_p_cell_ring_fails(kit, built, tmp_path, cell):
    source = gds(built, kit, cell)
    outer, width = ring_box(kit, source)
    box = grow(side_box(outer, width, "bottom"), implant_reach(kit))
    failures = check_cell(kit, mutate(kit, source, tmp_path / f"{cell}.gds", adds=[("pplus", box)]))
    assert said(failures, "carries the opposite implant")


def one_step_gap(kit, built, tmp_path, cell, side, layer):
    source = gds(built, kit, cell)
    outer, width = ring_box(kit, source)
    x0, y0, x1, y1 = side_box(outer, width, side)
    step = kit.grid
    if side in ("left", "right"):
        middle = (y0 + y1) // 2 // step * step
        box = (x0 - step, middle, x1 + step, middle + step)
    else:
        middle = (x0 + x1) // 2 // step * step
        box = (middle, y0 - step, middle + step, y1 + step)
    return check_cell(kit, mutate(kit, source, tmp_path / f"{cell}.gds", [(layer, box)]))


@pytest.mark.parametrize("side", ["left", "top"])
@pytest.mark.parametrize("cell", ["guard_ring_n_m", "simple_mirror_p_m"])
def test_one_step_gap_in_the_tap_fails(kit, built, tmp_path, cell, side):
    failures = one_step_gap(kit, built, tmp_path, cell, side, "tap")
    assert said(failures, "not inside a closed ring of tap diffusion")


@pytest.mark.parametrize("side", ["right", "bottom"])
@pytest.mark.parametrize("cell", ["guard_ring_p_s", "simple_mirror_n_m"])
def test_one_step_gap_in_metal_1_fails(kit, built, tmp_path, cell, side):
    failures = one_step_gap(kit, built, tmp_path, cell, side, "met1")
    assert said(failures, "gap on met1")


def test_one_step_gap_in_local_interconnect_fails(built, tmp_path):
    failures = one_step_gap(load_kit("sky130"), built, tmp_path, "guard_ring_n_m", "left", "li")
    assert said(failures, "gap on li")


def test_one_step_gap_in_the_implant_fails(built, tmp_path):
    kit = load_kit("sky130")
    source = gds(built, kit, "guard_ring_n_m")
    outer, width = ring_box(kit, source)
    x0, y0, x1, y1 = grow(side_box(outer, width, "left"), implant_reach(kit))
    middle = (y0 + y1) // 2 // kit.grid * kit.grid
    cut = ("pplus", (x0 - kit.grid, middle, x1 + kit.grid, middle + kit.grid))
    failures = check_cell(kit, mutate(kit, source, tmp_path / "cell.gds", [cut]))
    assert said(failures, "lacks the p-type body implant")
    assert said(failures, "gap on pplus")


def ring_cuts_on(kit, path, box):
    number, datatype = kit.layer("cont")
    library = gdstk.read_gds(str(path))
    found = []
    for polygon in library.top_level()[0].polygons:
        (a, b), (c, d) = polygon.bounding_box()
        cut = tuple(round(v * 1000) for v in (a, b, c, d))
        if (polygon.layer, polygon.datatype) == (number, datatype) and \
                box[0] <= cut[0] and cut[2] <= box[2] and box[1] <= cut[1] and cut[3] <= box[3]:
            found.append(cut)
    return sorted(found)


@pytest.mark.parametrize("cell", ["guard_ring_n_l", "simple_mirror_p_m"])
def test_one_missing_ring_contact_fails(kit, built, tmp_path, cell):
    source = gds(built, kit, cell)
    outer, width = ring_box(kit, source)
    cuts = ring_cuts_on(kit, source, side_box(outer, width, "bottom"))
    assert len(cuts) >= 3
    middle = cuts[len(cuts) // 2]
    failures = check_cell(kit, mutate(kit, source, tmp_path / f"{cell}.gds", [("cont", grow(middle, kit.grid))]))
    assert said(failures, "gap on cont")


def end_gates(kit, path):
    """The poly shapes of the leftmost and of the rightmost gate finger."""
    number, datatype = kit.layer("poly")
    library = gdstk.read_gds(str(path))
    polys = [p for p in library.top_level()[0].polygons if (p.layer, p.datatype) == (number, datatype)]
    lefts = sorted({round(p.bounding_box()[0][0] * 1000) for p in polys})
    return lefts[0], lefts[-1]


def drop_end_finger(kit, built, tmp_path, cell, end):
    source = gds(built, kit, cell)
    first, last = end_gates(kit, source)
    x = first if end == "first" else last
    length = make(kit, cell).length
    outer, width = ring_box(kit, source)
    margin = kit.rule("poly_space") // 2
    box = (x - margin, outer[1] + width, x + length + margin, outer[3] - width)
    cuts = [("poly", box)]
    return check_cell(kit, mutate(kit, source, tmp_path / f"{cell}.gds", cuts))


@pytest.mark.parametrize("end", ["first", "last"])
@pytest.mark.parametrize("cell", MIRRORS)
def test_missing_end_dummy_fails(kit, built, tmp_path, cell, end):
    failures = drop_end_finger(kit, built, tmp_path, cell, end)
    assert said(failures, f"its {end} finger")
    assert said(failures, "is not a tied dummy")
    other = "last" if end == "first" else "first"
    assert not said(failures, f"its {other} finger")


def undummied(kit, cell):
    """The cell drawn with every dummy left out of its rows."""
    primitive = make(kit, cell)
    rows = [[[finger for finger in segment if not finger.dummy] for segment in segments]
            for segments in primitive.fingers_resolved()]
    primitive.fingers_resolved = lambda: rows
    return primitive.layout()


@pytest.mark.parametrize("cell", ["simple_mirror_n_m", "simple_mirror_p_l"])
def test_two_device_row_without_dummies_fails(kit, tmp_path, cell):
    canvas = undummied(kit, cell)
    path = tmp_path / f"{cell}.gds"
    canvas.write_gds(path)
    failures = check_cell(kit, path)
    assert said(failures, "first finger")
    assert said(failures, "last finger")


@pytest.mark.parametrize("size", ["s", "m", "l"])
@pytest.mark.parametrize("polarity", ["n", "p"])
def test_lone_device_without_dummies_passes(kit, built, polarity, size):
    cell = f"guard_ring_{polarity}_{size}"
    rows = make(kit, cell).fingers_resolved()
    assert not any(finger.dummy for segments in rows for segment in segments for finger in segment)
    assert check_cell(kit, gds(built, kit, cell)) == []


def test_gate_without_any_ring_fails(kit, built, tmp_path):
    source = gds(built, kit, "guard_ring_n_m")
    outer, width = ring_box(kit, source)
    cuts = [(layer, grow(side_box(outer, width, side), implant_reach(kit)))
            for side in SIDES for layer in ring_layers(kit, "n")]
    failures = check_cell(kit, mutate(kit, source, tmp_path / "cell.gds", cuts))
    assert said(failures, "not inside a closed ring of tap diffusion")


def test_missing_file_fails(kit, tmp_path):
    with pytest.raises(CheckError, match="missing"):
        check_cell(kit, tmp_path / "absent.gds")


def test_unreadable_gds_fails(kit, tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a stream file at all")
    with pytest.raises(CheckError, match="cannot be read"):
        check_cell(kit, path)


def test_empty_cell_fails(kit, tmp_path):
    library = gdstk.Library()
    library.new_cell("empty")
    path = tmp_path / "empty.gds"
    library.write_gds(str(path))
    with pytest.raises(CheckError, match="empty"):
        check_cell(kit, path)


def test_cell_without_a_gate_fails(kit, built, tmp_path):
    source = gds(built, kit, "guard_ring_n_m")
    outer, _ = ring_box(kit, source)
    path = mutate(kit, source, tmp_path / "cell.gds", [("poly", grow(outer, 5000))])
    with pytest.raises(CheckError, match="no gate"):
        check_cell(kit, path)


def test_unknown_kit_fails(built, capsys):
    assert main(["--kit", "nokit", "--build", str(built)]) == 1
    assert "unknown kit 'nokit'" in capsys.readouterr().out


def test_command_passes_clean_cells_and_fails_a_missing_one(built, tmp_path, capsys):
    assert main(["--kit", "sky130", "--build", str(built)]) == 0
    printed = capsys.readouterr().out
    assert f"{len(cell_names()) + 1} passed, 0 failed" in printed
    assert "pass sky130 fdccii" in printed
    assert main(["--kit", "sg13g2", "--build", str(built), "--cell", "guard_ring_n_q"]) == 1
    assert "is missing" in capsys.readouterr().out


def test_command_with_no_cell_fails(tmp_path, capsys):
    assert main(["--kit", "sky130", str(tmp_path / "none.gds")]) == 1
    assert "missing" in capsys.readouterr().out


def test_missing_ring_mcon_fails(built, tmp_path):
    kit = load_kit("sky130")
    source = gds(built, kit, "guard_ring_p_l")
    outer, width = ring_box(kit, source)
    failures = check_cell(kit, mutate(kit, source, tmp_path / "cell.gds",
                                      [("mcon", side_box(outer, width, "right"))]))
    assert said(failures, "gap on mcon")


@pytest.mark.parametrize("end", [0, -1])
def test_end_dummy_with_its_gate_on_another_net_fails(kit, tmp_path, end):
    primitive = make(kit, "simple_mirror_n_m")
    ((segment,),) = primitive.fingers_resolved()
    segment = list(segment)
    dummy = segment[end]
    segment[end] = dataclasses.replace(dummy, gate="VSS")
    primitive.fingers_resolved = lambda: [[segment]]
    path = tmp_path / "cell.gds"
    primitive.layout().write_gds(path)
    failures = check_cell(kit, path)
    assert said(failures, "first finger" if end == 0 else "last finger")
    assert len(failures) == 1


@pytest.mark.xfail(strict=True, reason="miss:layout-check:corner-cut in signoff/pending")
@pytest.mark.parametrize("kit_name, cell", [("sky130", "guard_ring_p_m"), ("sg13g2", "simple_mirror_n_m")])
def test_missing_corner_cut_fails(built, tmp_path, kit_name, cell):
    kit = load_kit(kit_name)
    source = gds(built, kit, cell)
    outer, width = ring_box(kit, source)
    corner = ring_cuts_on(kit, source, side_box(outer, width, "bottom"))[0]
    failures = check_cell(kit, mutate(kit, source, tmp_path / f"{cell}.gds", [("cont", grow(corner, kit.grid))]))
    assert said(failures, "gap on cont")


@pytest.mark.parametrize("first, second, expected", [
    ((0, 0, 170, 170), (340, 0, 510, 170), 170),
    ((0, 0, 170, 170), (0, 400, 170, 570), 230),
    ((0, 0, 170, 170), (300, 500, 470, 670), 130 + 330),
    ((0, 0, 170, 170), (100, 100, 270, 270), 0),
])
def test_cut_gap_is_measured_along_x_then_y_in_either_order(first, second, expected):
    assert gap(first, second) == expected
    assert gap(second, first) == expected


def test_raster_fills_a_bent_polygon_by_its_own_edges():
    bent = np.array([[0, 0], [300, 0], [300, 100], [100, 100], [100, 300], [0, 300]])
    square = np.array([[200, 200], [205, 200], [205, 205], [200, 205]])
    raster = Raster([[bent], [square]])
    mask = raster.mask([bent])
    areas = np.outer(np.diff(raster.xs), np.diff(raster.ys))
    assert areas[mask].sum() == 300 * 100 + 100 * 200
    assert mask[raster.cell_at(50, 250)]
    assert not mask[raster.cell_at(200, 200)]
    assert raster.mask([square]).sum() == 1


@pytest.mark.parametrize("polarity", ["n", "p"])
def test_lone_row_in_a_ring_of_its_own_is_not_banded_with_the_mirror(kit, built, polarity):
    # the load row of the IAFCCM lies beside the mirror row, but in another ring
    assert check_cell(kit, gds(built, kit, f"iafccm_{polarity}_m")) == []


def test_rows_of_one_ring_still_band_across_a_break(tmp_path):
    kit = load_kit("sky130")
    primitive = make(kit, "cascode_mirror_n_m")
    rows = primitive.fingers_resolved()
    rows[1] = [[finger for finger in segment if not finger.dummy] for segment in rows[1]]
    primitive.fingers_resolved = lambda: rows
    path = tmp_path / "cell.gds"
    primitive.layout().write_gds(path)
    failures = check_cell(kit, path)
    assert said(failures, "holds 2 devices and its first finger (gate VCASC)")
    assert not said(failures, "gate IN")
