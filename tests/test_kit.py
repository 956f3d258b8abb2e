import pytest

from divvy_cells.kit import KitError, load_kit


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


def test_file_for_another_kit_is_refused(tmp_path):
    path = tmp_path / "nokit.toml"
    path.write_text(open(load_kit.__globals__["KIT_DIR"] / "sky130.toml").read())
    with pytest.raises(KitError, match="is for 'sky130'"):
        load_kit("nokit", path)


def test_rule_off_the_grid_is_refused(tmp_path):
    text = open(load_kit.__globals__["KIT_DIR"] / "sky130.toml").read()
    text = text.replace('name = "sky130"', 'name = "nokit"').replace("poly_space = 210", "poly_space = 212")
    path = tmp_path / "nokit.toml"
    path.write_text(text)
    with pytest.raises(KitError, match="poly_space"):
        load_kit("nokit", path)


def test_missing_layer_is_refused(tmp_path):
    text = open(load_kit.__globals__["KIT_DIR"] / "sky130.toml").read()
    text = text.replace('name = "sky130"', 'name = "nokit"').replace("\npoly = [66, 20]", "")
    path = tmp_path / "nokit.toml"
    path.write_text(text)
    with pytest.raises(KitError, match="poly"):
        load_kit("nokit", path)
