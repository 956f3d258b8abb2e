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
# made by python3 -m divvy_cells.analysis.zout --kit sky130 --corner tt --save-mirror-run tests/cases
MIRROR = CASES / "mirror_sky130_tt.figures"


def device(name, vds, vdsat=0.25):
    return Device(name, 1, gm=1e-4, gmb=2e-5, gds=1e-6, vds=vds, vdsat=vdsat)


def result(corner, rout, margins=None):
    devices = {name: device(name, 0.25 + margin) for name, margin in (margins or {}).items()}
    return Result("sky130", "iafccm_n_m", corner, devices, rout_plain=rout, loop_gain=0.0, rout_eq3=rout, rout=rout)


# hand formulas

def test_eq2_and_eq3_by_hand():
    # rds_E = 250 kohm, rds_B = 400 kohm, gm_E rds_E rds_B = 600 uS * 1e11 = 60 Mohm
    assert zout.rout_eq3(600e-6, 4e-6, 2.5e-6) == pytest.approx(250e3 + 400e3 + 60e6)
    # A = gm_S / (gds_S + gds_M) = 80 uS / (0.1 uS + 0.3 uS) = 200, so the product term grows 201 times
    gain = zout.loop_gain(80e-6, 0.1e-6, 0.3e-6)
    assert gain == pytest.approx(200)
    assert zout.rout_eq3(600e-6, 4e-6, 2.5e-6, gain) == pytest.approx(250e3 + 400e3 + 201 * 60e6)


def test_body_effect_of_the_output_cascode_by_hand():
    # gmb_E = 120 uS adds 120 uS * 1e11 = 12 Mohm to Eq. 3, and to Eq. 2 when there is no loop
    assert zout.rout_cell(600e-6, 120e-6, 4e-6, 2.5e-6, 200) == pytest.approx(250e3 + 400e3 + 201 * 60e6 + 12e6)
    assert zout.rout_cell(600e-6, 120e-6, 4e-6, 2.5e-6) == pytest.approx(250e3 + 400e3 + 72e6)
    assert zout.rout_cell(600e-6, 0, 4e-6, 2.5e-6, 200) == pytest.approx(zout.rout_eq3(600e-6, 4e-6, 2.5e-6, 200))


def test_output_capacitance_by_hand():
    # 1 Gohm in parallel with 1/(2 pi 1 kHz C) = 1 Gohm, so |V/I| is 1/sqrt(2) Gohm at C = 159.15 fF
    assert zout.capacitance(1e9 / math.sqrt(2), 1e9) == pytest.approx(159.155e-15, rel=1e-4)
    # a gap just over 0.1 % is resolved, and one just under is not
    assert zout.capacitance(0.9989e9, 1e9) == pytest.approx(7.48e-15, rel=0.01)
    assert math.isnan(zout.capacitance(0.9991e9, 1e9))
    with pytest.raises(ZoutError):
        zout.capacitance(1.01e9, 1e9)


def test_band_just_inside_and_just_past_in_both_orders():
    # the band is on hand / bench, so 1 against 0.741 is 1.3495 and 1 against 0.740 is 1.3514
    assert zout.agrees(1.349, 1) and not zout.agrees(1.351, 1)
    assert zout.agrees(1, 0.741) and not zout.agrees(1, 0.740)
    assert zout.agrees(0.651, 1) and not zout.agrees(0.649, 1)
    assert not zout.agrees(1, 2) and not zout.agrees(2, 1)


@pytest.mark.parametrize("figures", [(math.nan, 1e9), (1e9, 0), (-1e9, 1e9)])
def test_band_refuses_a_figure_out_of_range(figures):
    with pytest.raises(ZoutError):
        zout.agrees(*figures)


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


# mirror bench figures

def mirror_log(low=3402.12, middle=8105.36, high=11513.1, least=None):
    lines = []
    for short in ("cascode_n", "cascode_p", "iafccm_n", "iafccm_p"):
        points = {"lo": low, "mid": middle, "hi": high}
        lines.append(f"rout_{short}_mohm = {least or min(points.values())}")
        lines += [f"rout_{short}_{point}_mohm = {value}" for point, value in points.items()]
    return "\n".join(lines) + "\n"


def test_mirror_figures_are_read_in_ohm():
    found = zout.read_mirror_figures(mirror_log())
    assert found["iafccm_n"] == pytest.approx(3402.12e6)
    assert found["iafccm_n_mid"] == pytest.approx(8105.36e6)


@pytest.mark.parametrize("text", [
    "",
    mirror_log().replace("rout_iafccm_p_hi_mohm", "rout_iafccm_p_top_mohm"),
    mirror_log().replace("8105.36", "81O5.36", 1),
    mirror_log().replace("8105.36", "nan", 1),
    mirror_log().replace("8105.36", "-8105.36", 1),
    mirror_log(least=3500),
    mirror_log() + "rout_iafccm_n_mid_mohm = 8105.36\n",
])
def test_missing_or_garbled_mirror_figures_fail(text):
    with pytest.raises(ZoutError):
        zout.read_mirror_figures(text)


# against the benches

def test_iafccm_n_m_rout_against_the_mirror_bench_on_sky130_at_tt():
    bench = zout.read_mirror_figures(MIRROR.read_text())
    found = zout.analyse("sky130", "iafccm_n_m", "tt", OP)
    # the hand figure is at VCM, and the mirror bench's least is at VCM - 0.3 V, where NB is lower
    assert bench["iafccm_n"] == bench["iafccm_n_lo"] < bench["iafccm_n_mid"]
    assert zout.agrees(found.rout, bench["iafccm_n_mid"])
    assert zout.agrees(found.rout_eq3, bench["iafccm_n_mid"])
    assert found.loop_gain > 50


def test_iafccm_n_m_rout_against_the_op_bench_on_sky130_at_tt():
    found = zout.analyse("sky130", "iafccm_n_m", "tt", OP, FIGURES.read_text())
    assert zout.agrees(found.rout, found.rout_bench)
    # the resistive part alone is closer than |V/I| at 1 kHz
    assert abs(found.rout / found.rout_real - 1) < abs(found.rout / found.rout_bench - 1)


def test_reg_w_min_variant_has_one_finger_at_the_least_width():
    found = zout.analyse("sky130", "iafccm_p_m_reg_w_min", "tt", OP, FIGURES.read_text())
    assert found.devices["R"].fingers == found.devices["S"].fingers == 1
    assert {item.name for item in found.tight} >= {"C", "E"}
    assert found.rout < 2e6


@pytest.mark.parametrize("kit", list(zout.KITS))
def test_committed_deck_is_the_generated_one(kit):
    assert (ROOT / zout.KITS[kit]["deck"]).read_text() == zout.deck(kit)


@pytest.mark.parametrize("path, command", [
    (FIGURES, "# command: python3 -m divvy_cells.analysis.zout"),
    (MIRROR, "# command: signoff sim signoff/divvy_sky130.toml mirror --corner tt --schematic -j 1"),
])
def test_committed_figures_name_their_command(path, command):
    lines = path.read_text().splitlines()
    assert lines[0].startswith(command)
    assert re.fullmatch(r"# commit: [0-9a-f]{40}", lines[1])
