from functools import cache

import pytest

from divvy_cells.blocks import fdccii
from divvy_cells.blocks.fdccii import FloorplanError, check_tables
from divvy_cells.kit import load_kit
from divvy_cells.primitives import make

ESTIMATE_LIMIT = 18000
AREA_LIMIT = 22500
ROUTED = ("met2", "met3", "met4")


@pytest.fixture(scope="module")
def sky130():
    return load_kit("sky130")


@pytest.fixture(scope="module", params=["sky130", "sg13g2"])
def drawn(request):
    kit = load_kit(request.param)
    block, canvas = fdccii.layout(kit)
    return block, canvas


@pytest.fixture(scope="module")
def ports_of(sky130):
    return cache(lambda cell: make(sky130, cell).ports())


def area(box):
    return (box[2] - box[0]) * (box[3] - box[1]) / 1e6


def under(value, limit):
    return value < limit


def wire_lengths(shapes, net):
    lengths = dict.fromkeys(ROUTED, 0)
    for layer, (x0, y0, x1, y1), owner in shapes:
        if owner == net and layer in lengths:
            lengths[layer] += max(x1 - x0, y1 - y0)
    return lengths


def asymmetries(shapes, grid):
    found = []
    for net, (image, _) in fdccii.HALF_NETS.items():
        mine, theirs = wire_lengths(shapes, net), wire_lengths(shapes, image)
        found += [(net, layer, mine[layer], theirs[layer]) for layer in ROUTED
                  if abs(mine[layer] - theirs[layer]) > grid]
    return found


def unlanded(table, junctions):
    signal = [pin for pin, net in table.items() if net not in fdccii.SUPPLIES and pin not in junctions]
    body = [pin for pin in table if pin.split(".")[1] in fdccii.BODY_PORTS and pin not in junctions]
    return signal + body


def without(rows, instance):
    return [[[name for name in slot if name != instance] for slot in row] for row in rows]


# floorplan and net tables

def test_tables_as_they_stand_pass(ports_of):
    table = check_tables(ports_of)
    assert table["xpair_p2.INP"] == "Y3"
    assert table["xpair_n2.INP"] == "Y4"
    assert table["xout_n.S"] == "VDD"


def test_instance_in_the_net_table_but_not_placed_is_refused(monkeypatch, ports_of):
    monkeypatch.setattr(fdccii, "ROWS", without(fdccii.ROWS, "xtail_p"))
    with pytest.raises(FloorplanError, match="lacks .*xtail_p"):
        check_tables(ports_of)


def test_missing_instance_is_named_alone(monkeypatch, ports_of):
    monkeypatch.setattr(fdccii, "CENTRE", [level for level in fdccii.CENTRE if level != ["xsink_x"]])
    with pytest.raises(FloorplanError, match=r"lacks \['xsink_x'\] and"):
        check_tables(ports_of)


def test_net_naming_an_instance_with_no_cell_is_refused(monkeypatch, ports_of):
    monkeypatch.setitem(fdccii.CROSSING_NETS, "KP", ["xsink_x.DA", "xcasc_sink_p.S", "xghost.D"])
    with pytest.raises(FloorplanError, match="names xghost, which the floorplan lacks"):
        check_tables(ports_of)


def test_placed_instance_with_no_cell_is_refused(monkeypatch, ports_of):
    monkeypatch.setattr(fdccii, "ROWS", fdccii.ROWS + [[["xspare_p"]]])
    with pytest.raises(FloorplanError, match=r"places \['xspare_p'\]"):
        check_tables(ports_of)


def test_placed_instance_on_no_net_is_refused(monkeypatch, ports_of):
    monkeypatch.setattr(fdccii, "ROWS", fdccii.ROWS + [[["xspare_p"]]])
    monkeypatch.setitem(fdccii.HALF_CELLS, "xspare_p", "guard_ring_n_m")
    with pytest.raises(FloorplanError, match="xspare_p.D is on no net"):
        check_tables(ports_of)


def test_port_the_cell_lacks_is_refused(monkeypatch, ports_of):
    monkeypatch.setitem(fdccii.HALF_NETS, "TP1", ("TN1", ["xtail_p.DA", "xpair_p1.TAIL", "xtail_p.DC"]))
    with pytest.raises(FloorplanError, match="names xtail_p.DC, which array_cc_n_tail lacks"):
        check_tables(ports_of)


