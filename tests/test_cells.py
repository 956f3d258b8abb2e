import hashlib
from dataclasses import replace
from pathlib import Path

import pytest

from divvy_cells import build as build_module
from divvy_cells.blocks import BLOCKS, fdccii
from divvy_cells.build import build, main
from divvy_cells.kit import load_kit
from divvy_cells.primitives import SizeError, cell_names, load_sizes, make, sizes_of
from divvy_cells.primitives.guard_ring import GuardRing
from divvy_cells.primitives.simple_mirror import SimpleMirror
from divvy_cells.row import resolve
from divvy_cells.views import spice

CASES = Path(__file__).parent / "cases"


@pytest.mark.parametrize("cell", [c for c in cell_names() if not c.startswith("guard_ring")])
def test_dummies_are_tied_in_every_matched_netlist(kit, cell):
    netlist = make(kit, cell).netlist()
    dummies = [i for i in netlist.instances if i.dummy]
    assert len(dummies) >= 2
    for dummy in dummies:
        assert dummy.drain == dummy.gate == dummy.source
    real = {(i.drain, i.source) for i in netlist.instances if not i.dummy}
    ends = {net for pair in real for net in pair}
    assert {d.gate for d in dummies} <= ends


@pytest.mark.parametrize("size", ["s", "m", "l"])
@pytest.mark.parametrize("polarity", ["n", "p"])
def test_guard_ring_cell_has_no_dummies(kit, polarity, size):
    netlist = make(kit, f"guard_ring_{polarity}_{size}").netlist()
    assert [i for i in netlist.instances if i.dummy] == []
    assert len(netlist.instances) == make(kit, f"guard_ring_{polarity}_{size}").fingers


def centroid(fingers, device):
    places = [index for index, finger in enumerate(fingers) if finger.device == device]
    return sum(places) / len(places)


@pytest.mark.parametrize("size", ["s", "m", "l"])
@pytest.mark.parametrize("polarity", ["n", "p"])
def test_mirror_row_is_common_centroid(kit, polarity, size):
    ((segment,),) = make(kit, f"simple_mirror_{polarity}_{size}").fingers_resolved()
    assert centroid(segment, "A") == centroid(segment, "B")
    assert sum(f.device == "A" for f in segment) == sum(f.device == "B" for f in segment)


def test_centroid_tells_an_unbalanced_row():
    mirror = make(load_kit("sky130"), "simple_mirror_n_m")
    devices = mirror.devices()
    (segment,) = resolve("dAABBd", devices)
    assert centroid(segment, "A") != centroid(segment, "B")


def test_spice_view_matches_the_expected_file():
    kit = load_kit("sky130")
    text = spice.render(kit, make(kit, "simple_mirror_n_m"))
    assert text == (CASES / "simple_mirror_n_m.sky130.spice").read_text()


def test_two_builds_give_the_same_gds(tmp_path, kit):
    digests = []
    for run in ("one", "two"):
        build(kit.name, ["simple_mirror_p_m"], tmp_path / run)
        gds = tmp_path / run / kit.name / "gds" / "simple_mirror_p_m.gds"
        digests.append(hashlib.sha256(gds.read_bytes()).hexdigest())
    assert digests[0] == digests[1]


def test_small_size_is_the_kit_minimum(kit):
    for cell in ("simple_mirror_n_s", "simple_mirror_p_s", "guard_ring_n_s", "guard_ring_p_s"):
        primitive = make(kit, cell)
        assert primitive.fingers == 2
        assert primitive.length == kit.rule("gate_length_min", primitive.polarity)
        assert primitive.width == kit.rule("gate_width_min")


@pytest.mark.parametrize("kind", ["simple_mirror", "guard_ring"])
@pytest.mark.parametrize("polarity", ["n", "p"])
def test_large_size_has_four_times_the_gate_area(kit, kind, polarity):
    m = make(kit, f"{kind}_{polarity}_m")
    l = make(kit, f"{kind}_{polarity}_l")
    assert l.width * l.length * l.fingers >= 4 * m.width * m.length * m.fingers


