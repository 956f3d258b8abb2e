import math
import re
from pathlib import Path

import pytest

from divvy_cells.analysis import zout
from divvy_cells.analysis.zout import Device, Result, ZoutError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
# made by python3 -m divvy_cells.analysis.zout --kit sky130 --corner tt --save-runs tests/cases
OP = CASES / "mirror_op_sky130_tt.op"
FIGURES = CASES / "mirror_op_sky130_tt.figures"
# a factor of 2 either way must fail
BAND = 0.35


def device(name, vds, vdsat=0.25):
    return Device(name, 1, gm=1e-4, gmb=2e-5, gds=1e-6, vds=vds, vdsat=vdsat)


def result(corner, rout, margins=None):
    devices = {name: device(name, 0.25 + margin) for name, margin in (margins or {}).items()}
    return Result("sky130", "iafccm_n_m", corner, devices, rout_plain=rout, loop_gain=0.0, rout_eq3=rout, rout=rout)


# hand formulas

def test_eq2_and_eq3_by_hand():
    # rds_E = 250 kohm, rds_B = 400 kohm, gm_E rds_E rds_B = 600 uS * 1e11 = 60 Mohm
    assert zout.rout_eq3(600e-6, 4e-6, 2.5e-6) == pytest.approx(250e3 + 400e3 + 60e6)
    # A = 80 uS / (0.1 uS + 0.3 uS) = 200, so the product term grows 201 times
    gain = zout.loop_gain(80e-6, 0.1e-6, 0.3e-6)
    assert gain == pytest.approx(200)
    assert zout.rout_eq3(600e-6, 4e-6, 2.5e-6, gain) == pytest.approx(250e3 + 400e3 + 201 * 60e6)


def test_rederived_rout_by_hand():
    # A and B matched at 500 uS and 2 uS, C with 500 uS, 100 uS of gmb and 1 uS, loop gain 99
    k = 500 / (500 + 100 + 1 * (1 + 2 / 500))
    loaded = zout.gds_mirror(500e-6, 2e-6, 500e-6, 2e-6, 500e-6, 100e-6, 1e-6, 99)
    assert loaded == pytest.approx(2e-6 * (1 + 99 * k))
    rout = zout.rout_cell(600e-6, 120e-6, 4e-6, loaded, 99)
    assert rout == pytest.approx(250e3 + 1 / loaded + (600e-6 * 100 + 120e-6) / (4e-6 * loaded))
    # without body effect the loop gain cancels and Eq. 2 is left, less most of rds_B (0.7 %)
    loaded = zout.gds_mirror(500e-6, 2e-6, 500e-6, 2e-6, 500e-6, 0, 1e-9, 99)
    assert zout.rout_cell(600e-6, 0, 4e-6, loaded, 99) == pytest.approx(zout.rout_eq3(600e-6, 4e-6, 2e-6), rel=0.01)


@pytest.mark.parametrize("figures", [(0, 4e-6, 2.5e-6), (600e-6, -4e-6, 2.5e-6), (600e-6, 4e-6, math.nan)])
def test_formula_refuses_a_figure_out_of_range(figures):
    with pytest.raises(ZoutError):
        zout.rout_eq3(*figures)


# worst corner and margins

def test_worst_corner_is_the_least_rout_in_both_orders():
    low, high = result("ss", 40e6), result("ff", 60e6)
    assert zout.worst([low, high]).corner == "ss"
    assert zout.worst([high, low]).corner == "ss"


def test_worst_of_nothing_fails():
    with pytest.raises(ZoutError):
        zout.worst([])


def test_margin_just_under_the_limit_is_reported_and_just_over_is_not():
    under, over = device("C", 0.25 + 0.099), device("E", 0.25 + 0.101)
    assert under.region == "edge" and over.region == "saturation"
    found = result("tt", 1e6)
    found = Result(**{**found.__dict__, "devices": {"C": under, "E": over}})
    assert [item.name for item in found.tight] == ["C"]
    assert device("C", 0.2).region == "triode"


