import json
import subprocess

import pytest

from divvy_cells import build
from divvy_cells.kit import KitError, load_kit
from divvy_cells.primitives import PRIMITIVES, SizeError, cell_names, make, sized, sizes_of

# a size in no table, legal on both kits and in both polarities
LEGAL = {"w": 3000, "l": 800, "fingers": 4, "casc_l": 600, "reg_w": 6000, "reg_l": 800, "load_w": 1500,
         "load_l": 1000, "load_fingers": 3}

# one size of each primitive on each kit, each polarity on one kit or the other
NUMERIC = {
    "sky130": ["simple_mirror_n_w3000l800f6", "guard_ring_p_w2500l1500f3", "array_id_n_w2000l1200f6",
               "array_cc_p_w1500l700f6", "diff_pair_n_w4000l600f4", "cascode_mirror_p_w3000l1500f6cl600",
               "iafccm_n_w3000l1500f6cl700rw12000rl1000lw1500ll1500lf3"],
    "sg13g2": ["simple_mirror_p_w4000l700f6", "guard_ring_n_w1500l600f5", "array_id_p_w2500l1000f6",
               "array_cc_n_w2000l500f6", "diff_pair_p_w3500l900f6", "cascode_mirror_n_w2500l1200f4cl450",
               "iafccm_p_w4000l1500f4cl800rw12000rl800lw1500ll1200lf5"],
}
SIGNOFF_KITS = {"sky130": "sky130", "sg13g2": "ihp-sg13g2"}
EVEN = [kind for kind in PRIMITIVES if kind != "guard_ring"]
OTHER = {"n": "p", "p": "n"}


def size_of(kind, **changes):
    return {key: value for key, value in {**LEGAL, **changes}.items() if key in PRIMITIVES[kind].keys}


# names and numbers

@pytest.mark.parametrize("kind", PRIMITIVES)
def test_name_and_numbers_round_trip(kit, kind):
    size = size_of(kind)
    primitive = sized(kit, kind, "n", **size)
    assert primitive.entry == size
    again = make(kit, primitive.name)
    assert again.name == primitive.name and again.entry == size
    assert PRIMITIVES[kind].parse("n", primitive.size) == size
    assert primitive.layout().boundary[2] > 0


def test_name_spells_every_key_in_order():
    assert sized("sky130", "simple_mirror", "n", w=3000, l=800, fingers=6).name == "simple_mirror_n_w3000l800f6"
    name = sized("sg13g2", "iafccm", "p", **size_of("iafccm")).name
    assert name == "iafccm_p_w3000l800f4cl600rw6000rl800lw1500ll1000lf3"


def test_numeric_cells_join_no_list():
    assert all(cell.rsplit("_", 1)[1] in sizes_of(*cell.rsplit("_", 2)[:2]) for cell in cell_names())
    assert not any(cell in cell_names() for cells in NUMERIC.values() for cell in cells)


def test_numbers_of_a_table_size_draw_the_table_cell():
    kit = load_kit("sky130")
    table = make(kit, "simple_mirror_n_m")
    numeric = sized(kit, "simple_mirror", "n", **table.entry)
    assert numeric.name == "simple_mirror_n_w5000l1000f2"
    assert numeric.netlist().instances == table.netlist().instances
    shapes = lambda canvas: {layer: sorted(canvas.boxes(layer)) for layer in canvas.drawn()}
    assert shapes(numeric.layout()) == shapes(table.layout())


# the kit's rules

@pytest.mark.parametrize("polarity", ["n", "p"])
@pytest.mark.parametrize("kind", PRIMITIVES)
def test_length_one_step_short_is_refused(kit, kind, polarity):
    least = kit.rule("gate_length_min", polarity)
    sized(kit, kind, polarity, **size_of(kind, l=least))
    words = rf"gate length l {least - kit.grid} nm is under gate_length_min \({least} nm\)"
    with pytest.raises(SizeError, match=words):
        sized(kit, kind, polarity, **size_of(kind, l=least - kit.grid))


@pytest.mark.parametrize("polarity", ["n", "p"])
@pytest.mark.parametrize("kind", PRIMITIVES)
def test_width_one_step_narrow_is_refused(kit, kind, polarity):
    least = kit.rule("gate_width_min", polarity)
    sized(kit, kind, polarity, **size_of(kind, w=least, reg_w=least))
    words = rf"finger width w {least - kit.grid} nm is under gate_width_min \({least} nm\)"
    with pytest.raises(SizeError, match=words):
        sized(kit, kind, polarity, **size_of(kind, w=least - kit.grid, reg_w=least))


