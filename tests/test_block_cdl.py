import re
from collections import Counter
from pathlib import Path

import pytest

from divvy_cells.blocks import BLOCKS, SchematicError, instances
from divvy_cells.blocks import fdccii
from divvy_cells.checks.klayout_lvs import run_cell
from divvy_cells.kit import load_kit
from divvy_cells.views import cdl

KIT = load_kit("sg13g2")
TEXT = BLOCKS["fdccii"].read_text()
VIEWS = Path(__file__).parent.parent / "views" / "sg13g2" / "cdl"
NULL_LINE = "xnull_p GP VSS MP GP guard_ring_p_null\n"


def devices(text):
    """The M lines of a CDL text as (drain, gate, source, body, model, w, l), with its ports."""
    ports = re.search(r"(?m)^\.SUBCKT \S+ (.*)$", text)[1].split()
    found = []
    for line in text.splitlines():
        if line.startswith("M"):
            name, *terminals = line.split()
            found.append(tuple(terminals))
    return ports, found


def expected(text):
    """The block's devices from each cell's committed CDL view, placed by the schematic's instance lines."""
    _, found = instances(text, "fdccii")
    every = []
    for instance, nets, cell in found:
        ports, cell_devices = devices((VIEWS / f"{cell}.cdl").read_text())
        on = dict(zip(ports, nets))
        for drain, gate, source, body, *rest in cell_devices:
            mapped = [on.get(net, f"{instance}.{net}".upper()) for net in (drain, gate, source, body)]
            if len(set(mapped)) > 1:
                every.append((*mapped, *rest))
    return Counter(every)


def test_block_cdl_holds_every_device_of_the_flat_schematic_once():
    text = cdl.render_block(KIT, "fdccii", TEXT)
    ports, found = devices(text)
    assert ports == fdccii.PORTS
    names = [line.split()[0] for line in text.splitlines() if line.startswith("M")]
    assert len(names) == len(set(names)) == len(found)
    assert Counter(found) == expected(TEXT)
    assert (VIEWS / "fdccii.cdl").read_text() == text


def test_block_cdl_without_one_primitive_is_seen():
    assert NULL_LINE in TEXT
    _, found = devices(cdl.render_block(KIT, "fdccii", TEXT.replace(NULL_LINE, "")))
    missing = expected(TEXT) - Counter(found)
    assert sum(missing.values()) == 2
    assert all(device[:4] == ("GP", "VSS", "MP", "GP") for device in missing)


def test_instance_with_too_few_nets_fails():
    with pytest.raises(ValueError, match="xnull_p has 3 nets"):
        cdl.render_block(KIT, "fdccii", TEXT.replace(NULL_LINE, "xnull_p GP VSS MP guard_ring_p_null\n"))


@pytest.mark.parametrize("text", ["", "* nothing\n", ".subckt fdccii A B\n.ends\n",
                                  ".subckt fdccii A B\nr1 A B 1k\n.ends\n"])
def test_missing_or_garbled_schematic_fails(text):
    with pytest.raises(SchematicError):
        cdl.render_block(KIT, "fdccii", text)


@pytest.fixture(scope="module")
def block_gds(tmp_path_factory):
    root = tmp_path_factory.mktemp("build")
    (root / "sg13g2" / "gds").mkdir(parents=True)
    (root / "sg13g2" / "cdl").mkdir(parents=True)
    _, canvas = fdccii.layout(KIT)
    canvas.write_gds(root / "sg13g2" / "gds" / "fdccii.gds")
    return root


def test_kit_deck_matches_the_block(block_gds):
    (block_gds / "sg13g2" / "cdl" / "fdccii.cdl").write_text(cdl.render_block(KIT, "fdccii", TEXT))
    assert run_cell(KIT, block_gds, "fdccii") is True


def test_kit_deck_sees_a_primitive_left_out_of_the_cdl(block_gds):
    (block_gds / "sg13g2" / "cdl" / "fdccii.cdl").write_text(
        cdl.render_block(KIT, "fdccii", TEXT.replace(NULL_LINE, "")))
    assert run_cell(KIT, block_gds, "fdccii") is False
