import subprocess
import sys
from pathlib import Path

import pytest

from divvy_cells.checks.klayout_lvs import LvsError, deck_command, interpreter, main, outcome, run_cell
from divvy_cells.kit import load_kit
from divvy_cells.primitives import make
from divvy_cells.views import cdl

PASS = "| Outcome          | Comparison mode: PASS (netlists match).                      |\n"
FAIL = "| Outcome          | Comparison mode: FAIL (netlists do not match).               |\n"


@pytest.fixture
def kit():
    return load_kit("sg13g2")


def write_cell(kit, primitive, root, text=None):
    """GDS and CDL of one cell in the build layout that the runner reads."""
    for view in ("gds", "cdl"):
        (root / kit.name / view).mkdir(parents=True, exist_ok=True)
    primitive.layout().write_gds(root / kit.name / "gds" / f"{primitive.name}.gds")
    (root / kit.name / "cdl" / f"{primitive.name}.cdl").write_text(text or cdl.render(kit, primitive))


def report(tmp_path):
    path = tmp_path / "cell.lvsdb"
    path.write_text("lvsdb\n")
    return path


def test_outcome_reads_a_match_and_a_mismatch(tmp_path):
    assert outcome("log\n" + PASS, report(tmp_path)) is True
    assert outcome(FAIL + "log\n", report(tmp_path)) is False


@pytest.mark.parametrize("log", ["", "Comparison mode: PASS\n", PASS + PASS,
                                 PASS.replace("netlists match", "netlists do not match")])
def test_outcome_refuses_a_log_it_cannot_read(tmp_path, log):
    with pytest.raises(LvsError):
        outcome(log, report(tmp_path))


def test_outcome_refuses_a_missing_report(tmp_path):
    with pytest.raises(LvsError, match="no report"):
        outcome(PASS, tmp_path / "cell.lvsdb")


