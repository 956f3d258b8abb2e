import re
from pathlib import Path

import pytest

from divvy_cells.analysis import fdccii, zout
from divvy_cells.analysis.fdccii import BlockDevice
from divvy_cells.analysis.zout import Device, ZoutError
from divvy_cells.kit import load_kit

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
KITS = list(zout.KITS)
# The op file holds each drain current to 16 digits and the kept dc figure has 6, so taking one
# 100 uA branch from the other still leaves about 12 digits of a 0.05 to 0.1 uA offset. The hand
# figure then differs from the bench's by the gate and junction current that the model's id leaves
# out, under 1e-5 uA at tt. 1 % is a hundred times that and a hundred times under a factor of 2.
OFFSET_TOLERANCE = 0.01


# made by python3 -m divvy_cells.analysis.fdccii --corner tt --save-runs tests/cases
def case(kit):
    return CASES / f"fdccii_op_{kit}_tt.op", CASES / f"fdccii_op_{kit}_tt.figures", CASES / f"dc_{kit}_tt.figures"


@pytest.fixture(scope="module", params=KITS)
def kept(request):
    op, figures, dc = case(request.param)
    return fdccii.analyse(request.param, "tt", op, figures.read_text(), dc.read_text())


def device(name, margin, vdsat=0.25):
    return Device(name, 1, gm=1e-4, gmb=2e-5, gds=1e-6, vds=vdsat + margin, vdsat=vdsat)


def cell(rout):
    return zout.Result("sky130", "iafccm_n_m", "tt", {}, rout_plain=rout, loop_gain=0.0, rout_eq3=rout, rout=rout)


def result(corner, plus=1e9, minus=1e9, devices=()):
    cells = {(copy, side): {"xzsource": cell(2 * rout), "xzsink": cell(2 * rout)}
             for copy in fdccii.COPIES for side, rout in (("plus", plus), ("minus", minus))}
    return fdccii.Result("sky130", corner, {}, cells, {item.name: item for item in devices}, ())


# against the benches

def test_rx_against_the_dc_bench_at_tt(kept):
    for side in fdccii.SIDES:
        assert zout.agrees(kept.followers[side].rx, kept.bench[f"rx_{side}_ohm"])
        assert kept.followers[side].loop_gain > 100


def test_rz_against_the_fdccii_op_bench_at_tt(kept):
    for side in fdccii.SIDES:
        assert zout.agrees(kept.rz(side), kept.bench[f"rz_{side}_mohm"] * 1e6)
        assert zout.agrees(kept.rz(side, shrink=True), kept.bench[f"rz_{side}_shrink_mohm"] * 1e6)


def test_vx_vy_of_the_pairs_against_the_dc_bench_at_tt(kept):
    for side in fdccii.SIDES:
        assert kept.followers[side].vx_vy_pairs == pytest.approx(kept.bench[f"vx_vy_{side}"], abs=2e-3)


def test_z_offset_against_the_dc_bench_at_tt(kept):
    for side in fdccii.SIDES:
        hand, bench = kept.z_offsets[side] * 1e6, kept.bench[f"z_offset_{side}_ua"]
        assert hand == pytest.approx(bench, rel=OFFSET_TOLERANCE)
        assert 2 * hand != pytest.approx(bench, rel=OFFSET_TOLERANCE)
        assert -hand != pytest.approx(bench, rel=OFFSET_TOLERANCE)


def test_shrunk_rz_goes_under_the_limit_on_sky130_alone(kept):
    under = kept.rz("plus", shrink=True) < fdccii.RZ_LIMIT
    assert under == (kept.kit == "sky130")
    assert kept.rz("plus") > 100 * fdccii.RZ_LIMIT


# hand formulas

