import math

import pytest

from divvy_cells.analysis import wires
from divvy_cells.analysis.wires import WireError

SHEET = """.. list-table:: Figures at each corner, extracted / schematic
   :header-rows: 1

   * - figure
     - limit
     - tt
     - ss
     - ff
     - worst
     - unit
   * - supply current, IBIAS included (``dc.idd_ma``)
     - at most 1.5
     - {tt} / 1.3
     - {ss} / 1.4
     - {ff} / 1.2
     - ss
     - mA
   * - Iz/Ix -3 dB, ZP (``ac.iz_bw_plus_mhz``)
     - at least 100
     - 160 / 170
     - 150 / 160
     - 170 / 180
     - ss
     - MHz
   * - Iz/Ix -3 dB, ZN (``ac.iz_bw_minus_mhz``)
     - at least 100
     - 161 / 170
     - {bw} / 160
     - 171 / 180
     - ss
     - MHz
"""


def sheet(tt="1.3", ss="1.4", ff="1.2", bw="151"):
    return SHEET.format(tt=tt, ss=ss, ff=ff, bw=bw)


@pytest.fixture(scope="module")
def sky130_block():
    return wires.laid_out("sky130")


@pytest.fixture(scope="module", params=["sky130", "sg13g2"])
def magic(request, tmp_path_factory):
    work = tmp_path_factory.mktemp(f"rc-{request.param}")
    return request.param, *wires.magic_rc(request.param, work)


def test_xp_trunk_against_a_hand_calculation(sky130_block):
    kit, block, _ = sky130_block
    trunk = wires.trunks(block, "XP")[0]

    # 90.945 um of 0.33 um metal 4 at 0.047 ohm a square is 275.59 squares, 12.953 ohm
    assert trunk.length == 90945 and trunk.width == 330
    assert trunk.ohm(kit) == pytest.approx(12.953, abs=0.001)


def test_supply_drop_and_pole_against_a_hand_calculation(sky130_block):
    kit, block, canvas = sky130_block
    netlist = "\n".join(f"C{k} {net} VSS 100f" for k, net in enumerate(wires.RC_NETS))
    report = wires.report("sky130", netlist, "a test netlist", current=1.421e-3, band=154.86e6)

    # 1.421 mA through 10.66 ohm is 15.15 mV; 19.84 ohm and 100 fF make a pole at 80.2 GHz
    assert report.nets["VDD"].farthest == pytest.approx(10.66, abs=0.01)
    assert report.drops["VDD"] == pytest.approx(15.15e-3, rel=1e-3)
    assert report.nets["XP"].farthest == pytest.approx(19.84, abs=0.01)
    assert report.pole("XP") == pytest.approx(80.2e9, rel=0.002)


def test_xp_against_magics_rc_extraction(magic):
    kit, netlist, res = magic
    found = wires.compare(kit, netlist, res)
    assert found.agrees, found
    assert found.distance <= wires.MAGIC_SNAP


def test_magic_node_just_past_the_snap_is_not_taken(magic):
    kit, netlist, res = magic
    found = wires.compare(kit, netlist, res)
    again = wires.compare(kit, netlist, res, snap=math.ceil(found.distance))
    assert again.node == found.node
    try:
        closer = wires.compare(kit, netlist, res, snap=math.floor(found.distance) - 1)
    except WireError as error:
        assert "no node within" in str(error)
    else:
        assert closer.node != found.node


def test_port_node_away_from_the_pin_fails(magic):
    kit, netlist, res = magic
    label = wires.magic_label(netlist, "XP")
    line = next(line for line in res.splitlines() if line.startswith(f'rnode "{label}" '))
    fields = line.split()
    moved = " ".join(fields[:4] + [str(int(fields[4]) + 100)] + fields[5:])
    with pytest.raises(WireError, match="does not lie at the pin's centre"):
        wires.compare(kit, netlist, res.replace(line, moved))


@pytest.mark.parametrize("first, second, agrees", [(1.0, 1.2999, True), (1.2999, 1.0, True),
                                                   (1.0, 1.3001, False), (1.3001, 1.0, False)])
