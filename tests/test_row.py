import dataclasses

import pytest

from divvy_cells.row import Device, RowError, check_size, resolve

MIRROR = {"A": Device("IN", "IN", "VSS"), "B": Device("OUT", "IN", "VSS")}


def limits(kit, polarity):
    width = max(kit.rule("gate_width_min"), kit.rule("diff_width"),
                kit.rule("cont_size") + 2 * kit.rule("cont_diff_enc_end"))
    return width, kit.rule("gate_length_min", polarity)


@pytest.mark.parametrize("polarity", ["n", "p"])
def test_smallest_size_is_accepted(kit, polarity):
    width, length = limits(kit, polarity)
    check_size(kit, polarity, width, length)


@pytest.mark.parametrize("polarity", ["n", "p"])
def test_gate_length_just_short_is_refused(kit, polarity):
    width, length = limits(kit, polarity)
    with pytest.raises(RowError, match="gate_length_min"):
        check_size(kit, polarity, width, length - kit.grid)


def only(kit, rule):
    """The kit with every other width rule eased, so that the named one binds alone."""
    rules = dict(kit.rules)
    for other in ("gate_width_min", "diff_width", "cont_diff_enc", "cont_diff_enc_end"):
        if other != rule:
            rules[other] = 0
    if rule == "cont_diff_enc_end":
        rules["cont_diff_enc"] = 0
    else:
        rules["cont_size"] = kit.grid
    return dataclasses.replace(kit, rules=rules)


def narrowest(kit, rule):
    if rule == "cont_diff_enc_end":
        return kit.rule("cont_size") + 2 * kit.rule("cont_diff_enc_end")
    return kit.rule(rule)


@pytest.mark.parametrize("rule", ["gate_width_min", "diff_width", "cont_diff_enc_end"])
def test_width_just_inside_is_accepted(kit, rule):
    eased = only(kit, rule)
    check_size(eased, "n", narrowest(kit, rule), kit.rule("gate_length_min", "n"))


@pytest.mark.parametrize("rule", ["gate_width_min", "diff_width", "cont_diff_enc_end"])
def test_width_just_narrow_is_refused(kit, rule):
    eased = only(kit, rule)
    with pytest.raises(RowError, match=rule):
        check_size(eased, "n", narrowest(kit, rule) - kit.grid, kit.rule("gate_length_min", "n"))


@pytest.mark.parametrize("gate, diff, named", [(600, 400, "gate_width_min"), (400, 600, "diff_width")])
def test_the_greater_width_rule_is_named_with_its_value(kit, gate, diff, named):
    rules = {**only(kit, "gate_width_min").rules, "gate_width_min": gate, "diff_width": diff}
    two = dataclasses.replace(kit, rules=rules)
    length = kit.rule("gate_length_min", "n")
    check_size(two, "n", 600, length)
    with pytest.raises(RowError, match=rf"under {named} \(600 nm\)"):
        check_size(two, "n", 500, length)


def test_size_off_the_grid_is_refused(kit):
    width, length = limits(kit, "n")
    with pytest.raises(RowError, match="grid"):
        check_size(kit, "n", width + 2, length)


def test_mirror_row_puts_sources_at_the_ends():
    (segment,) = resolve("dAABBd", MIRROR)
    regions = [segment[0].left] + [finger.right for finger in segment]
    assert regions == ["VSS", "VSS", "IN", "VSS", "OUT", "VSS", "VSS"]
    assert [f.device for f in segment] == [None, "A", "A", "B", "B", None]


def test_dummies_are_tied_to_the_net_they_share():
    devices = {"A": Device("D", "G", "S")}
    (segment,) = resolve("dAd", devices)
    for dummy in (segment[0], segment[-1]):
        assert dummy.gate == dummy.left == dummy.right
    assert {segment[0].gate, segment[-1].gate} == {"S", "D"}


def test_lone_device_needs_no_dummies():
    devices = {"A": Device("D", "G", "S")}
    (segment,) = resolve("AA", devices)
    assert [f.device for f in segment] == ["A", "A"]
    assert [segment[0].left, segment[0].right, segment[1].right] == ["S", "D", "S"]


def test_mirror_row_ends_in_dummies_on_the_input():
    (segment,) = resolve("dABBAd", MIRROR)
    regions = [segment[0].left] + [finger.right for finger in segment]
    assert regions == ["IN", "IN", "VSS", "OUT", "VSS", "IN", "IN"]


def test_devices_that_share_no_net_get_a_break():
    devices = {"A": Device("X", "G1", "Y"), "B": Device("P", "G2", "Q")}
    segments = resolve("dAABBd", devices)
    assert len(segments) == 2
    assert [f.device for f in segments[0]] == [None, "A", "A", None]
    assert [f.device for f in segments[1]] == [None, "B", "B", None]


@pytest.mark.parametrize("pattern, words", [
    ("", "empty"),
    ("AABB", "dummy"),
    ("dAABB", "dummy"),
    ("AABBd", "dummy"),
    ("dAABBx", "names 'x'"),
    ("dAAd||dBBd", "empty segment"),
    ("dAAd", "no finger of device 'B'"),
    ("dAABBd|dd", "dummies only"),
])
def test_bad_patterns_are_refused(pattern, words):
    with pytest.raises(RowError, match=words):
        resolve(pattern, MIRROR)
