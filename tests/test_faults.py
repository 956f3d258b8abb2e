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


def build_from(package_root, kit_name, out):
    """Build every cell of one kit from the package under package_root, whatever is installed."""
    subprocess.run([sys.executable, "-m", "divvy_cells.build", "--kit", kit_name, "--out", str(out)],
                   cwd=package_root, check=True, capture_output=True,
                   env=dict(os.environ, PYTHONPATH=str(package_root)))
    return out / kit_name / "gds"


def patched_build(tmp_path, patch, kit_name):
    """GDS folders of one kit built from a patched copy of the package and from the package itself."""
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "divvy_cells", copy / "divvy_cells", ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "-p1", "-s", "-i", str(FAULTS / patch)], cwd=copy, check=True)
    return build_from(copy, kit_name, tmp_path / "out"), build_from(ROOT, kit_name, tmp_path / "clean")


@pytest.mark.parametrize("patch", sorted(p.name for p in FAULTS.glob("*.patch")))
def test_fault_patch_says_it_is_a_test_bug(patch):
    assert (FAULTS / patch).read_text().splitlines()[0].startswith("deliberate test bug")


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_drop_dummies_fails_every_matched_cell_and_leaves_the_ring_cells(tmp_path, kit_name):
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