def test_agreement_just_inside_and_past_the_limit(first, second, agrees):
    assert wires.agree(first, second) is agrees


@pytest.mark.parametrize("value", [0, -1.0, math.nan, math.inf, True, "1.0", None])
def test_agreement_refuses_what_is_not_a_resistance(value):
    with pytest.raises(WireError, match="is not a resistance"):
        wires.agree(value, 1.0)
    with pytest.raises(WireError, match="is not a resistance"):
        wires.agree(1.0, value)


def test_solve_series_parallel_and_apart():
    edges = [("a", "b", 1.0), ("b", "c", 2.0), ("b", "c", 2.0), ("d", "e", 1.0)]
    assert wires.solve(edges, "a", ["a", "b", "c", "d"]) == [0.0, pytest.approx(1.0), pytest.approx(2.0), None]


def small_network(first, second):
    """A pin with two landings, each through one resistor."""
    wire = wires.Network("XP")
    wire.pin = wire.node("met4", 0, 0)
    for x, ohm in ((1000, first), (2000, second)):
        landing = wire.node("met2", x, 0)
        wire.resistor(wire.pin, landing, ohm, "met4", 1.0)
        wire.landings.append(landing)
    return wire


@pytest.mark.parametrize("first, second, at", [(2.0, 3.0, 2000), (3.0, 2.0, 1000)])
def test_farthest_landing_is_the_greatest_resistance(first, second, at):
    wire = small_network(first, second)
    ohm, landing = wire.farthest()
    assert ohm == pytest.approx(3.0)
    assert wire.describe(landing) == f"met2 at ({at / 1000:g}, 0) um"


def test_landing_not_joined_to_the_pin_fails():
    wire = small_network(2.0, 3.0)
    wire.landings.append(wire.node("met2", 5000, 0))
    with pytest.raises(WireError, match=r"met2 at \(5, 0\) um is not joined"):
        wire.farthest()


@pytest.mark.parametrize("first, second, node", [(1.0, 2.0, "p.n1"), (2.0, 1.0, "p.n2")])
def test_magic_node_least_in_resistance_is_taken(first, second, node):
    edges = [("p", "p.n1", first), ("p", "p.n2", second), ("p.n3", "p.n4", 0.5)]
    assert wires.nearest_node(edges, "p", ["p.n1", "p.n2", "p.n3"]) == (pytest.approx(1.0), node)


def test_magic_nodes_none_joined_to_the_port_fail():
    with pytest.raises(WireError, match="none of Magic's nodes"):
        wires.nearest_node([("p", "p.n1", 1.0), ("p.n3", "p.n4", 0.5)], "p", ["p.n3", "p.n4"])


@pytest.mark.parametrize("line", ['rnode "a.n1" 0 10.5 12 x 0', 'rnode a.n1 0 10.5 12 14 0', 'rnode "a.n1" 0 1 2', ""])
def test_garbled_node_line_fails(line):
    with pytest.raises(WireError, match="not a node line"):
        wires.rnode_line(line)


@pytest.mark.parametrize("line", ['resist "a" "a.n1" 0', 'resist "a" "a.n1" -2.5', 'resist "a" "a.n1" nan',
                                  'resist "a" "a.n1" x', 'resist "a" a.n1 2.5', 'resist "a" "a.n1"'])
def test_garbled_resist_line_fails(line):
    with pytest.raises(WireError, match="not a resistor line"):
        wires.resist_line(line)


def test_magic_network_of_a_label():
    text = '\n'.join(['rnode "label0x" 0 1 2 3 0', 'rnode "label0x.n1" 0 1 4 5 0', 'rnode "label10x" 0 1 6 7 0',
                      'resist "label0x" "label0x.n1" 2.5', 'resist "label10x" "label10x.n2" 1.0'])
    edges, positions = wires.magic_network(text, "label0x")
    assert edges == [("label0x", "label0x.n1", 2.5)]
    assert positions == {"label0x": (2, 3), "label0x.n1": (4, 5)}