def follower_case():
    nets = {
        "xcasc_out_p.A": ("XP", "VCP", "OXP"), "xout_p.A": ("OXP", "GP", "VDD"),
        "xcasc_sink_p.A": ("XP", "VCN", "KP"), "xsink_x.A": ("KP", "IBIAS", "VSS"),
        "xmiller_p.A": ("XP", "GP", "XP"),
        "xpair_p1.A": ("GP", "Y1", "TP1"), "xpair_p1.B": ("LP", "Y2", "TP1"),
        "xpair_p2.A": ("GP", "Y3", "TP2"), "xpair_p2.B": ("LP", "XP", "TP2"),
        "xload_p.A": ("LP", "LP", "VDD"), "xload_p.B": ("GP", "LP", "VDD"),
    }
    figures = {  # gm, gmb, gds
        "xcasc_out_p.A": (290e-6, 60e-6, 4e-6), "xout_p.A": (400e-6, 0.0, 6e-6),
        "xcasc_sink_p.A": (500e-6, 90e-6, 8e-6), "xsink_x.A": (600e-6, 0.0, 2e-6),
        "xmiller_p.A": (1e-3, 0.0, 1.0),
        "xpair_p1.A": (105e-6, 0.0, 0.1e-6), "xpair_p1.B": (95e-6, 0.0, 0.1e-6),
        "xpair_p2.A": (100e-6, 0.0, 0.2e-6), "xpair_p2.B": (100e-6, 0.0, 0.2e-6),
        "xload_p.A": (120e-6, 0.0, 0.7e-6), "xload_p.B": (120e-6, 0.0, 0.7e-6),
    }
    devices = {name: BlockDevice(name.split(".")[0], "cell", name.split(".")[1], *nets[name]) for name in nets}
    points = {name: Device(name, 1, gm, gmb, gds, 1.0, 0.2) for name, (gm, gmb, gds) in figures.items()}
    return devices, points


def test_follower_by_hand():
    found = fdccii.follower("plus", *follower_case())
    # G1 = 0.1 + 0.2 + 0.7 uS, so A1 = 100 uS / 1 uS = 100
    assert found.g1 == pytest.approx(1e-6) and found.a1 == pytest.approx(100)
    # each cascode gives gds_c gds_m / (gm_c + gmb_c + gds_c + gds_m) at X: 4 * 6 / 360 + 8 * 2 / 600 uS,
    # the capacitor's 1 S left out
    g_x0 = (24 / 360 + 16 / 600) * 1e-6
    assert found.g_x0 == pytest.approx(g_x0)
    # the output cascode passes 354 / 360 of the output device's 400 uS
    assert found.gm_out == pytest.approx(400e-6 * 354 / 360)
    open_gain = 100 * found.gm_out / g_x0
    assert found.open_gain == pytest.approx(open_gain)
    assert found.rx == pytest.approx(1 / (g_x0 * (1 + open_gain)))
    loop_gain = 100 * found.gm_out / (g_x0 + 100e-6)
    assert found.loop_gain == pytest.approx(loop_gain)
    assert found.vx_vy == pytest.approx(1.05 * loop_gain / (1 + loop_gain))
    # 2 gm_A gm_B / (gm_A + gm_B) of 105 and 95 uS is 99.75 uS
    assert found.vx_vy_pairs == pytest.approx(0.9975 * loop_gain / (1 + loop_gain))


def test_cascode_conductance_is_zout_rout_cell():
    devices, points = follower_case()
    conductance, share = fdccii.stacked(devices, points, "xcasc_out_p.A", "XP")
    assert conductance == pytest.approx(1 / zout.rout_cell(290e-6, 60e-6, 4e-6, 6e-6))
    assert share == pytest.approx(354 / 360)
    # on a rail a device gives its own gds and passes its own current
    assert fdccii.stacked(devices, points, "xload_p.B", "GP") == (pytest.approx(0.7e-6), 1.0)


def test_device_over_a_shared_net_is_no_cascode():
    devices, points = follower_case()
    # the pair's tail carries the other device of the pair and the tail source
    assert fdccii.below(devices, "xpair_p1.A", "GP") is None
    # one device under it, but not on a rail
    devices["xout_p.A"] = BlockDevice("xout_p", "cell", "A", "OXP", "GP", "SP")
    assert fdccii.below(devices, "xcasc_out_p.A", "XP") is None
    assert fdccii.stacked(devices, points, "xcasc_out_p.A", "XP") == (pytest.approx(4e-6), 1.0)


def test_follower_with_a_second_output_device_fails():
    devices, points = follower_case()
    devices["xout_p.C"] = BlockDevice("xout_p", "cell", "C", "OXP", "GP", "VDD")
    with pytest.raises(ZoutError, match="2 devices"):
        fdccii.follower("plus", devices, points)