def test_net_with_one_pin_and_no_block_pin_is_refused(monkeypatch, ports_of):
    monkeypatch.delitem(fdccii.EDGE, "Y3")
    with pytest.raises(FloorplanError, match="net Y3 has one pin"):
        check_tables(ports_of)


# the drawn block

def test_mirrored_half_matches_in_wire_length(drawn):
    block, _ = drawn
    assert asymmetries(block.router.drawn, block.kit.grid) == []


def test_length_check_catches_a_dropped_shape(drawn):
    block, _ = drawn
    shapes = list(block.router.drawn)
    shapes.remove(next(shape for shape in shapes if shape[2] == "GP" and shape[0] in ROUTED))
    assert [found[0] for found in asymmetries(shapes, block.kit.grid)] == ["GP"]


def test_drawn_area_is_under_its_limit(drawn):
    _, canvas = drawn
    assert under(area(canvas.boundary), AREA_LIMIT)


@pytest.mark.parametrize("name", [
    "sky130",
    pytest.param("sg13g2", marks=pytest.mark.xfail(strict=True, reason=(
        "miss: the SG13G2 estimate is 19,404 um2, over the 18,000 um2 at which the plan gives the largest "
        "cells sizes of their own; its widest row is the bottom row of cascodes, load, series PMOS and NMOS "
        "and output cascode, which such sizes would not narrow")))])
def test_estimate_is_under_the_plans_threshold(name):
    assert under(fdccii.estimate(load_kit(name)), ESTIMATE_LIMIT)


def test_area_check_refuses_just_past_each_limit():
    assert not under(ESTIMATE_LIMIT, ESTIMATE_LIMIT)
    assert not under(area((0, 0, 150000, 150005)), AREA_LIMIT)
    assert under(area((0, 0, 150000, 149995)), AREA_LIMIT)


def test_every_pin_is_landed(drawn):
    block, _ = drawn
    junctions = block.router.junctions
    assert unlanded(block.table, junctions) == []
    assert {name.rstrip("'") for name in junctions} <= set(block.table)


def body_pins_landed_once(block):
    body = [name for name in block.table if name.split(".")[1] in fdccii.BODY_PORTS]
    return sorted(name for name in body if name + "'" not in block.router.junctions)


def test_mirrored_body_pins_land_as_often_as_their_images(drawn):
    block, _ = drawn
    once = set(body_pins_landed_once(block))
    for instance in fdccii.HALF_CELLS:
        for port in fdccii.BODY_PORTS:
            name = f"{instance}.{port}"
            if name in block.table:
                assert (name in once) == (f"{fdccii.partner(instance)}.{port}" in once)


@pytest.mark.xfail(strict=True, reason="miss: 42 of the 54 body pins land at one end of their track, because "
                   "the router takes a second landing only where the track that it chose for the net's trunk "
                   "leaves room at the other end; each cell still ties its ring to that track on both sides")
def test_every_body_pin_lands_at_both_ends(drawn):
    block, _ = drawn
    assert body_pins_landed_once(block) == []


def test_landing_check_catches_a_missing_pin(drawn):
    block, _ = drawn
    junctions = dict(block.router.junctions)
    del junctions["xpair_p2.INP"]
    del junctions["xcasc_out_n.VDD"]
    assert unlanded(block.table, junctions) == ["xpair_p2.INP", "xcasc_out_n.VDD"]


def test_floorplan_extent_against_a_hand_count(sky130):
    # every cell 1 um square: the XP half's widest row has five slots, the centre column's widest
    # level two cells, and the centre column's ten levels stand taller than the six rows
    sizes = {cell: (1000, 1000) for cell in set(fdccii.cells().values())}
    _, centre, extent = fdccii.floorplan(sizes, sky130)
    row_gap, gap = 2000, 3400
    inner = centre - (2 * 1000 + gap) // 2 - gap
    left = inner - 5 * 1000 - 4 * gap
    top = 10 * 1000 + 9 * row_gap
    assert extent == (left, 0, 2 * centre - left, top)
    assert (extent[2] - extent[0]) * extent[3] / 1e6 == pytest.approx(49.4 * 28.0)