@pytest.mark.parametrize("argv, words", [
    (["--kit", "sky130", "--cell", "simple_mirror_x_m"], "no cell 'simple_mirror_x_m'"),
    (["--kit", "sky130", "--cell", "folded_mirror_n_m"], "no cell 'folded_mirror_n_m'"),
])
def test_build_refuses_an_unknown_cell(tmp_path, capsys, argv, words):
    assert main(argv + ["--out", str(tmp_path)]) == 1
    assert words in capsys.readouterr().err


def test_build_refuses_an_unknown_kit(tmp_path):
    with pytest.raises(SystemExit):
        main(["--kit", "nokit", "--out", str(tmp_path)])


def test_size_that_breaks_a_rule_is_refused(kit):
    sizes = load_sizes()
    sizes["guard_ring"]["n"][kit.name]["s"]["l"] = kit.rule("gate_length_min", "n") - kit.grid
    with pytest.raises(SizeError, match="gate_length_min"):
        GuardRing(kit, "n", "s", sizes)


def test_mirror_with_an_odd_finger_count_is_refused(kit):
    sizes = load_sizes()
    sizes["simple_mirror"]["n"][kit.name]["m"]["fingers"] = 3
    with pytest.raises(SizeError, match="even number"):
        SimpleMirror(kit, "n", "m", sizes).pattern()


@pytest.mark.parametrize("polarity, body", [("n", "VSS"), ("p", "VDD")])
def test_guard_ring_cell_holds_one_device_on_the_ring_net(kit, polarity, body):
    netlist = make(kit, f"guard_ring_{polarity}_m").netlist()
    real = [i for i in netlist.instances if not i.dummy]
    assert {(i.drain, i.gate, i.source) for i in real} == {("D", "G", "S")}
    assert {i.body for i in netlist.instances} == {body}
    assert body in netlist.ports and "S" in netlist.ports


def sizes(sky130, sg13g2):
    return {"guard_ring": {"p": {"sky130": dict.fromkeys(sky130, {}), "sg13g2": dict.fromkeys(sg13g2, {})}}}


def test_block_sizes_follow_s_m_and_l():
    table = sizes(["s", "m", "miller", "l"], ["s", "m", "miller", "l"])
    assert sizes_of("guard_ring", "p", table) == ["s", "m", "l", "miller"]


@pytest.mark.parametrize("sky130, sg13g2", [(["s", "m", "l", "miller"], ["s", "m", "l"]),
                                             (["s", "m", "l"], ["s", "m", "l", "miller"])])
def test_a_size_on_one_kit_alone_is_refused(sky130, sg13g2):
    with pytest.raises(SizeError, match="other sizes on each kit"):
        sizes_of("guard_ring", "p", sizes(sky130, sg13g2))


def test_a_missing_standard_size_is_refused():
    with pytest.raises(SizeError, match="lacks l"):
        sizes_of("guard_ring", "p", sizes(["s", "m", "miller"], ["s", "m", "miller"]))


def test_block_sizes_are_cells_and_others_are_not():
    kit = load_kit("sky130")
    assert {"array_cc_n_tail", "simple_mirror_p_load", "guard_ring_p_miller"} <= set(cell_names())
    with pytest.raises(KeyError):
        make(kit, "guard_ring_n_miller")


def test_block_is_built_with_every_view_and_its_cells(tmp_path):
    build("sg13g2", ["fdccii"], tmp_path)
    assert (tmp_path / "sg13g2" / "spice" / "fdccii.spice").read_text() == BLOCKS["fdccii"].read_text()
    for view in ("gds", "lef", "cdl"):
        names = {path.stem for path in (tmp_path / "sg13g2" / view).iterdir()}
        assert names == set(fdccii.used_cells()) | {"fdccii"}


def test_block_on_a_kit_that_does_not_lay_it_out_is_its_schematic_alone(tmp_path, monkeypatch):
    monkeypatch.setattr(build_module, "load_kit", lambda name: replace(load_kit(name), blocks=()))
    build("sg13g2", ["fdccii"], tmp_path)
    assert (tmp_path / "sg13g2" / "spice" / "fdccii.spice").read_text() == BLOCKS["fdccii"].read_text()
    assert not list((tmp_path / "sg13g2" / "gds").iterdir())