def test_follower_with_another_device_under_the_cascode_fails():
    devices, points = follower_case()
    devices["xextra.A"] = BlockDevice("xextra", "cell", "A", "OXP", "GP", "VDD")
    points["xextra.A"] = points["xout_p.A"]
    with pytest.raises(ZoutError, match="not the only device under"):
        fdccii.follower("plus", devices, points)


# Z offset

def z_case():
    devices = {
        "xzsource_p.E": BlockDevice("xzsource_p", "iafccm_p_m", "E", "ZP", "XZSOURCE_P.GB", "XZSOURCE_P.NB"),
        "xzsink_p.E": BlockDevice("xzsink_p", "iafccm_n_m_reg_w_min", "E", "ZP", "XZSINK_P.GB", "XZSINK_P.NB"),
        "xzsource_p.B": BlockDevice("xzsource_p", "iafccm_p_m", "B", "XZSOURCE_P.NB", "FP", "VDD"),
    }
    return devices, {"xzsource_p.E": 100.0e-6, "xzsink_p.E": 100.06e-6, "xzsource_p.B": 100.0e-6}


def test_z_offset_by_hand_in_both_orders():
    devices, currents = z_case()
    assert fdccii.z_offset(devices, currents, "ZP") == pytest.approx(0.06e-6)
    # a kit that signs the PMOS drain current the other way gives the same figure
    assert fdccii.z_offset(devices, currents | {"xzsource_p.E": -100.0e-6}, "ZP") == pytest.approx(0.06e-6)
    swapped = currents | {"xzsource_p.E": 100.06e-6, "xzsink_p.E": 100.0e-6}
    assert fdccii.z_offset(devices, swapped, "ZP") == pytest.approx(-0.06e-6)


def test_z_offset_without_a_sink_fails():
    devices, currents = z_case()
    del devices["xzsink_p.E"]
    with pytest.raises(ZoutError, match="needs a device that sinks"):
        fdccii.z_offset(devices, currents, "ZP")


def test_z_offset_through_a_cell_of_no_polarity_fails():
    devices, currents = z_case()
    devices["xprobe.A"] = BlockDevice("xprobe", "cell", "A", "ZP", "PROBE", "VSS")
    with pytest.raises(ZoutError, match="name no polarity"):
        fdccii.z_offset(devices, currents | {"xprobe.A": 1e-9}, "ZP")


def test_z_offset_of_a_garbled_current_fails():
    devices, currents = z_case()
    with pytest.raises(ZoutError, match="drain current of xzsink_p.E"):
        fdccii.z_offset(devices, currents | {"xzsink_p.E": float("nan")}, "ZP")


# worst corner and margins

def test_worst_corner_is_the_least_rz_in_both_orders():
    low, high = result("ss", plus=100e6, minus=40e6), result("ff", plus=60e6, minus=80e6)
    assert low.rz("minus") == pytest.approx(40e6)
    assert fdccii.worst([low, high]).corner == "ss"
    assert fdccii.worst([high, low]).corner == "ss"


def test_worst_of_nothing_fails():
    with pytest.raises(ZoutError):
        fdccii.worst([])


def test_margin_just_under_the_limit_is_reported_and_just_over_is_not():
    under, over = device("xzsink_p.C", 0.099), device("xzsink_p.E", 0.101)
    found = result("tt", devices=[over, under])
    assert [item.name for item in found.tight] == ["xzsink_p.C"]
    assert zout.tight_devices([found]) == {"xzsink_p.C": (pytest.approx(0.099), "tt")}
    assert not result("tt", devices=[over]).tight


def test_least_margin_in_both_orders():
    low, high = device("xfold_n.C", 0.13), device("xzsink_n.C", 0.15)
    assert result("tt", devices=[low, high]).least.name == "xfold_n.C"
    assert result("tt", devices=[high, low]).least.name == "xfold_n.C"
    with pytest.raises(ZoutError):
        _ = result("tt").least


def test_least_margin_over_corners_in_both_orders():
    tt, ff = result("tt", devices=[device("xfold_n.C", 0.05)]), result("ff", devices=[device("xfold_n.C", 0.02)])
    for order in ([tt, ff], [ff, tt]):
        assert zout.tight_devices(order)["xfold_n.C"] == (pytest.approx(0.02), "ff")


# capacitors

