import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from divvy_cells.analysis import runs

ROOT = Path(__file__).resolve().parent.parent
BLOCK = "divvy_cells/blocks/fdccii.spice"
FAULTS = ROOT / "tests" / "faults"
ROW = re.compile(r"^row (\w+), (met|missed) on the schematic: (.*)$")
Z_ROWS = ["z_offset_plus", "z_offset_minus", "iz_plus_centred", "iz_minus_centred"]
CROSSING = "_ss_m40_3v0"
X_OPEN = ["settle_y_x_open", "settle_y_xn_open", "settle_i_x_open", "settle_i_z_open"]
SLOPES = ["eq1_xp_y1", "eq1_xp_y2", "eq1_xp_y3", "null_xp_y4", "eq1_xn_y1", "eq1_xn_y2", "null_xn_y3", "eq1_xn_y4"]


def subcells(text):
    """Cells named by the instance lines of a schematic."""
    return sorted({line.split()[-1] for line in text.splitlines() if line[:1].lower() == "x"})


def project_copy(folder, kit, patch=None):
    """The configurations, benches and package in a folder, the block patched, the block's cells built and
    its schematic beside them."""
    copy = folder / "project"
    for part in ("divvy_cells", "benches", "signoff"):
        shutil.copytree(ROOT / part, copy / part, ignore=shutil.ignore_patterns("__pycache__"))
    if patch:
        done = subprocess.run(["patch", "-p1", "--no-backup-if-mismatch", "-i", str(FAULTS / patch)], cwd=copy,
                              capture_output=True, text=True)
        assert done.returncode == 0, done.stdout + done.stderr
    cells = subcells((copy / BLOCK).read_text())
    command = [sys.executable, "-m", "divvy_cells.build", "--kit", kit, "--out", "build"]
    for cell in cells:
        command += ["--cell", cell]
    done = subprocess.run(command, cwd=copy, capture_output=True, text=True, env={**os.environ, "PYTHONPATH": str(copy)})
    assert done.returncode == 0, done.stdout + done.stderr
    # the benches run on the schematic, which may hold a test's own sources, so the block is not laid out
    shutil.copyfile(copy / BLOCK, copy / "build" / kit / "spice" / "fdccii.spice")
    return copy


def rows(copy, kit, bench, corner="tt", temp=27, vdd=3.3):
    """{row: (met, text)} of one bench on the schematic at one corner, temperature and supply, without mismatch."""
    # the temperature and supply are given, so rows with settings of their own run here alone
    command = ["signoff", "sim", f"signoff/divvy_{kit}.toml", bench, "--schematic", "--corner", corner, "--samples", "0",
               "--at", f"temp={temp}", "--at", f"vdd={vdd}", "-j", "1", "--out", "build/sim"]
    done = subprocess.run(command, cwd=copy, capture_output=True, text=True)
    assert "Not a sign-off." in done.stdout, done.stdout[-2000:] + done.stderr[-2000:]
    found = {}
    for line in done.stdout.splitlines():
        match = ROW.match(line)
        if match:
            found[match[1]] = (match[2] == "met", match[3])
    # signoff sim ends with status 1 when a row that is not a stretch row is missed
    assert done.returncode in (0, 1) and found, done.stdout[-2000:]
    return found


def test_subcells_reads_the_instance_lines():
    text = "* title\nxone A B simple_mirror_n_m\n.subckt top A B\nXtwo A B C guard_ring_p_c\n.ends top\n"
    assert subcells(text) == ["guard_ring_p_c", "simple_mirror_n_m"]


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_exchanged_y3_y4_fail_the_slope_rows(tmp_path, kit):
    found = rows(project_copy(tmp_path, kit, "exchange_y3_y4.patch"), kit, "dc")
    assert set(SLOPES) <= set(found)
    # a sweep of Y1 alone still passes the exchanged cell
    for name in ("vx_vy_plus", "vx_vy_minus", "eq1_xp_y1", "eq1_xn_y1", "eq1_xp_y2", "eq1_xn_y2"):
        assert found[name][0], (name, found[name])
    for name in ("eq1_xp_y3", "null_xp_y4", "null_xn_y3", "eq1_xn_y4"):
        assert not found[name][0], (name, found[name])


def test_clean_copy_meets_the_slope_rows(tmp_path):
    found = rows(project_copy(tmp_path, "sg13g2"), "sg13g2", "dc")
    assert {name: found[name][0] for name in SLOPES} == {name: True for name in SLOPES}
    assert {name: found[name][0] for name in Z_ROWS} == {name: True for name in Z_ROWS}


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_z_sink_scaled_by_five_percent_fails_the_offset_rows(tmp_path, kit):
    found = rows(project_copy(tmp_path, kit, "scale_z_sink.patch"), kit, "dc")
    for name in ("z_offset_plus", "z_offset_minus"):
        assert not found[name][0], (name, found[name])
        assert 4 < float(found[name][1].split()[0]) < 6
    # the slopes do not see a fixed current
    for name in ("iz_plus_centred", "iz_minus_centred", *SLOPES):
        assert found[name][0], (name, found[name])


def test_follower_without_miller_capacitor_fails_settling(tmp_path):
    found = rows(project_copy(tmp_path, "sky130", "drop_miller.patch"), "sky130", "settle")
    assert len([name for name in found if not name.endswith(CROSSING)]) == 16
    for load in ("open", "rc"):
        assert not found[f"settle_y_x_{load}"][0], found[f"settle_y_x_{load}"]
        assert not found[f"settle_i_x_{load}"][0], found[f"settle_i_x_{load}"]


@pytest.mark.parametrize("patch, met", [(None, True), ("drop_series_nmos.patch", False)])
def test_x_open_follower_at_ss_minus_40_c_and_3_v_needs_the_series_nmos(tmp_path, patch, met):
    found = rows(project_copy(tmp_path, "sky130", patch), "sky130", "settle", corner="ss", temp=-40, vdd=3.0)
    for name in X_OPEN:
        assert found[name + CROSSING][0] == met, found[name + CROSSING]
        assert "at ss temp=-40.0 vdd=3.0" in found[name + CROSSING][1]


def printed(copy, kit, bench, names, form):
    """The figures of one bench's log at tt on the schematic, short form (0) or long form (1)."""
    out = f"build/sim_form_{form}"
    command = ["signoff", "sim", f"signoff/divvy_{kit}.toml", bench, "--schematic", "--corner", "tt", "--samples", "0",
               "--at", f"form={form}", "-j", "1", "--out", out]
    done = subprocess.run(command, cwd=copy, capture_output=True, text=True)
    assert "Not a sign-off." in done.stdout, done.stdout[-2000:] + done.stderr[-2000:]
    logs = sorted((copy / out / "spec" / bench).glob("tt*/run.log"))
    assert len(logs) == 1, logs
    return runs.figures(logs[0].read_text(), AssertionError, names)


def test_iz_peaking_of_the_short_form_agrees_with_the_long_form(tmp_path):
    names = ["iz_peak_plus_db", "iz_peak_minus_db", "iz_bw_plus_mhz"]
    copy = project_copy(tmp_path, "sky130")
    short, long = (printed(copy, "sky130", "ac", names, form) for form in (0, 1))
    # the long form takes four times as many points a decade
    assert short["iz_peak_plus_db"] > 1
    for name in ("iz_peak_plus_db", "iz_peak_minus_db"):
        assert short[name] == pytest.approx(long[name], abs=0.05)
    assert short["iz_bw_plus_mhz"] == pytest.approx(long["iz_bw_plus_mhz"], rel=0.005)
