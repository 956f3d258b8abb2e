import pytest

from divvy_cells.kit import load_kit
from divvy_cells.draw import touches
from divvy_cells.route import Pin, Plane, RouteError, Router


@pytest.fixture(scope="module")
def sky130():
    return load_kit("sky130")


@pytest.fixture
def router(sky130):
    return Router(sky130, 0, 0, 40000)


def track(net, box=(0, 0, 4000, 300), instance="xa", port="D"):
    return Pin(instance, port, net, "met2", box)


def shifted(shapes, layer, dx, dy):
    return [(name, (box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy)) if name.startswith(layer) else (name, box)
            for name, box in shapes]


def inside(inner, outer, along_x, along_y):
    return (inner[0] - outer[0] >= along_x and outer[2] - inner[2] >= along_x
            and inner[1] - outer[1] >= along_y and outer[3] - inner[3] >= along_y)


def landing_faults(kit, pin, shapes):
    """What is wrong with a via2 landing: a cut short of enclosure, or metal 2 that misses the pin."""
    rule = kit.rule
    metal2 = [box for layer, box in shapes if layer == "met2"]
    metal3 = [box for layer, box in shapes if layer == "met3"]
    cuts = [box for layer, box in shapes if layer == "via2"]
    faults = []
    if not cuts:
        faults.append("no via2 cut")
    for cut in cuts:
        if not any(inside(cut, pad, rule("met2_via2_enc_end"), rule("met2_via2_enc")) for pad in metal2):
            faults.append(f"cut {cut} short of metal 2 enclosure")
        if not any(inside(cut, pad, rule("met3_via2_enc"), rule("met3_via2_enc")) for pad in metal3):
            faults.append(f"cut {cut} short of metal 3 enclosure")

    # metal 2 joined to the pin box, directly or through other metal 2
    joined = [pin.box]
    rest = list(metal2)
    while True:
        reached = [box for box in rest if any(touches(box, other) for other in joined)]
        if not reached:
            break
        joined += reached
        rest = [box for box in rest if box not in reached]
    if rest:
        faults.append(f"metal 2 {rest} not joined to the pin")
    return faults


# one track, one net

@pytest.mark.parametrize("layer", ["met3", "met4"])
def test_plane_refuses_a_second_net_on_one_track(sky130, layer):
    plane = Plane(layer, sky130.rule(f"{layer}_space"))
    plane.add((0, 0, 10000, 300), "A")
    over = (4000, 100, 6000, 400)
    assert plane.clash(over, "B") == ((0, 0, 10000, 300), "A")
    assert plane.clash(over, "A") is None


def test_router_clear_refuses_a_second_net_on_metal_4(router):
    router.block("met4", (0, 0, 10000, 300), "A")
    over = [("met4", (4000, 100, 6000, 400))]
    assert router.clear(over, "B", []) is None
    assert router.clear(over, "A", []) == []


# metal 3 spacing

@pytest.mark.parametrize("axis", ["x", "y"])
def test_metal3_spacing_at_the_rule_and_one_step_inside(sky130, axis):
    space, grid = sky130.rule("met3_space"), sky130.grid
    plane = Plane("met3", space)

    # the first shape ends short of a bucket edge so that the query crosses it
    plane.add((4000, 4000, 4995, 4995), "A")

    def other(gap):
        if axis == "x":
            return (4995 + gap, 4000, 6000 + gap, 4995)
        return (4000, 4995 + gap, 4995, 6000 + gap)

    assert plane.clash(other(space), "B") is None
    assert plane.clash(other(space - grid), "B") is not None


@pytest.mark.parametrize("step, refused", [(210, True), (215, False)])
def test_metal3_spacing_is_euclidean_at_a_corner(sky130, step, refused):
    plane = Plane("met3", sky130.rule("met3_space"))
    plane.add((0, 0, 1000, 1000), "A")
    corner = (1000 + step, 1000 + step, 2000, 2000)
    assert (plane.clash(corner, "B") is not None) == refused


# via2 landings

@pytest.mark.parametrize("x", [2000, 5000, -1200])
def test_landing_is_enclosed_and_joins_its_pin(sky130, router, x):
    pin = track("A")
    _, shapes = router.landing_shapes(pin, x)
    assert landing_faults(sky130, pin, shapes) == []


def test_landing_check_catches_a_cut_off_its_pad(sky130, router):
    pin = track("A")
    _, shapes = router.landing_shapes(pin, 5000)
    faults = landing_faults(sky130, pin, shifted(shapes, "via2", sky130.grid, 0))
    assert any("metal 2 enclosure" in fault for fault in faults)
    faults = landing_faults(sky130, pin, shifted(shapes, "via2", 0, sky130.grid))
    assert any("metal 2 enclosure" in fault for fault in faults)