@pytest.mark.parametrize("text, says", [
    ('rnode "label0x.n1" 0 1 4 5 0\nresist "label0x.n1" "label0x.n2" 1', "no node label0x"),
    ('rnode "label0x" 0 1 2 3 0', "no resistor of label0x"),
    ('rnode "label0x" 0 1 2 3 0\nresist "label0x" "label1x.n2" 1', "joins the net to another"),
])
def test_magic_network_missing_or_crossed_fails(text, says):
    with pytest.raises(WireError, match=says):
        wires.magic_network(text, "label0x")


@pytest.mark.parametrize("text, count", [("Rw1 XP XP__label0xn3 1\nRw2 XN XN__label1xn3 1", 1),
                                         ("Rw1 XP XP__label0xn3 1\nRw2 XP XP__label2xn3 1", 2),
                                         ("Rw1 XN XN__label1xn3 1\nRw2 XXP XXP__label0xn3 1", 0)])
def test_magic_label_is_one_and_only_one(text, count):
    if count == 1:
        assert wires.magic_label(text, "XP") == "label0x"
    else:
        with pytest.raises(WireError, match=f"names {count} labels"):
            wires.magic_label(text, "XP")


@pytest.mark.parametrize("text, value", [("1.5f", 1.5e-15), ("2meg", 2e6), ("3", 3.0), ("4.7e-3", 4.7e-3), ("10m", 1e-2)])
def test_spice_values(text, value):
    assert wires.spice_value(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "f", "1.5x", "1..5", "abc"])
def test_garbled_spice_value_fails(text):
    with pytest.raises(WireError, match="is not a SPICE value"):
        wires.spice_value(text)


def test_net_capacitance_counts_each_capacitor_on_one_end():
    text = "C1 XP VSS 1f\nC2 XP ZP 2f\nC3 XP XP 5f\nX1 XP ZP sub\nC4 ZP VSS 4f"
    assert wires.net_capacitance(text, ["XP", "ZP"]) == pytest.approx({"XP": 3e-15, "ZP": 6e-15})


@pytest.mark.parametrize("text, says", [("C1 XP VSS 1f", "no capacitor on ZP"), ("C1 XP VSS", "is not a capacitor"),
                                        ("C1 XP ZP 1q", "is not a SPICE value")])
def test_net_capacitance_missing_or_garbled_fails(text, says):
    with pytest.raises(WireError, match=says):
        wires.net_capacitance(text, ["XP", "ZP"])


@pytest.mark.parametrize("values, worst", [(("1.3", "1.4", "1.2"), "ss"), (("1.4", "1.3", "1.2"), "tt"),
                                           (("1.2", "1.3", "1.4"), "ff")])
def test_supply_current_takes_the_greatest_corner(values, worst):
    current, source = wires.supply_current(sheet(*values))
    assert current == pytest.approx(1.4e-3)
    assert source == f"dc.idd_ma at {worst}"


@pytest.mark.parametrize("bw, value, source", [("151", 150e6, "ac.iz_bw_plus_mhz at ss"),
                                               ("149", 149e6, "ac.iz_bw_minus_mhz at ss")])
def test_bandwidth_takes_the_least_of_both_outputs(bw, value, source):
    assert wires.bandwidth(sheet(bw=bw)) == (pytest.approx(value), source)


@pytest.mark.parametrize("text, says", [(sheet().replace("dc.idd_ma", "dc.idd_ua"), "holds 0 rows of dc.idd_ma"),
                                        (sheet(ss="n/a"), "holds 'n/a' at ss"),
                                        (sheet().replace("   :header-rows: 1\n", ""), "in no table with a header"),
                                        (sheet().replace("     - ff\n", ""), "does not match its header")])
def test_missing_or_garbled_datasheet_fails(text, says):
    with pytest.raises(WireError, match=says):
        wires.supply_current(text)


@pytest.mark.parametrize("argv, says", [(["--kit", "sky130", "--extracted", "sky130=/no/such.spice"], "is missing"),
                                        (["--kit", "sky130", "--idd", "sky130=abc"], "is not a number"),
                                        (["--kit", "sky130", "--idd", "nokit=1.4"], "takes KIT=VALUE")])
def test_command_refuses_missing_or_garbled_input(argv, says):
    with pytest.raises(WireError, match=says):
        wires.main(argv)
