import datetime
import json
from dataclasses import replace
from pathlib import Path

import gdstk
import pytest

from divvy_cells.checks.geometry import (
    RENEW, GeometryError, boundary, check_digests, digest, gds_pin_failures, load_digests, main, pin_failures,
    read_cell, write_cell,
)
from divvy_cells.kit import KITS, load_kit
from divvy_cells.primitives import cell_names

REFERENCE = Path(__file__).parent / "cases" / "geometry_digests.json"
CELLS = cell_names()
PROBE = CELLS[0]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("geometry")
    cells = {}
    for kit_name in KITS:
        kit = load_kit(kit_name)
        for cell in CELLS:
            canvas, path = write_cell(kit, cell, folder)
            cells[kit_name, cell] = (canvas, path, read_cell(path))
    return cells


@pytest.fixture(scope="module")
def digests(built):
    table = {}
    for (kit_name, cell), (_, _, shapes) in built.items():
        table.setdefault(kit_name, {})[cell] = digest(shapes)
    return table


def shifted(box, dx, dy=0):
    return (box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy)


def rewrite(source, target, change=None):
    """Write the cell again with gdstk, in reverse order and another timestamp, after change(polygons, labels)."""
    library = gdstk.read_gds(str(source))
    (top,) = library.top_level()
    polygons = top.polygons[::-1]
    labels = top.labels[::-1]
    if change:
        change(polygons, labels)
    copy = gdstk.Library(library.name, unit=library.unit, precision=library.precision)
    copy.new_cell(top.name).add(*polygons, *labels)
    copy.write_gds(str(target), timestamp=datetime.datetime(2001, 2, 3))
    return read_cell(target)


# every cell on both kits

@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("kit_name", KITS)
def test_reported_pins_are_on_grid_and_inside_the_boundary(built, kit_name, cell):
    canvas, _, _ = built[kit_name, cell]
    assert canvas.pins
    assert pin_failures(load_kit(kit_name), canvas.pins, canvas.boundary) == []


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("kit_name", KITS)
def test_written_pins_and_labels_match_the_reported_pins(built, kit_name, cell):
    canvas, _, shapes = built[kit_name, cell]
    kit = load_kit(kit_name)
    assert boundary(kit, shapes) == canvas.boundary
    assert gds_pin_failures(kit, shapes, canvas.pins) == []


def test_geometry_matches_the_reference_digests(digests):
    assert check_digests(load_digests(REFERENCE), digests) == len(KITS) * len(CELLS)


# reported pins past each limit

