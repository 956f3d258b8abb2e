from fractions import Fraction
from pathlib import Path

import pytest

from divvy_cells.arrays import Row, common_centroid, draw_rows, interdigitated
from divvy_cells.draw import Canvas
from divvy_cells.kit import load_kit
from divvy_cells.primitives import SizeError, cell_names, load_sizes, make
from divvy_cells.primitives.arrays import ArrayCc
from divvy_cells.row import RowError
from divvy_cells.views import spice

CASES = Path(__file__).parent / "cases"
MATCHED = [c for c in cell_names() if c.startswith(("array_id", "array_cc", "diff_pair"))]
TWO_ROWS = [c for c in MATCHED if not c.startswith("array_id")]


def centroid(canvas, device):
    """Mean gate centre of one device's fingers in the drawn cell, as exact fractions of a nm."""
    boxes = [box for name, box in canvas.gates if name == device]
    assert boxes, f"no finger of device {device}"
    x = sum(Fraction(b[0] + b[2], 2) for b in boxes) / len(boxes)
    y = sum(Fraction(b[1] + b[3], 2) for b in boxes) / len(boxes)
    return x, y


@pytest.mark.parametrize("cell", TWO_ROWS)
def test_two_row_cells_are_common_centroid_in_x_and_y(kit, cell):
    canvas = make(kit, cell).layout()
    assert centroid(canvas, "A") == centroid(canvas, "B")


@pytest.mark.parametrize("cell", [c for c in MATCHED if c.startswith("array_id")])
def test_interdigitated_cells_share_a_centroid_in_x(kit, cell):
    canvas = make(kit, cell).layout()
    assert centroid(canvas, "A")[0] == centroid(canvas, "B")[0]


def drawn_with(rows):
    pair = make(load_kit("sky130"), "diff_pair_n_m")
    pair.rows = lambda: [Row(pair.width, pair.length, pattern) for pattern in rows]
    return pair.layout()


def test_centroid_tells_a_pair_off_centre_along_the_rows():
    canvas = drawn_with(["dAABBd", "dAABBd"])
    assert centroid(canvas, "A")[0] < centroid(canvas, "B")[0]
    assert centroid(canvas, "A")[1] == centroid(canvas, "B")[1]


def test_centroid_tells_a_pair_off_centre_across_the_rows():
    canvas = drawn_with(["dABAAd", "dBABBd"])
    assert centroid(canvas, "A")[0] == centroid(canvas, "B")[0]
    assert centroid(canvas, "A")[1] < centroid(canvas, "B")[1]


@pytest.mark.parametrize("cell", MATCHED)
def test_every_row_holds_as_many_a_as_b_fingers(kit, cell):
    for segments in make(kit, cell).fingers_resolved():
        fingers = [finger.device for segment in segments for finger in segment]
        assert fingers.count("A") == fingers.count("B") > 0


@pytest.mark.parametrize("cell", MATCHED)
def test_every_row_ends_in_a_tied_dummy_at_both_sides(kit, cell):
    for segments in make(kit, cell).fingers_resolved():
        for segment in segments:
            for end in (segment[0], segment[-1]):
                assert end.dummy and end.left == end.right == end.gate


@pytest.mark.parametrize("kind", ["array_id", "array_cc", "diff_pair"])
def test_odd_finger_count_is_refused(kit, kind):
    sizes = load_sizes()
    sizes[kind]["n"][kit.name]["m"]["fingers"] = 3
    primitive = make(kit, f"{kind}_n_m").__class__(kit, "n", "m", sizes)
    with pytest.raises(SizeError, match="even number of fingers a device, not 3"):
        primitive.fingers_resolved()
    with pytest.raises(SizeError, match="even number of fingers"):
        primitive.layout()


@pytest.mark.parametrize("fingers", [0, 1, 3, 5])
def test_patterns_refuse_odd_counts(fingers):
    with pytest.raises(RowError, match="even number"):
        interdigitated(fingers)
    with pytest.raises(RowError, match="even number"):
        common_centroid(fingers)


def test_patterns_by_hand():
    assert interdigitated(2) == "dABBAd"
    assert interdigitated(4) == "dABBAABBAd"
    assert common_centroid(2) == ["dABd", "dBAd"]
    assert common_centroid(4) == ["dABBAd", "dBAABd"]
    assert common_centroid(6) == ["dABBAABd", "dBAABBAd"]


def test_array_cc_has_no_single_pattern():
    primitive = ArrayCc(load_kit("sky130"), "n", "m")
    with pytest.raises(SizeError, match="two rows"):
        primitive.pattern()


def test_diff_pair_spice_view_matches_the_expected_file():
    kit = load_kit("sky130")
    text = spice.render(kit, make(kit, "diff_pair_n_m"))
    assert text == (CASES / "diff_pair_n_m.sky130.spice").read_text()


@pytest.mark.parametrize("polarity, body", [("n", "VSS"), ("p", "WELL")])
def test_pair_body_is_the_substrate_or_its_own_well(kit, polarity, body):
    pair = make(kit, f"diff_pair_{polarity}_m")
    assert pair.ports() == ["INP", "INN", "DP", "DN", "TAIL", body]
    assert {instance.body for instance in pair.netlist().instances} == {body}
    assert any(pin[0] == body for pin in pair.layout().pins)


@pytest.mark.parametrize("cell", TWO_ROWS)
def test_each_net_in_both_rows_has_one_spine_under_its_tracks(kit, cell):
    primitive = make(kit, cell)
    rows = [(row.width, row.length, segments)
            for row, segments in zip(primitive.rows(), primitive.fingers_resolved())]
    stack = draw_rows(Canvas(kit, cell), kit, primitive.polarity, rows, primitive.track_order(), [primitive.body])
    shared = {net for net, tracks in stack.tracks.items() if len(tracks) > 1} - {primitive.body}
    assert shared and set(stack.spines) == shared
    for net, spine in stack.spines.items():
        for track in stack.tracks[net]:
            assert track[0] <= spine[0] and spine[2] <= track[2]
            assert spine[1] <= track[1] and track[3] <= spine[3]
