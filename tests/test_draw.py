import pytest

from divvy_cells.draw import Canvas, DrawError


def test_rectangle_off_the_grid_is_refused(kit):
    with pytest.raises(DrawError, match="off the 5 nm grid"):
        Canvas(kit, "probe").rect("met1", 0, 0, 1002, 500)


def test_empty_rectangle_is_refused(kit):
    with pytest.raises(DrawError, match="empty"):
        Canvas(kit, "probe").rect("met1", 0, 0, 0, 500)


def test_cuts_are_centred_and_spaced(kit):
    canvas = Canvas(kit, "probe")
    cuts = canvas.cuts("cont", (0, 0, 200, 1000), 100, 100, (0, 50))
    assert [c[1] for c in cuts] == [50, 250, 450, 650, 850]
    assert all(c[0] == 50 and c[2] == 150 for c in cuts)


def test_no_room_for_a_cut_is_refused(kit):
    with pytest.raises(DrawError, match="no room"):
        Canvas(kit, "probe").cuts("cont", (0, 0, 150, 1000), 100, 100, (30, 0))


def test_cell_is_moved_to_the_origin(kit):
    canvas = Canvas(kit, "probe")
    canvas.rect("met1", -500, -200, 500, 300)
    canvas.pin("met1", "A", (-500, -200, 500, 300))
    assert canvas.finish() == (0, 0, 1000, 500)
    assert canvas.pins == [("A", "met1", (0, 0, 1000, 500))]
