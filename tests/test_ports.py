import gdstk
import pytest

from divvy_cells.build import build
from divvy_cells.checks.cli import closing
from divvy_cells.checks.ports import PortError, check_cell, main, pin_layers, spice_ports

CELL = "array_id_n_l"


@pytest.fixture
def built(kit, tmp_path):
    build(kit.name, [CELL], tmp_path)
    return tmp_path


def edit_labels(kit, root, change):
    """Rewrites the cell's GDS with its top-level labels passed through change."""
    path = root / kit.name / "gds" / f"{CELL}.gds"
    library = gdstk.read_gds(str(path))
    top = library.top_level()[0]
    labels = list(top.labels)
    top.remove(*labels)
    top.add(*change(labels))
    library.write_gds(str(path))


def on_pin_purpose(kit, label):
    return (label.layer, label.texttype) in pin_layers(kit).values()


def test_clean_cell_passes(kit, built):
    assert check_cell(kit, built, CELL) == []


def test_label_left_only_on_the_text_purpose_fails(kit, built):
    edit_labels(kit, built, lambda labels: [label for label in labels
                                            if not (label.text == "VSS" and on_pin_purpose(kit, label))])
    assert check_cell(kit, built, CELL) == ["port VSS has no label on the pin purpose"]


def test_label_off_its_pin_shape_fails(kit, built):
    def move(labels):
        for label in labels:
            if label.text == "GA" and on_pin_purpose(kit, label):
                label.origin = (-1.0, -1.0)
        return labels

    edit_labels(kit, built, move)
    failures = check_cell(kit, built, CELL)
    assert any("label GA on the" in failure and "lies on no pin shape" in failure for failure in failures)
    assert "port GA has no label on the pin purpose" in failures


def test_label_that_names_no_port_fails(kit, built):
    def rename(labels):
        for label in labels:
            if label.text == "S" and on_pin_purpose(kit, label):
                label.text = "SRC"
        return labels

    edit_labels(kit, built, rename)
    assert check_cell(kit, built, CELL) == ["port S has no label on the pin purpose",
                                            "label SRC on the pin purpose names no port of the SPICE view"]


def test_missing_views_fail(kit, built):
    (built / kit.name / "gds" / f"{CELL}.gds").unlink()
    with pytest.raises(PortError, match="missing"):
        check_cell(kit, built, CELL)
    (built / kit.name / "spice" / f"{CELL}.spice").unlink()
    with pytest.raises(PortError, match="missing"):
        check_cell(kit, built, CELL)


def test_garbled_gds_fails(kit, built):
    (built / kit.name / "gds" / f"{CELL}.gds").write_bytes(b"not a stream file")
    with pytest.raises(PortError, match="cannot be read"):
        check_cell(kit, built, CELL)


@pytest.mark.parametrize("text", ["* no subcircuit\n", ".subckt other A B\n.ends\n",
                                  ".subckt cell A\n.ends\n.subckt cell A\n.ends\n", ".subckt cell\n.ends\n",
                                  ".subckt cell w=1\n.ends\n"])
def test_garbled_spice_fails(tmp_path, text):
    path = tmp_path / "cell.spice"
    path.write_text(text)
    with pytest.raises(PortError):
        spice_ports(path, "cell")


def test_continuation_lines_are_joined(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt cell A B\n+ C VSS w=2\nM1 A B C VSS n\n.ends\n")
    assert spice_ports(path, "cell") == ["A", "B", "C", "VSS"]


def test_command_fails_on_a_damaged_cell_and_an_unknown_kit(built, kit, capsys):
    assert main(["--kit", kit.name, "--cell", CELL, "--build", str(built)]) == 0
    edit_labels(kit, built, lambda labels: [label for label in labels if not on_pin_purpose(kit, label)])
    assert main(["--kit", kit.name, "--cell", CELL, "--build", str(built)]) == 1
    out = capsys.readouterr().out
    assert f"FAIL {kit.name} {CELL}: port GA has no label on the pin purpose" in out
    assert main(["--kit", "nokit", "--cell", CELL, "--build", str(built)]) == 1
    assert "unknown kit 'nokit'" in capsys.readouterr().out


def test_a_run_that_checks_nothing_fails(capsys):
    assert closing("port labels", 0, 0) == 1
    assert closing("port labels", 2, 0) == 0
    assert closing("port labels", 2, 1) == 1
    assert capsys.readouterr().out.splitlines()[-1] == "port labels: 1 passed, 1 failed"