def test_capacitor_is_found_by_its_nets_not_its_name():
    text = "\n".join([
        ".subckt fdccii VDD VSS XP XN GP BP",
        "xcomp XP GP XP XP guard_ring_p_miller",
        "xmiller_p XP GP XN XN guard_ring_p_miller",
        "xbias_p BP BP VDD VDD guard_ring_p_m",
        ".ends fdccii",
    ])
    found = fdccii.block_devices(load_kit("sky130"), text)
    assert {name for name, item in found.items() if item.capacitor} == {"xcomp.A"}


def test_capacitors_of_the_block_are_left_out_of_the_margins(kept):
    assert set(kept.capacitors) == {"xmiller_p.A", "xmiller_n.A"}
    assert not set(kept.capacitors) & set(kept.devices)
    # with drain and source on one net, VDS is 0 and the capacitor would always be reported
    kit = load_kit(kept.kit)
    points = zout.read_op(case(kept.kit)[0])
    capacitor = fdccii._instance_devices(kit, points, "xdut", "xmiller_p", "guard_ring_p_miller")["A"]
    assert capacitor.margin < zout.MARGIN
    assert not kept.tight


def test_resistor_is_found_by_its_gate_not_its_name():
    text = "\n".join([
        ".subckt fdccii VDD VSS XP GP MP BP",
        "xseries GP VSS MP GP guard_ring_p_m",
        "xnull_p GP BP MP GP guard_ring_p_m",
        "xsink BP VDD VSS VSS guard_ring_n_m",
        ".ends fdccii",
    ])
    found = fdccii.block_devices(load_kit("sky130"), text)
    assert {name for name, item in found.items() if item.resistor} == {"xseries.A", "xsink.A"}


def test_resistors_of_the_block_are_left_out_of_the_margins_and_of_the_gate_conductance(kept):
    assert set(kept.resistors) == {"xnull_p.A", "xnulln_p.A", "xnull_n.A", "xnulln_n.A"}
    assert not set(kept.resistors) & set(kept.devices)
    kit = load_kit(kept.kit)
    points = zout.read_op(case(kept.kit)[0])
    devices = fdccii.block_devices(kit, fdccii.block_text())
    for instance, cell in (("xnull_p", "guard_ring_p_null"), ("xnulln_p", "guard_ring_n_null")):
        resistor = fdccii._instance_devices(kit, points, "xdut", instance, cell)["A"]
        # in triode with no current, VDS - VDSAT is negative, and its gds would swamp the conductance at GP
        assert resistor.margin < zout.MARGIN
        assert f"{instance}.A" not in fdccii._on(devices, "GP")


def test_margins_cover_every_other_device_of_the_block(kept):
    every = fdccii.block_devices(load_kit(kept.kit), fdccii.block_text())
    assert set(kept.devices) == set(every) - set(kept.capacitors) - set(kept.resistors)
    for side in "pn":
        new = {f"xcasc_out_{side}.A", f"xcasc_copy_{side}.A", f"xcasc_sink_{side}.A", f"xcasc_rsink_{side}.A",
               f"xrep_{side}.A", f"xrep_{side}.B", f"xcasc_rep_{side}.A", f"xcasc_repcopy_{side}.A"}
        assert new <= set(kept.devices)
    assert {"xbias_cp.A", "xbias_cp_sink.A", "xbias_cn.A", "xbias_cn_source.A"} <= set(kept.devices)
    assert kept.least.margin >= zout.MARGIN


# operating point files and figures

def test_missing_op_file_fails(tmp_path):
    with pytest.raises(ZoutError, match="no operating point file"):
        fdccii.analyse("sky130", "tt", tmp_path / "absent.op")


def garbled(tmp_path, change):
    path = tmp_path / "garbled.op"
    path.write_text(change(case("sky130")[0].read_text()))
    return path


def garble_a_value(text):
    head, values = text.split("Values:\n")
    return head + "Values:\n" + re.sub(r"\t\S+", "\t3.1e-0l", values, count=1)