def test_missing_deck_fails(kit, tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(LvsError, match="deck .* is missing"):
        deck_command(kit, tmp_path / "a.gds", tmp_path / "a.cdl", tmp_path, "a", sys.executable)
    write_cell(kit, make(kit, "guard_ring_n_s"), tmp_path)
    assert main(["--kit", "sg13g2", "--cell", "guard_ring_n_s", "--build", str(tmp_path)]) == 1
    assert "FAIL sg13g2 guard_ring_n_s: error: the kit's LVS deck" in capsys.readouterr().out


def test_without_python_exe_the_checks_own_python_runs_the_deck(kit, tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("PYTHON_EXE", raising=False)
    assert interpreter() == (sys.executable, "this check's own Python, as PYTHON_EXE is not set")
    write_cell(kit, make(kit, "guard_ring_n_s"), tmp_path)
    assert main(["--kit", "sg13g2", "--cell", "guard_ring_n_s", "--build", str(tmp_path)]) == 0
    assert f"sg13g2: the deck runs with {sys.executable} (this check's own Python" in capsys.readouterr().out
    log = (tmp_path / "sg13g2" / "lvs_klayout" / "guard_ring_n_s" / "deck.log").read_text()
    assert log.startswith(f"interpreter: {sys.executable} (this check's own Python")


def test_python_without_klayout_fails(kit, tmp_path, monkeypatch, capsys):
    subprocess.run([sys.executable, "-m", "venv", "--without-pip", str(tmp_path / "bare")], check=True)
    bare = tmp_path / "bare" / "bin" / "python"
    monkeypatch.setenv("PYTHON_EXE", str(bare))
    with pytest.raises(LvsError, match=f"the Python {bare} \\(PYTHON_EXE\\) cannot import klayout"):
        interpreter()
    write_cell(kit, make(kit, "guard_ring_n_s"), tmp_path)
    assert main(["--kit", "sg13g2", "--cell", "guard_ring_n_s", "--build", str(tmp_path)]) == 1
    assert "FAIL sg13g2: the Python" in capsys.readouterr().out


def test_missing_python_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PYTHON_EXE", str(tmp_path / "no_python"))
    with pytest.raises(LvsError, match="cannot be run"):
        interpreter()


def test_missing_cdl_fails(kit, tmp_path):
    write_cell(kit, make(kit, "guard_ring_n_s"), tmp_path)
    (tmp_path / "sg13g2" / "cdl" / "guard_ring_n_s.cdl").unlink()
    with pytest.raises(LvsError, match="missing"):
        run_cell(kit, tmp_path, "guard_ring_n_s")


def test_unknown_kit_fails(capsys):
    assert main(["--kit", "nokit"]) == 1
    assert "unknown kit 'nokit'" in capsys.readouterr().out


def test_kit_without_a_deck_fails(capsys):
    assert main(["--kit", "sky130", "--cell", "guard_ring_n_s"]) == 1
    out = capsys.readouterr().out
    assert "FAIL sky130: the kit file names no LVS deck" in out
    assert out.rstrip().endswith("kit LVS deck: 1 failed")


def test_clean_cell_matches(kit, tmp_path):
    write_cell(kit, make(kit, "simple_mirror_p_m"), tmp_path)
    assert run_cell(kit, tmp_path, "simple_mirror_p_m") is True


def test_cdl_with_two_ports_swapped_fails(kit, tmp_path):
    primitive = make(kit, "simple_mirror_p_m")
    text = cdl.render(kit, primitive)
    body, devices = text.split(".SUBCKT", 1)
    swapped = devices.replace(" IN ", " TMP ").replace(" OUT ", " IN ").replace(" TMP ", " OUT ")
    assert swapped != devices
    write_cell(kit, primitive, tmp_path, body + ".SUBCKT" + swapped)
    assert run_cell(kit, tmp_path, "simple_mirror_p_m") is False


def rail_ended_mirror(kit):
    """The P mirror drawn AABB, so that its end dummies sit on VDD with their body."""
    primitive = make(kit, "simple_mirror_p_m")
    primitive.pattern = lambda: "dAABBd"
    return primitive


def test_dummies_on_their_body_net_are_left_out_of_the_cdl(kit, tmp_path):
    primitive = rail_ended_mirror(kit)
    dummies = [i for i in primitive.netlist().instances if i.dummy]
    assert dummies and all({i.drain, i.gate, i.source, i.body} == {"VDD"} for i in dummies)
    assert "MD1" not in cdl.render(kit, primitive)
    write_cell(kit, primitive, tmp_path)
    assert run_cell(kit, tmp_path, "simple_mirror_p_m") is True


def test_cdl_that_keeps_dummies_on_their_body_net_fails(kit, tmp_path):
    # the deck drops such a dummy from the layout's netlist only, which is why the view leaves it out
    primitive = rail_ended_mirror(kit)
    netlist = primitive.netlist()
    lines = [cdl.device_line(kit, instance) for instance in netlist.instances]
    text = f".SUBCKT {netlist.name} {' '.join(netlist.ports)}\n" + "\n".join(lines) + "\n.ENDS\n"
    write_cell(kit, primitive, tmp_path, text)
    assert run_cell(kit, tmp_path, "simple_mirror_p_m") is False


def test_dummies_off_their_body_net_stay_in_the_cdl(kit):
    text = cdl.render(kit, make(kit, "simple_mirror_p_m"))
    assert "MD1 IN IN IN VDD" in text


def test_mismatch_after_a_match_in_the_same_folder_fails(kit, tmp_path):
    # the deck appends to its folder's log and reads the first outcome there
    primitive = make(kit, "simple_mirror_p_m")
    write_cell(kit, primitive, tmp_path)
    assert run_cell(kit, tmp_path, "simple_mirror_p_m") is True
    text = cdl.render(kit, primitive)
    swapped = text.replace(" IN ", " TMP ").replace(" OUT ", " IN ").replace(" TMP ", " OUT ")
    write_cell(kit, primitive, tmp_path, swapped)
    assert run_cell(kit, tmp_path, "simple_mirror_p_m") is False
