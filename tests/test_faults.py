import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from divvy_cells.checks.layout import check_cell
from divvy_cells.kit import load_kit
from divvy_cells.primitives import cell_names

ROOT = Path(__file__).parent.parent
FAULTS = Path(__file__).parent / "faults"


def patched_build(tmp_path, patch, kit_name):
    """Build every cell of one kit from a patched copy of the package."""
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "divvy_cells", copy / "divvy_cells", ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "-p1", "-s", "-i", str(FAULTS / patch)], cwd=copy, check=True)
    subprocess.run([sys.executable, "-m", "divvy_cells.build", "--kit", kit_name, "--out", str(tmp_path / "out")],
                   cwd=copy, check=True, capture_output=True, env=dict(os.environ, PYTHONPATH=str(copy)))
    subprocess.run([sys.executable, "-m", "divvy_cells.build", "--kit", kit_name, "--out", str(tmp_path / "clean")],
                   cwd=ROOT, check=True, capture_output=True)
    return tmp_path / "out" / kit_name / "gds", tmp_path / "clean" / kit_name / "gds"


@pytest.mark.parametrize("patch", sorted(p.name for p in FAULTS.glob("*.patch")))
def test_fault_patch_says_it_is_a_test_bug(patch):
    assert (FAULTS / patch).read_text().splitlines()[0].startswith("deliberate test bug")


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_drop_dummies_fails_every_mirror_and_leaves_the_ring_cells(tmp_path, kit_name):
    kit = load_kit(kit_name)
    patched, clean = patched_build(tmp_path, "drop_dummies.patch", kit_name)
    for cell in cell_names():
        failures = check_cell(kit, patched / f"{cell}.gds")
        if cell.startswith("guard_ring"):
            assert (patched / f"{cell}.gds").read_bytes() == (clean / f"{cell}.gds").read_bytes()
            assert failures == []
        else:
            assert any("is not a tied dummy" in message for message in failures)


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_drop_guard_ring_fails_every_cell(tmp_path, kit_name):
    kit = load_kit(kit_name)
    patched, _ = patched_build(tmp_path, "drop_guard_ring.patch", kit_name)
    for cell in cell_names():
        failures = check_cell(kit, patched / f"{cell}.gds")
        assert any("is not inside a closed ring of tap diffusion" in message for message in failures)