def test_refusal_through_the_name(kit):
    least = kit.rule("gate_length_min", "n")
    name = f"simple_mirror_n_w3000l{least - kit.grid}f6"
    with pytest.raises(SizeError, match=rf"{name}: gate length l .* under gate_length_min \({least} nm\)"):
        make(kit, name)


@pytest.mark.parametrize("polarity", ["n", "p"])
@pytest.mark.parametrize("key, rule, side", [
    ("casc_l", "gate_length_min", "same"), ("reg_l", "gate_length_min", "same"), ("reg_w", "gate_width_min", "same"),
    ("load_l", "gate_length_min", "other"), ("load_w", "gate_width_min", "other"),
])
def test_other_sizes_one_step_under_are_refused(kit, polarity, key, rule, side):
    kind = "iafccm" if key != "casc_l" else "cascode_mirror"
    least = kit.rule(rule, polarity if side == "same" else OTHER[polarity])
    sized(kit, kind, polarity, **size_of(kind, **{key: least}))
    with pytest.raises(SizeError, match=rf"{key} {least - kit.grid} nm .*under {rule} \({least} nm\)"):
        sized(kit, kind, polarity, **size_of(kind, **{key: least - kit.grid}))


@pytest.mark.parametrize("kind", EVEN)
def test_odd_fingers_are_refused_where_a_row_pairs_them(kind):
    with pytest.raises(SizeError, match=r"fingers must be even and at least 2, the next legal count is 6"):
        sized("sky130", kind, "n", **size_of(kind, fingers=5))
    with pytest.raises(SizeError, match=r"the next legal count is 2"):
        make(load_kit("sg13g2"), f"{kind}_p_{PRIMITIVES[kind].size_name(size_of(kind, fingers=1))}")


def test_odd_fingers_are_drawn_where_a_row_takes_them():
    assert sized("sky130", "guard_ring", "n", **size_of("guard_ring", fingers=3)).netlist().instances
    load = [i for i in sized("sg13g2", "iafccm", "p", **size_of("iafccm", load_fingers=5)).netlist().instances
            if i.name[0] in "LM"]
    assert len(load) == 10


@pytest.mark.parametrize("key", ["w", "l", "casc_l"])
def test_value_off_the_grid_is_refused(kit, key):
    value = LEGAL[key] + 3
    low = value // kit.grid * kit.grid
    with pytest.raises(SizeError, match=rf"{key} {value} nm is off the {kit.grid} nm grid \(grid; nearest {low} and "
                                        rf"{low + kit.grid} nm\)"):
        sized(kit, "cascode_mirror", "n", **size_of("cascode_mirror", **{key: value}))


def test_regulating_width_that_splits_off_the_grid_is_refused(kit):
    # 6005 nm in fingers no wider than 3000 nm is three fingers, and 6015 nm is the next that splits
    with pytest.raises(SizeError, match=r"reg_w 6005 nm does not split into 3 fingers .*next legal reg_w is 6015 nm"):
        sized(kit, "iafccm", "n", **size_of("iafccm", reg_w=6005))


# garbled sizes

@pytest.mark.parametrize("name, words", [
    ("simple_mirror_n_w3000l800", "lacks 'fingers'"),
    ("simple_mirror_n_w3000w3000l800f6", "'w' is given twice"),
    ("simple_mirror_n_w3000l800f6x2", "no size key 'x'"),
    ("cascode_mirror_n_w3000l800f4cl600rw6000", "no size key 'rw'"),
    ("simple_mirror_n_l800w3000f6", "is spelled simple_mirror_n_w3000l800f6"),
    ("simple_mirror_n_w03000l800f6", "is spelled simple_mirror_n_w3000l800f6"),
    ("simple_mirror_n_w3000l800f0", r"fingers = 0 is not an integer above zero"),
    ("simple_mirror_n_w3000l800f", "not letters each followed by digits"),
    ("simple_mirror_n_w3000l800f6.5", "not letters each followed by digits"),
    ("simple_mirror_n_W3000L800F6", "not letters each followed by digits"),
    ("simple_mirror_n_w-3000l800f6", "not letters each followed by digits"),
])
def test_garbled_name_is_refused(name, words):
    with pytest.raises(SizeError, match=words):
        make(load_kit("sky130"), name)