def test_pin_moved_by_one_grid_step_stays_on_grid_and_by_one_nm_does_not(kit, built):
    canvas, _, _ = built[kit.name, PROBE]
    net, metal, box = canvas.pins[0]
    assert pin_failures(kit, [(net, metal, shifted(box, kit.grid, kit.grid))], canvas.boundary) == []
    off = shifted(box, kit.grid // 5)
    assert pin_failures(kit, [(net, metal, off)], canvas.boundary) == [
        f"pin {net} on {metal} at {off} is off the 5 nm grid"]


@pytest.mark.parametrize("side", ["left", "bottom", "right", "top"])
def test_pin_on_the_boundary_edge_passes_and_one_grid_step_past_fails(kit, built, side):
    canvas, _, _ = built[kit.name, PROBE]
    net, metal, box = canvas.pins[0]
    outline = canvas.boundary
    width = box[2] - box[0]
    height = box[3] - box[1]
    flush, past = {
        "left": ((0, box[1], width, box[3]), (-kit.grid, 0)),
        "bottom": ((box[0], 0, box[2], height), (0, -kit.grid)),
        "right": ((outline[2] - width, box[1], outline[2], box[3]), (kit.grid, 0)),
        "top": ((box[0], outline[3] - height, box[2], outline[3]), (0, kit.grid)),
    }[side]
    assert pin_failures(kit, [(net, metal, flush)], outline) == []
    outside = shifted(flush, *past)
    assert pin_failures(kit, [(net, metal, outside)], outline) == [
        f"pin {net} on {metal} at {outside} is not inside the boundary {outline}"]


def test_empty_pin_box_fails(kit, built):
    canvas, _, _ = built[kit.name, PROBE]
    net, metal, box = canvas.pins[0]
    empty = (box[0], box[1], box[0], box[3])
    assert pin_failures(kit, [(net, metal, empty)], canvas.boundary) == [f"pin {net} on {metal} at {empty} is empty"]


# written pins and labels

def test_written_pin_moved_off_grid_fails(kit, built, tmp_path):
    canvas, path, _ = built[kit.name, PROBE]
    net, metal, box = canvas.pins[0]
    layer = kit.layer(f"{metal}_pin")

    def nudge(polygons, labels):
        (pin,) = [p for p in polygons if (p.layer, p.datatype) == layer and tuple(p.bounding_box()[0]) ==
                  pytest.approx((box[0] / 1000, box[1] / 1000))]
        pin.translate(kit.grid // 5 / 1000, 0)

    shapes = rewrite(path, tmp_path / "nudged.gds", nudge)
    failures = gds_pin_failures(kit, shapes, canvas.pins)
    assert f"pin box on {metal} at {shifted(box, 1)} is off the 5 nm grid" in failures
    assert any(message.startswith("pin boxes written") for message in failures)


@pytest.mark.parametrize("step, failed", [(0, False), (1, True)])
def test_label_on_its_pin_edge_passes_and_one_grid_step_past_fails(kit, built, step, failed):
    canvas, _, shapes = built[kit.name, PROBE]
    net, metal, box = canvas.pins[0]
    layer = kit.layer(f"{metal}_label")
    x = box[2] + step * kit.grid
    labels = [(*layer, net, x, label[4]) if label[:3] == (*layer, net) else label for label in shapes.labels]
    failures = gds_pin_failures(kit, replace(shapes, labels=labels), canvas.pins)
    if failed:
        assert f"label {net} at ({x}, {(box[1] + box[3]) // 2 // kit.grid * kit.grid}) lies outside every " \
               f"{metal} pin box" in failures
        assert f"{metal} pin box {box} holds labels [], not ['{net}']" in failures
    else:
        assert failures == []


def test_label_of_another_net_in_a_pin_box_fails(kit, built):
    canvas, _, shapes = built[kit.name, PROBE]
    (first, metal, box), (second, _, _) = canvas.pins[:2]
    labels = [(*label[:2], second if label[2] == first else label[2], *label[3:]) for label in shapes.labels]
    failures = gds_pin_failures(kit, replace(shapes, labels=labels), canvas.pins)
    assert f"{metal} pin box {box} holds labels ['{second}'], not ['{first}']" in failures


def test_pin_shape_that_is_not_a_rectangle_fails(kit, built):
    canvas, _, shapes = built[kit.name, PROBE]
    layer = kit.layer("met2_pin")
    corner = ((0, 0), (0, 200), (100, 200), (100, 100), (200, 100), (200, 0))
    failures = gds_pin_failures(kit, replace(shapes, polygons=shapes.polygons + [(*layer, corner)]), canvas.pins)
    assert f"pin shape on met2 at {corner} is not a rectangle" in failures


def test_cell_without_a_boundary_cannot_be_judged(kit, built):
    canvas, _, shapes = built[kit.name, PROBE]
    layer = kit.layer("boundary")
    polygons = [p for p in shapes.polygons if p[:2] != layer]
    with pytest.raises(GeometryError, match="holds 0 shapes"):
        gds_pin_failures(kit, replace(shapes, polygons=polygons), canvas.pins)


@pytest.mark.parametrize("content, words", [(None, "is missing"), (b"not a gds file", "cannot be read")])
def test_missing_or_garbled_gds_cannot_be_judged(tmp_path, content, words):
    path = tmp_path / "cell.gds"
    if content is not None:
        path.write_bytes(content)
    with pytest.raises(GeometryError, match=words):
        read_cell(path)


# digests

def test_digest_ignores_write_order_and_timestamps(kit, built, tmp_path):
    _, path, shapes = built[kit.name, PROBE]
    again = rewrite(path, tmp_path / "again.gds")
    assert (tmp_path / "again.gds").read_bytes() != path.read_bytes()
    assert again.polygons != shapes.polygons
    assert digest(again) == digest(shapes)


@pytest.mark.parametrize("what", ["polygon", "label"])
def test_one_shape_moved_by_one_grid_step_changes_the_digest(kit, built, tmp_path, what):
    _, path, shapes = built[kit.name, PROBE]

    def move(polygons, labels):
        if what == "polygon":
            polygons[0].translate(kit.grid / 1000, 0)
        else:
            x, y = labels[0].origin
            labels[0].origin = (x + kit.grid / 1000, y)

    moved = rewrite(path, tmp_path / "moved.gds", move)
    assert len(moved.polygons) == len(shapes.polygons) and len(moved.labels) == len(shapes.labels)
    assert digest(moved) != digest(shapes)


@pytest.mark.parametrize("change, words", [
    (lambda cells: cells["sky130"].pop(PROBE), f"sky130 {PROBE} has no reference digest"),
    (lambda cells: cells.pop("sg13g2"), f"sg13g2 {PROBE} has no reference digest"),
    (lambda cells: cells["sky130"].update(gone_cell_n_s="0" * 64), "sky130 gone_cell_n_s has a reference digest "
                                                                    "but is no longer a cell"),
    (lambda cells: cells["sky130"].update({PROBE: "0" * 64}), f"sky130 {PROBE} differs from its reference digest"),
])
def test_reference_that_does_not_match_fails_naming_the_renewal(digests, change, words):
    reference = json.loads(json.dumps(digests))
    assert check_digests(reference, digests) == len(KITS) * len(CELLS)
    change(reference)
    with pytest.raises(GeometryError) as error:
        check_digests(reference, digests)
    assert words in str(error.value)
    assert RENEW in str(error.value)


@pytest.mark.parametrize("text, words", [
    (None, "are missing"),
    ("{\"digests\": {", "cannot be read"),
    ("[]", "hold no table"),
    ("{\"generator\": \"x\"}", "hold no table"),
    ("{\"digests\": {\"sky130\": [\"a\"]}}", "hold no table"),
    ("{\"digests\": {\"sky130\": {\"guard_ring_n_s\": \"12ab\"}}}", "is not a sha256"),
])
def test_missing_or_garbled_reference_raises(tmp_path, text, words):
    path = tmp_path / "digests.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(GeometryError, match=words) as error:
        load_digests(path)
    assert RENEW in str(error.value)


def test_renewal_writes_the_digests_the_test_computes(digests, tmp_path):
    path = tmp_path / "digests.json"
    assert main(["--renew", str(path)]) == 0
    assert next(iter(json.loads(path.read_text()))) == "generator"
    assert load_digests(path) == digests
