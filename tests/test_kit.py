import pytest

from divvy_cells.kit import KIT_DIR, KitError, load_kit


def test_both_kits_load(kit):
    assert kit.grid == 5
    assert kit.rules["gate_length_min"] > 0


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