@pytest.mark.parametrize("name", ["", "simple_mirror_n_", "simple_mirror_n_wlf", "simple_mirror_x_w3000l800f6",
                                  "mirror_n_w3000l800f6", "w3000l800f6"])
def test_name_of_no_cell_is_refused(name):
    with pytest.raises(KeyError, match="no cell"):
        make(load_kit("sky130"), name)


@pytest.mark.parametrize("changes, words", [
    ({"w": 3000.0}, r"w = 3000.0 is not an integer above zero \(in nm\)"),
    ({"w": "3000"}, r"w = '3000' is not an integer above zero"),
    ({"fingers": True}, r"fingers = True is not an integer above zero \(a count\)"),
    ({"l": -800}, r"l = -800 is not an integer above zero"),
    ({"width": 3000}, "no size key 'width'"),
])
def test_garbled_numbers_are_refused(changes, words):
    with pytest.raises(SizeError, match=words):
        sized("sky130", "simple_mirror", "n", **{**size_of("simple_mirror"), **changes})


def test_no_numbers_are_refused():
    with pytest.raises(SizeError, match="lacks 'w'"):
        sized("sky130", "simple_mirror", "n")


def test_unknown_primitive_and_kit_are_refused():
    with pytest.raises(KeyError, match="no primitive 'mirror'"):
        sized("sky130", "mirror", "n", **size_of("simple_mirror"))
    with pytest.raises(KitError):
        sized("nokit", "simple_mirror", "n", **size_of("simple_mirror"))


# the build command

def test_build_command_takes_a_numeric_name(tmp_path):
    assert build.main(["--kit", "sg13g2", "--cell", "guard_ring_n_w1500l600f5", "--out", str(tmp_path)]) == 0
    for view, suffix in (("gds", "gds"), ("spice", "spice"), ("lef", "lef"), ("cdl", "cdl")):
        assert (tmp_path / "sg13g2" / view / f"guard_ring_n_w1500l600f5.{suffix}").is_file()
    spice = (tmp_path / "sg13g2" / "spice" / "guard_ring_n_w1500l600f5.spice").read_text()
    assert ".subckt guard_ring_n_w1500l600f5 " in spice


def test_build_command_refuses_with_the_rule(tmp_path, capsys):
    assert build.main(["--kit", "sky130", "--cell", "simple_mirror_n_w3000l490f6", "--out", str(tmp_path)]) == 1
    assert "gate length l 490 nm is under gate_length_min (500 nm)" in capsys.readouterr().err
    assert not list(tmp_path.rglob("simple_mirror_n_w3000l490f6.*"))


# sign-off of one numeric cell of each primitive

@pytest.mark.parametrize("kit_name", NUMERIC)
def test_numeric_cells_pass_drc_and_lvs(tmp_path, kit_name):
    cells = NUMERIC[kit_name]
    assert build.main(["--kit", kit_name, *(f"--cell={cell}" for cell in cells), "--out", str(tmp_path / "build")]) == 0
    listed = ", ".join(f'"{cell}"' for cell in cells)
    config = tmp_path / f"numeric_{kit_name}.toml"
    config.write_text(f'kind = "analog"\nkit = "{SIGNOFF_KITS[kit_name]}"\n\n[library]\ncells = [{listed}]\n'
                      f'layout = "build/{kit_name}/gds/{{cell}}.gds"\n'
                      f'schematic = "build/{kit_name}/spice/{{cell}}.spice"\n'
                      f'lef = ["build/{kit_name}/lef/{{cell}}.lef"]\n')
    done = subprocess.run(["signoff", "run", config.name, "--only", "drc,lvs", "-j", "3"], cwd=tmp_path,
                          capture_output=True, text=True)
    output = done.stdout + done.stderr
    assert done.returncode == 0, output[-4000:]
    assert done.stdout.strip().splitlines()[-1].startswith("SIGNOFF PARTIAL"), output[-4000:]
    report = json.loads((tmp_path / "build" / "signoff" / f"numeric_{kit_name}" / "report.json").read_text())
    assert report["verdict"] == "PARTIAL"
    for check in ("drc", "lvs"):
        items = report["checks"][check]["items"]
        assert report["checks"][check]["status"] == "pass", items
        assert [item for item in items if item["status"] != "pass"] == []
        assert sorted(item["name"] for item in items) == sorted(cells)
