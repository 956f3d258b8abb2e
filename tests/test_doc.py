import importlib.util
import json
import re
from pathlib import Path

import pytest

from divvy_cells.kit import load_kit
from divvy_cells.primitives import make

SCRIPT = Path(__file__).parent.parent / "doc" / "make_cells.py"


@pytest.fixture(scope="module")
def make_cells():
    spec = importlib.util.spec_from_file_location("make_cells", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_gate_area_against_a_hand_count(make_cells):
    kit = load_kit("sky130")
    # two devices of eight 5 um by 2 um fingers, dummies left out
    assert make_cells.gate_area(make(kit, "simple_mirror_p_l")) == pytest.approx(2 * 8 * 5 * 2)
    # one device of two 2 um by 1 um fingers
    assert make_cells.gate_area(make(kit, "guard_ring_n_m")) == pytest.approx(2 * 2 * 1)


def test_table_refuses_a_report_without_the_cell(make_cells, tmp_path):
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"figures": {"simple_mirror_n_s.area_um2": 23.2}}))
    with pytest.raises(KeyError):
        make_cells.table("sky130", "SKY130", report)


def test_table_refuses_a_missing_report(make_cells, tmp_path):
    with pytest.raises(FileNotFoundError):
        make_cells.table("sky130", "SKY130", tmp_path / "absent.json")


def test_every_test_named_in_the_docs_exists():
    root = Path(__file__).parent.parent
    source = "\n".join(path.read_text() for path in (root / "tests").glob("test_*.py"))
    named = set()
    for page in (root / "doc").glob("*.rst"):
        named |= set(re.findall(r"``(test_\w+)``", page.read_text()))
    assert named
    assert sorted(name for name in named if f"def {name}(" not in source) == []


def test_gate_area_of_the_two_row_pair_by_hand(make_cells):
    # two devices of four 5 um by 1 um fingers over two rows, four dummies left out
    assert make_cells.gate_area(make(load_kit("sg13g2"), "diff_pair_p_m")) == pytest.approx(2 * 4 * 5 * 1)


def test_offset_table_takes_the_committed_figures(make_cells):
    text = make_cells.offset(Path(__file__).parent.parent / "studies" / "pair_offset.csv")
    assert "``diff_pair_n_m``" in text and "at commit" in text


@pytest.mark.parametrize("drop", ["# commit:", "sky130,diff_pair"])
def test_offset_table_refuses_a_file_without_its_commit_or_figures(make_cells, tmp_path, drop):
    lines = (Path(__file__).parent.parent / "studies" / "pair_offset.csv").read_text().splitlines()
    path = tmp_path / "pair_offset.csv"
    path.write_text("\n".join(line for line in lines if not line.startswith(drop) and
                              not (drop.startswith("sky") and line.startswith("sg13g2"))) + "\n")
    with pytest.raises(SystemExit):
        make_cells.offset(path)


def test_zout_table_takes_the_least_corner(make_cells, tmp_path):
    path = tmp_path / "zout.csv"
    path.write_text("# command: python3 -m divvy_cells.analysis.zout --write\n# commit: " + "a" * 40 + "\n"
                    "kit,cell,corner,rout_mohm,tight\n"
                    "sky130,iafccm_n_m,tt,9062,\nsky130,iafccm_n_m,ss,8551,\nsky130,iafccm_n_m,ff,9346,\n"
                    "sky130,iafccm_n_m_reg_w_min,tt,0.91,C:triode\nsky130,iafccm_n_m_reg_w_min,ss,0.88,E:triode\n")
    text = make_cells.zout(path)
    assert "     - 8551 (ss)" in text and "     - 0.88 (ss)" in text and "     - E:triode" in text
    path.write_text(path.read_text().replace("ss,8551", "ss,9999").replace("ff,9346", "ff,8000"))
    assert "     - 8000 (ff)" in make_cells.zout(path)


def test_zout_table_refuses_a_file_without_its_commit(make_cells, tmp_path):
    path = tmp_path / "zout.csv"
    path.write_text("kit,cell,corner,rout_mohm,tight\nsky130,iafccm_n_m,tt,9062,\n")
    with pytest.raises(SystemExit):
        make_cells.zout(path)


def test_table_takes_the_kit_deck_result_of_every_cell(make_cells, tmp_path):
    report = tmp_path / "report.json"
    from divvy_cells.primitives import cell_names
    report.write_text(json.dumps({"figures": {f"{cell}.area_um2": 10.0 for cell in cell_names()}}))
    lvs = tmp_path / "summary.json"
    lvs.write_text(json.dumps({cell: "match" for cell in cell_names()} | {"guard_ring_n_m": "mismatch"}))
    text = make_cells.table("sg13g2", "IHP SG13G2", report, lvs)
    assert text.split("``guard_ring_n_m``", 1)[1].split("   * -", 1)[0].rstrip().endswith("- mismatch")
    lvs.write_text(json.dumps({"guard_ring_n_m": "match"}))
    with pytest.raises(KeyError):
        make_cells.table("sg13g2", "IHP SG13G2", report, lvs)
