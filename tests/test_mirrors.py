from fractions import Fraction
from pathlib import Path

import pytest

from divvy_cells.kit import load_kit
from divvy_cells.primitives import SizeError, load_sizes, make
from divvy_cells.primitives.mirrors import Iafccm
from divvy_cells.views import spice

CASES = Path(__file__).parent / "cases"
CELLS = [f"{kind}_{polarity}_{size}" for kind in ("cascode_mirror", "iafccm")
         for polarity in "np" for size in "sml"]


def centre_x(canvas, device):
    boxes = [box for name, box in canvas.gates if name == device]
    assert boxes, f"no finger of device {device}"
    return sum(Fraction(b[0] + b[2], 2) for b in boxes) / len(boxes)


def test_iafccm_spice_view_matches_the_expected_file():
    kit = load_kit("sky130")
    text = spice.render(kit, make(kit, "iafccm_n_m"))
    assert text == (CASES / "iafccm_n_m.sky130.spice").read_text()


@pytest.mark.parametrize("cell", CELLS)
def test_mirror_and_cascode_pairs_share_a_centre_along_their_rows(kit, cell):
    canvas = make(kit, cell).layout()
    assert centre_x(canvas, "A") == centre_x(canvas, "B")
    assert centre_x(canvas, "C") == centre_x(canvas, "E")


@pytest.mark.parametrize("cell", CELLS)
def test_every_row_of_two_devices_ends_in_tied_dummies(kit, cell):
    for segments in make(kit, cell).fingers_resolved():
        devices = {finger.device for segment in segments for finger in segment if not finger.dummy}
        for segment in segments:
            ends = (segment[0], segment[-1])
            if len(devices) > 1:
                assert all(end.dummy and end.left == end.right == end.gate for end in ends)
            else:
                assert not any(finger.dummy for finger in segment)


@pytest.mark.parametrize("polarity", ["n", "p"])
def test_iafccm_holds_its_amplifier_and_load_in_rings_of_their_own(kit, polarity):
    cell = make(kit, f"iafccm_{polarity}_m")
    groups = cell.groups()
    other = "p" if polarity == "n" else "n"
    assert [group.polarity for group in groups] == [polarity, polarity, other]
    assert [group.body for group in groups] == [cell.body, cell.body, kit.polarity(other, "body")]
    models = {instance.name[:1]: instance.model for instance in cell.netlist().instances}
    assert models["R"] == kit.device(polarity) and models["L"] == kit.device(other)


def test_regulating_w_is_split_into_fingers_no_wider_than_the_mirror():
    kit = load_kit("sky130")
    cell = make(kit, "iafccm_p_m")
    real = [i for i in cell.netlist().instances if i.name.startswith("R")]
    assert sum(i.width for i in real) == cell.entry["reg_w"] == 40000
    assert all(i.width <= cell.width for i in real)


@pytest.mark.parametrize("polarity", ["n", "p"])
def test_regulating_w_at_the_kit_minimum_gives_one_narrow_finger(kit, polarity):
    sizes = load_sizes()
    sizes["iafccm"][polarity][kit.name]["m"]["reg_w"] = kit.rule("gate_width_min")
    cell = Iafccm(kit, polarity, "m", sizes)
    real = [i for i in cell.netlist().instances if i.name.startswith("R")]
    assert [i.width for i in real] == [kit.rule("gate_width_min")]
    assert cell.layout().boundary[2] > 0


def test_regulating_w_off_the_finger_grid_is_refused():
    kit = load_kit("sky130")
    sizes = load_sizes()
    sizes["iafccm"]["n"]["sky130"]["m"]["reg_w"] = 10010
    with pytest.raises(SizeError, match="does not split into 3 fingers"):
        Iafccm(kit, "n", "m", sizes)


def test_regulating_w_under_the_kit_minimum_is_refused():
    kit = load_kit("sky130")
    sizes = load_sizes()
    sizes["iafccm"]["n"]["sky130"]["m"]["reg_w"] = kit.rule("gate_width_min") - kit.grid
    with pytest.raises(SizeError, match="gate_width_min"):
        Iafccm(kit, "n", "m", sizes)


def test_missing_regulating_entry_is_named():
    kit = load_kit("sky130")
    sizes = load_sizes()
    del sizes["iafccm"]["n"]["sky130"]["m"]["load_w"]
    with pytest.raises(SizeError, match="lacks 'load_w'"):
        Iafccm(kit, "n", "m", sizes)


@pytest.mark.parametrize("kind", ["cascode_mirror", "iafccm"])
def test_large_size_has_four_times_the_gate_area(kit, kind):
    for polarity in "np":
        m, l = (make(kit, f"{kind}_{polarity}_{size}") for size in "ml")
        assert l.width * l.length * l.fingers >= 4 * m.width * m.length * m.fingers
