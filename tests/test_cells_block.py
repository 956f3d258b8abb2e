import importlib.util
import json
from pathlib import Path

import pytest

from divvy_cells.blocks import fdccii

SCRIPT = Path(__file__).parent.parent / "doc" / "make_cells.py"


@pytest.fixture(scope="module")
def make_cells():
    spec = importlib.util.spec_from_file_location("make_cells", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_share_of_a_tiny_placement_by_hand(make_cells):
    placements = {"a": fdccii.Placement("a", "guard_ring_n_m", 0, 0, False, 2000, 3000),
                  "b": fdccii.Placement("b", "guard_ring_n_m", 5000, 0, True, 1000, 4000)}
    # 6 um2 and 4 um2 of cells in a block of 40 um2
    assert make_cells.share(placements, 40.0) == pytest.approx(0.25)


@pytest.mark.parametrize("text", ['{"figures": {"fdccii.area_um2": 19654.8', '{"figures": {}}',
                                  '{"figures": {"fdccii.area_um2": "large"}}', '{"figures": {"fdccii.area_um2": null}}',
                                  '{"figures": {"fdccii.area_um2": -1}}', '{"figures": {"fdccii.area_um2": NaN}}',
                                  '{"verdict": "PASS"}'])
def test_garbled_report_fails(make_cells, tmp_path, text):
    report = tmp_path / "report.json"
    report.write_text(text)
    with pytest.raises(SystemExit, match="fdccii.area_um2"):
        make_cells.block_area(report)


def test_block_section_of_a_report(make_cells, tmp_path):
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"figures": {"fdccii.area_um2": 20000.0}}))
    text = make_cells.block("sky130", "SKY130", report)
    assert text.startswith("FDCCII block on SKY130\n----------------------\n")
    assert "20,000 um2" in text and "22,500 um2" in " ".join(text.split())
    rows = text.split("Rows of the XP half from the bottom")[1].split("Centre column")[0]
    assert rows.count("   * - ") == len(fdccii.ROWS) + 1
    assert "``xcasc_copy_p`` (``guard_ring_p_casc``) under ``xcasc_repcopy_p`` (``guard_ring_p_casc``)" in rows
    centre = text.split("Centre column from the bottom")[1]
    assert centre.count("   * - ") == len(fdccii.CENTRE) + 1