def test_landing_check_catches_metal2_away_from_its_pin(sky130, router):
    pin = track("A")
    _, shapes = router.landing_shapes(pin, 5000)
    moved = shifted(shifted(shifted(shapes, "met2", 0, 1000), "via2", 0, 1000), "met3", 0, 1000)
    assert [fault for fault in landing_faults(sky130, pin, moved) if "not joined" in fault]
    assert not [fault for fault in landing_faults(sky130, pin, moved) if "enclosure" in fault]


# nets with too few pins

def test_net_with_one_pin_is_refused(router):
    pin = track("A")
    with pytest.raises(RouteError, match="two pins"):
        router.route("A", [pin], 3000)
    with pytest.raises(RouteError, match="two pins"):
        router.route("A", [pin, pin], 3000)


def test_pins_of_another_net_are_refused(router):
    pins = [track("B", (0, 2000, 4000, 2300), "xa"), track("B", (0, 6000, 4000, 6300), "xb")]
    with pytest.raises(RouteError, match="is on B, not A"):
        router.route("A", pins, 3000)


# wide lines: the kit's wide-line space beside a shape wider than the rule's width, in both orders

@pytest.fixture(scope="module")
def sg13g2():
    return load_kit("sg13g2")


def wide_plane(kit):
    return Plane("met3", kit.rule("met3_space"), [(w["width"], w["space"]) for w in kit.wide_rules("met3")])


@pytest.mark.parametrize("wide_first", [True, False])
@pytest.mark.parametrize("gap, refused", [(235, True), (240, False)])
def test_space_beside_a_wide_line(sg13g2, wide_first, gap, refused):
    plane = wide_plane(sg13g2)
    wide = (0, 0, 1000, 20000)
    narrow = (1000 + gap, 0, 1200 + gap, 20000)
    first, second = (wide, narrow) if wide_first else (narrow, wide)
    plane.add(first, "A")
    assert (plane.clash(second, "B") is not None) == refused


@pytest.mark.parametrize("width, refused", [(390, False), (395, True)])
def test_wide_space_starts_past_the_rule_width(sg13g2, width, refused):
    plane = wide_plane(sg13g2)
    plane.add((0, 0, width, 20000), "A")
    assert (plane.clash((width + 220, 0, width + 420, 20000), "B") is not None) == refused


def test_kit_without_wide_rules_keeps_its_plain_space(sky130):
    plane = wide_plane(sky130)
    plane.add((0, 0, 1000, 20000), "A")
    assert plane.clash((1300, 0, 1600, 20000), "B") is None
    assert plane.clash((1295, 0, 1600, 20000), "B") is not None


# a landing on a ring's metal 1 side stands alone on metal 2, so it takes the kit's least area

@pytest.mark.parametrize("name", ["sky130", "sg13g2"])
def test_metal1_landing_pad_has_the_least_metal2_area(name):
    kit = load_kit(name)
    router = Router(kit, 0, 0, 40000)
    pin = Pin("xa", "VSS", "VSS", "met1", (0, 0, 20000, 2 * kit.rule("met1_via1_enc") + kit.rule("via1_size")))
    _, shapes = router.landing_shapes(pin, 10000)
    pads = [box for layer, box in shapes if layer == "met2"]
    assert len(pads) == 1
    x0, y0, x1, y1 = pads[0]
    assert (x1 - x0) * (y1 - y0) >= kit.rule("met2_area")
    if name == "sg13g2":
        # grown along the side to just the least area; the SKY130 pad holds it without growing
        assert (x1 - x0 - 2 * kit.grid) * (y1 - y0) < kit.rule("met2_area")


# a track with no column of the pitch over it lands at its ends, off the pitch

def test_short_track_off_the_column_pitch_lands_at_its_end(sky130, router):
    x0 = router.column_x(3) + 100
    width = router.column_pitch - 300
    pins = [track("A", (x0, 2000, x0 + width, 2300), "xa"), track("A", (x0, 9000, x0 + width, 9300), "xb")]
    assert router.landings(pins[0], 0) == []
    ends = router.landings(pins[0], 0, ends=True)
    assert ends and all(x0 <= end.x <= x0 + width for end in ends)
    routes = router.route("A", pins, 0)
    assert [landing.x for route in routes for landing in route.landings] == [ends[0].x] * 2
    for route in routes:
        for landing in route.landings:
            assert landing_faults(sky130, landing.pin, landing.shapes) == []
