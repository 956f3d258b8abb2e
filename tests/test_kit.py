import pytest

from divvy_cells.blocks import fdccii
from divvy_cells.checks import ihp_rules
from divvy_cells.checks.layout import check_cell
from divvy_cells.kit import KIT_DIR, Kit, KitError, load_kit
from divvy_cells.primitives import cell_names, make
from divvy_cells.route import Pin, Router


def test_both_kits_load(kit):
    assert kit.grid == 5
    assert kit.rule("gate_length_min", "n") > 0
    assert kit.rule("gate_length_min", "p") > 0


def test_unknown_kit_is_refused():
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        load_kit("nokit")


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(KitError, match="missing"):
        load_kit("nokit", tmp_path / "nokit.toml")


def test_garbled_file_is_refused(tmp_path):
    path = tmp_path / "nokit.toml"
    path.write_text('name = "nokit"\n[rules\ngate_length_min = 500\n')
    with pytest.raises(KitError, match="cannot be read"):
        load_kit("nokit", path)


def variant(tmp_path, *edits):
    """A copy of the SKY130 kit file under the name nokit, with text replaced."""
    text = (KIT_DIR / "sky130.toml").read_text().replace('name = "sky130"', 'name = "nokit"')
    for old, new in edits:
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / "nokit.toml"
    path.write_text(text)
    return path


def test_file_for_another_kit_is_refused(tmp_path):
    path = variant(tmp_path, ('name = "nokit"', 'name = "sky130"'))
    with pytest.raises(KitError, match="is for 'sky130'"):
        load_kit("nokit", path)


def test_copy_under_its_own_name_loads(tmp_path):
    assert load_kit("nokit", variant(tmp_path)).name == "nokit"


def test_rule_off_the_grid_is_refused(tmp_path):
    with pytest.raises(KitError, match="poly_space"):
        load_kit("nokit", variant(tmp_path, ("poly_space = 210", "poly_space = 212")))


def test_missing_layer_is_refused(tmp_path):
    with pytest.raises(KitError, match="poly"):
        load_kit("nokit", variant(tmp_path, ("\npoly = [66, 20]", "")))


def test_missing_rule_is_named(tmp_path):
    kit = load_kit("nokit", variant(tmp_path, ("\npoly_space = 210", "")))
    with pytest.raises(KitError, match="no rule 'poly_space'"):
        kit.rule("poly_space")


def test_polarity_table_is_read_first(tmp_path):
    kit = load_kit("nokit", variant(tmp_path, ("tap_diff_space = 370", "tap_diff_space = 375")))
    assert kit.rule("tap_diff_space", "n") == 375
    assert kit.rule("tap_diff_space", "p") == 270
    assert kit.rule("poly_space", "n") == kit.rule("poly_space") == 210


def test_polarity_rule_without_a_polarity_is_refused(kit):
    with pytest.raises(KitError, match="per polarity"):
        kit.rule("gate_length_min")


def test_rule_missing_from_one_polarity_is_named(tmp_path):
    kit = load_kit("nokit", variant(tmp_path, ("polycont_tap_space = 190 ", "polycont_tap_spaces = 190 ")))
    with pytest.raises(KitError, match="no rule 'polycont_tap_space'"):
        kit.rule("polycont_tap_space", "p")


def test_polarity_rule_off_the_grid_is_refused(tmp_path):
    with pytest.raises(KitError, match="tap_diff_space' of nmos"):
        load_kit("nokit", variant(tmp_path, ("tap_diff_space = 370", "tap_diff_space = 372")))


def test_misspelt_marker_layer_is_refused(tmp_path):
    with pytest.raises(KitError, match="names layer 'hvntn'"):
        load_kit("nokit", variant(tmp_path, ('markers = ["hvntm"]', 'markers = ["hvntn"]')))


def test_misspelt_stack_layer_is_refused(tmp_path):
    with pytest.raises(KitError, match="names layer 'lil'"):
        load_kit("nokit", variant(tmp_path, ('local = ["li", "mcon"]', 'local = ["lil", "mcon"]')))


def test_unknown_polarity_key_is_refused(tmp_path):
    with pytest.raises(KitError, match="unknown keys implants"):
        load_kit("nokit", variant(tmp_path, ('implant = "nplus"', 'implant = "nplus"\nimplants = "x"')))


def test_missing_polarity_table_is_refused(tmp_path):
    with pytest.raises(KitError, match=r"lacks \[polarity.pmos\]"):
        load_kit("nokit", variant(tmp_path, ("[polarity.pmos]", "[polarity.pmoss]")))