def test_least_margin_over_corners_in_both_orders():
    tt, ss = result("tt", 1e6, {"C": 0.05, "E": 0.3}), result("ss", 1e6, {"C": 0.02, "E": 0.5})
    for order in ([tt, ss], [ss, tt]):
        found = zout.tight_devices(order)
        assert set(found) == {"C"}
        assert found["C"] == (pytest.approx(0.02), "ss")


# operating point files

def test_missing_op_file_fails(tmp_path):
    with pytest.raises(ZoutError, match="no operating point file"):
        zout.analyse("sky130", "iafccm_n_m", "tt", tmp_path / "absent.op", "")


def drop_variable(text, name):
    """The raw file without one variable, its value and one from the count."""
    head, values = text.split("Values:\n")
    lines = head.splitlines()
    index = next(int(line.split("\t")[1]) for line in lines if line.startswith("\t") and line.split("\t")[2] == name)
    kept, count = [], 0
    for line in lines:
        if line.startswith("\t"):
            number, variable, kind = line.split("\t")[1:4]
            if variable == name:
                continue
            line = f"\t{count}\t{variable}\t{kind}"
            count += 1
        kept.append(line)
    kept = [re.sub(r"^No\. Variables: \d+", f"No. Variables: {count}", line) for line in kept]
    numbers = values.split()
    numbers.pop(1 + index)
    return "\n".join(kept) + f"\nValues:\n {numbers[0]}\t{numbers[1]}\n" + "".join(f"\t{value}\n" for value in numbers[2:])


def test_op_with_a_device_missing_fails(tmp_path):
    name = "@m.xiafccm_n_m.xe3.msky130_fd_pr__nfet_g5v0d10v5[gds]"
    path = tmp_path / "dropped.op"
    path.write_text(drop_variable(OP.read_text(), name))
    assert name not in zout.read_op(path)
    with pytest.raises(ZoutError, match=re.escape(name)):
        zout.analyse("sky130", "iafccm_n_m", "tt", path)
    # the other cells are still read
    zout.analyse("sky130", "cascode_mirror_n_m", "tt", path)


@pytest.mark.parametrize("garbled", ["3.1e-0l", "nan", "1.2.3"])
def test_garbled_number_fails(tmp_path, garbled):
    text = OP.read_text()
    head, values = text.split("Values:\n")
    path = tmp_path / "garbled.op"
    path.write_text(head + "Values:\n" + re.sub(r"\t\S+", "\t" + garbled, values, count=1))
    with pytest.raises(ZoutError):
        zout.read_op(path)


def test_op_of_another_corner_fails():
    with pytest.raises(ZoutError, match="not one at ss"):
        zout.read_op(OP, "ss")


def test_garbled_bench_figure_fails():
    with pytest.raises(ZoutError):
        zout.read_figures("rout_iafccm_n_m_mohm = 6O.4\n")


def test_cell_not_in_the_bench_fails():
    with pytest.raises(ZoutError):
        zout.analyse("sky130", "iafccm_n_s", "tt", OP)


# against the bench

def test_iafccm_n_m_rout_against_the_bench_on_sky130_at_tt():
    found = zout.analyse("sky130", "iafccm_n_m", "tt", OP, FIGURES.read_text())
    assert math.isfinite(found.rout_bench)
    assert abs(found.rout / found.rout_bench - 1) < BAND
    # Eq. 3 is far off, because the input cascode shares G and takes the loop gain back out
    assert found.rout_eq3 / found.rout_bench > 2
    assert found.loop_gain > 50


def test_reg_w_min_variant_has_one_finger_at_the_least_width():
    found = zout.analyse("sky130", "iafccm_p_m_reg_w_min", "tt", OP, FIGURES.read_text())
    assert found.devices["R"].fingers == 1
    assert {item.name for item in found.tight} >= {"E"}
    assert found.rout < 2e6


@pytest.mark.parametrize("kit", list(zout.KITS))
def test_committed_deck_is_the_generated_one(kit):
    assert (ROOT / zout.KITS[kit]["deck"]).read_text() == zout.deck(kit)


def test_committed_figures_name_their_command():
    lines = FIGURES.read_text().splitlines()
    assert lines[0].startswith("# command: python3 -m divvy_cells.analysis.zout")
    assert re.fullmatch(r"# commit: [0-9a-f]{40}(\+changes)?", lines[1])