@pytest.mark.parametrize("change", [
    garble_a_value,
    lambda text: text[:text.rindex("\n", 0, len(text) - len(text) // 8) + 1],
    lambda text: text.replace("Plotname: Operating Point", "Plotname: AC Analysis", 1),
], ids=["number", "cut", "plot"])
def test_garbled_op_file_fails(tmp_path, change):
    with pytest.raises(ZoutError):
        fdccii.analyse("sky130", "tt", garbled(tmp_path, change))


def test_op_with_a_device_missing_fails(tmp_path):
    name = "@m.xdut.xzsource_p.xe3.msky130_fd_pr__pfet_g5v0d10v5[gds]"
    path = garbled(tmp_path, lambda text: text.replace(f"\t{name}\t", "\t@m.xdut.xzsource_p.xe3.gone[gds]\t", 1))
    with pytest.raises(ZoutError, match=re.escape(f"lacks {name}")):
        fdccii.analyse("sky130", "tt", path)


def test_op_without_the_current_of_a_z_device_fails(tmp_path):
    name = "@m.xdut.xzsink_p.xe2.msky130_fd_pr__nfet_g5v0d10v5[id]"
    path = garbled(tmp_path, lambda text: text.replace(f"\ti({name})\t", "\ti(@m.xdut.xzsink_p.xe2.gone[id])\t", 1))
    with pytest.raises(ZoutError, match=re.escape(f"lacks {name}")):
        fdccii.analyse("sky130", "tt", path)


def test_op_of_another_corner_fails():
    with pytest.raises(ZoutError, match="not one at ff"):
        fdccii.analyse("sky130", "ff", case("sky130")[0])


DC_LOG = {"rx_plus_ohm": "31.2", "rx_minus_ohm": "31.2", "vx_vy_plus": "0.998", "vx_vy_minus": "0.998",
          "z_offset_plus_ua": "0.0554", "z_offset_minus_ua": "-0.0554"}


def dc_log(**changes):
    return "".join(f"{name} = {value}\n" for name, value in (DC_LOG | changes).items() if value is not None)


def test_whole_bench_figures_are_read():
    found = fdccii.read_figures(dc_log(), fdccii.DC_FIGURES)
    assert found["z_offset_minus_ua"] == pytest.approx(-0.0554)


@pytest.mark.parametrize("text", [
    dc_log(rx_minus_ohm=None),
    dc_log(z_offset_plus_ua=None),
    dc_log(rx_minus_ohm="3l.2"),
    dc_log(z_offset_minus_ua="0.05S4"),
    dc_log(rx_minus_ohm="nan"),
    dc_log() + "z_offset_plus_ua = 0.0554\n",
], ids=["missing", "missing offset", "letter", "letter in offset", "nan", "twice"])
def test_missing_or_garbled_bench_figures_fail(text):
    with pytest.raises(ZoutError):
        fdccii.read_figures(text, fdccii.DC_FIGURES)


@pytest.mark.parametrize("line", ["mfoo XP GP VDD VDD pfet", "xout_p GP guard_ring_p_m"])
def test_garbled_schematic_line_fails(line):
    text = f".subckt fdccii VDD XP GP\n{line}\n.ends fdccii\n"
    with pytest.raises(ZoutError):
        fdccii.block_devices(load_kit("sky130"), text)


# committed files

@pytest.mark.parametrize("kit", KITS)
def test_committed_deck_is_the_generated_one(kit):
    assert (ROOT / fdccii.DECKS[kit]).read_text() == fdccii.deck(kit)


@pytest.mark.parametrize("kit", KITS)
def test_committed_figures_name_their_command(kit):
    _, figures, dc = case(kit)
    for path, command in ((figures, f"{fdccii.COMMAND} "), (dc, f"signoff sim {zout.KITS[kit]['config']} dc --corner tt")):
        lines = path.read_text().splitlines()
        assert lines[0].startswith(f"# command: {command}")
        assert re.fullmatch(r"# commit: [0-9a-f]{40}", lines[1])


def test_shrunk_block_differs_only_in_its_iafccms():
    text = fdccii.block_text()
    plain, shrunk = fdccii.instances(text)[1], fdccii.instances(fdccii.shrunk(text), fdccii.SHRINK)[1]
    changed = [(first, second) for first, second in zip(plain, shrunk) if first != second]
    assert len(plain) == len(shrunk) and len(changed) == 6
    assert all(second[2] == f"{first[2]}{zout.REG_W_MIN}" and first[:2] == second[:2] for first, second in changed)


def test_kept_op_without_its_figures_file_fails(tmp_path):
    op, _, _ = case("sky130")
    lone = tmp_path / op.name
    lone.write_bytes(op.read_bytes())
    with pytest.raises(ZoutError, match="no figures file"):
        fdccii.main(["--kit", "sky130", "--corner", "tt", "--op", str(lone)])