def test_every_rule_of_the_kit_file_is_read(kit, monkeypatch, tmp_path):
    read = set()
    lookup = Kit.rule

    def recording(self, name, polarity=None):
        read.add(name)
        return lookup(self, name, polarity)

    monkeypatch.setattr(Kit, "rule", recording)
    for cell in cell_names():
        primitive = make(kit, cell)
        canvas = primitive.layout()
        primitive.netlist()
    path = tmp_path / "cell.gds"
    canvas.write_gds(path)
    assert check_cell(kit, path) == []

    # the block's router reads the rules of the layers above the cells
    router = Router(kit, 0, 0, 100000)
    ring = (0, 0, 20000, kit.rule("met1_via1_enc") * 2 + kit.rule("via1_size"))
    assert router.landing_shapes(Pin("x", "VSS", "VSS", "met1", ring), 10000) is not None

    # the floorplan of a block laid out on the kit reads the well spacing
    for _ in kit.blocks:
        assert fdccii.gaps(kit)[0] > 0

    # the SG13G2 rule script reads the latch-up reach
    if kit.name == ihp_rules.KIT:
        ihp_rules.check_cell(kit, path)
    names = set(kit.rules) | {name for table in kit.polarity_rules.values() for name in table}
    assert sorted(names - read) == []


@pytest.mark.parametrize("table", [
    '[lvs]\ndeck = "a/run_lvs.py"\n',
    '[lvs]\ndeck = "a/run_lvs.py"\noptions = "--top_lvl_pins"\n',
    '[lvs]\ndeck = "a/run_lvs.py"\noptions = []\nmode = "flat"\n',
    '[lvs]\ndeck = "a/run_lvs.py"\noptions = []\n',
    '[lvs]\ndeck = "a/run_lvs.py"\noptions = []\nblock_options = "--run_mode=deep"\n',
    '[cdl]\nprefix = "M"\nvalue_style = "nm"\n',
    '[cdl]\nprefix = "M"\n',
])
def test_garbled_deck_or_cdl_table_is_refused(tmp_path, table):
    path = variant(tmp_path)
    path.write_text(path.read_text() + "\n" + table)
    with pytest.raises(KitError, match=r"\[lvs\]|\[cdl\]"):
        load_kit("nokit", path)


def test_deck_and_cdl_tables_load(tmp_path):
    path = variant(tmp_path)
    path.write_text(path.read_text() + '\n[lvs]\ndeck = "a/run_lvs.py"\noptions = ["--top_lvl_pins"]\n'
                    'block_options = ["--run_mode=deep"]\n'
                    '\n[cdl]\nprefix = "M"\nvalue_style = "u"\n')
    kit = load_kit("nokit", path)
    assert kit.lvs["options"] == ["--top_lvl_pins"] and kit.cdl["prefix"] == "M"


WIDE = '[[wide]]\nrule = "Mn.e"\nlayers = ["met3", "met4"]\nwidth = 390\nrun = 1000\nspace = 240\n'


def test_wide_rules_load_by_layer(tmp_path):
    path = variant(tmp_path)
    path.write_text(path.read_text() + "\n" + WIDE)
    kit = load_kit("nokit", path)
    assert [rule["space"] for rule in kit.wide_rules("met3")] == [240]
    assert kit.wide_rules("met2") == []


@pytest.mark.parametrize("old, new", [
    ("space = 240", "space = 242"),
    ("space = 240", "space = 0"),
    ('["met3", "met4"]', '["met3", "met9"]'),
    ("run = 1000\n", ""),
    ("run = 1000", "run = 1000\nruns = 2"),
    ("width = 390", 'width = "390"'),
])
def test_garbled_wide_rule_is_refused(tmp_path, old, new):
    path = variant(tmp_path)
    path.write_text(path.read_text() + "\n" + WIDE.replace(old, new))
    with pytest.raises(KitError, match=r"\[\[wide\]\]"):
        load_kit("nokit", path)


def test_resistances_of_both_kits_load(kit):
    for layer in ("met1", "met2", "met3", "met4", "via1", "via2", "via3"):
        assert kit.resistance(layer) > 0
    with pytest.raises(KitError, match="no resistance for 'met9'"):
        kit.resistance("met9")


def test_least_positive_resistance_loads(tmp_path):
    kit = load_kit("nokit", variant(tmp_path, ("met3 = 0.047 ", "met3 = 1e-9 ")))
    assert kit.resistance("met3") == 1e-9


@pytest.mark.parametrize("old, new, says", [
    ("met3 = 0.047 ", "", r"\[resistance\] lacks 'met3'"),
    ("via2 = 3.41 ", "", r"\[resistance\] lacks 'via2'"),
    ("[resistance]", "[resistances]", r"lacks \[resistance\]"),
    ("met3 = 0.047 ", 'met3 = "0.047" ', "met3 = '0.047' is not a positive"),
    ("met3 = 0.047 ", "met3 = 0 ", "met3 = 0 is not a positive"),
    ("met3 = 0.047 ", "met3 = -0.047 ", "met3 = -0.047 is not a positive"),
    ("met3 = 0.047 ", "met3 = nan ", "met3 = nan is not a positive"),
    ("met3 = 0.047 ", "met3 = true ", "met3 = True is not a positive"),
    ("met4 = 0.047 ", "met4 = 0.047\nmet9 = 0.047 ", "names layer 'met9'"),
])
def test_missing_or_garbled_resistance_is_refused(tmp_path, old, new, says):
    with pytest.raises(KitError, match=says):
        load_kit("nokit", variant(tmp_path, (old, new)))
