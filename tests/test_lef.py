import re
from collections import deque
from dataclasses import dataclass, field

import klayout.db as db
import pytest

from divvy_cells.blocks import fdccii
from divvy_cells.draw import Canvas
from divvy_cells.kit import load_kit
from divvy_cells.primitives import cell_names, make
from divvy_cells.views import lef


class LefError(ValueError):
    pass


@dataclass
class Macro:
    name: str
    pins: dict = field(default_factory=dict)
    obstructions: list = field(default_factory=list)


def _take(tokens):
    if not tokens:
        raise LefError("LEF ends early")
    return tokens.popleft()


def _statement(tokens):
    words = []
    while (word := _take(tokens)) != ";":
        words.append(word)
    return words


def _expect(tokens, word):
    found = _take(tokens)
    if found != word:
        raise LefError(f"expected {word}, found {found}")


def _shapes(tokens, closing):
    """LAYER and RECT statements up to END; rectangles come back in nm."""
    shapes = []
    layer = None
    while (word := _take(tokens)) != "END":
        if word == "LAYER":
            words = _statement(tokens)
            if len(words) != 1:
                raise LefError(f"LAYER takes one name, not {words}")
            layer = words[0]
        elif word == "RECT":
            words = _statement(tokens)
            if len(words) != 4 or layer is None:
                raise LefError(f"RECT {' '.join(words)} in {closing} is malformed")
            try:
                box = tuple(round(float(w) * 1000) for w in words)
            except ValueError:
                raise LefError(f"RECT {' '.join(words)} has a non-number") from None
            if box[0] >= box[2] or box[1] >= box[3]:
                raise LefError(f"RECT {' '.join(words)} is empty")
            shapes.append((layer, box))
        else:
            raise LefError(f"unexpected {word} in {closing}")
    return shapes


def _pin(tokens, net):
    shapes = []
    while (word := _take(tokens)) != "END":
        if word == "PORT":
            shapes += _shapes(tokens, f"PIN {net}")
        elif word in ("DIRECTION", "USE", "SHAPE"):
            _statement(tokens)
        else:
            raise LefError(f"unexpected {word} in PIN {net}")
    _expect(tokens, net)
    return shapes


def _macro(tokens, name):
    macro = Macro(name)
    while (word := _take(tokens)) != "END":
        if word == "PIN":
            net = _take(tokens)
            macro.pins[net] = _pin(tokens, net)
        elif word == "OBS":
            macro.obstructions += _shapes(tokens, "OBS")
        elif word in ("CLASS", "ORIGIN", "FOREIGN", "SIZE", "SYMMETRY"):
            _statement(tokens)
        else:
            raise LefError(f"unexpected {word} in MACRO {name}")
    _expect(tokens, name)
    return macro


def parse_lef(text):
    tokens = deque(re.sub(r"#[^\n]*", "", text).replace(";", " ; ").split())
    macros = {}
    while tokens:
        word = tokens.popleft()
        if word == "MACRO":
            name = _take(tokens)
            macros[name] = _macro(tokens, name)
        elif word in ("VERSION", "BUSBITCHARS", "DIVIDERCHAR"):
            _statement(tokens)
        elif word == "END":
            _expect(tokens, "LIBRARY")
            if tokens:
                raise LefError("text after END LIBRARY")
        else:
            raise LefError(f"unexpected {word}")
    return macros


def covered_pins(macro):
    """Every (net, layer, obstruction) where an OBS rectangle overlaps a pin rectangle on its layer."""
    found = []
    for layer, obstruction in macro.obstructions:
        for net, shapes in macro.pins.items():
            for pin_layer, box in shapes:
                dx = min(box[2], obstruction[2]) - max(box[0], obstruction[0])
                dy = min(box[3], obstruction[3]) - max(box[1], obstruction[1])
                if pin_layer == layer and dx > 0 and dy > 0:
                    found.append((net, layer, obstruction))
    return found


def uncovered_metal(kit, canvas, macro):
    """Canvas shapes on LEF layers that stick out of the PIN and OBS rectangles."""
    found = []
    rects = macro.obstructions + [shape for shapes in macro.pins.values() for shape in shapes]
    for metal in kit.lef:
        name = kit.lef.get(metal, metal)
        index = canvas.layout.find_layer(*kit.layer(metal))
        if index is None:
            continue
        cover = db.Region([db.Box(*box) for layer, box in rects if layer == name])
        left = db.Region(canvas.cell.shapes(index)) - cover
        found += [(name, polygon.bbox()) for polygon in left.each()]
    return found


def built(kit, cell):
    primitive = make(kit, cell)
    canvas = primitive.layout()
    return canvas, parse_lef(lef.render(kit, primitive, canvas))[cell]


@pytest.mark.parametrize("cell", cell_names())
def test_no_obstruction_covers_a_pin(kit, cell):
    canvas, macro = built(kit, cell)
    assert macro.pins
    assert covered_pins(macro) == []


@pytest.mark.parametrize("cell", cell_names())
def test_all_metal_is_under_a_pin_or_obstruction(kit, cell):
    canvas, macro = built(kit, cell)
    assert uncovered_metal(kit, canvas, macro) == []


@pytest.fixture(scope="module", params=["sky130", "sg13g2"])
def block(request):
    kit = load_kit(request.param)
    _, canvas = fdccii.layout(kit)
    return kit, canvas, parse_lef(lef.render_block(kit, "fdccii", fdccii.PORTS, canvas))["fdccii"]


def test_no_obstruction_covers_a_pin_of_the_block(block):
    _, _, macro = block
    assert set(macro.pins) == set(fdccii.PORTS)
    assert covered_pins(macro) == []


def test_all_metal_of_the_block_is_under_a_pin_or_obstruction(block):
    kit, canvas, macro = block
    assert uncovered_metal(kit, canvas, macro) == []


def test_block_wires_are_exactly_their_pins_and_obstructions(block):
    kit, canvas, macro = block
    for metal in ("met3", "met4"):
        name = kit.lef.get(metal, metal)
        drawn = db.Region(canvas.cell.shapes(canvas.layout.find_layer(*kit.layer(metal)))).merged()
        pins = db.Region([db.Box(*box) for shapes in macro.pins.values() for layer, box in shapes if layer == name])
        obstructions = db.Region([db.Box(*box) for layer, box in macro.obstructions if layer == name])
        assert (pins & obstructions).is_empty()
        assert ((pins + obstructions) ^ drawn).is_empty()


def area(boxes):
    return sum((x1 - x0) * (y1 - y0) for x0, y0, x1, y1 in boxes)


@pytest.mark.parametrize("holes, left", [
    ([(40, 40, 60, 60)], 10000 - 400),
    ([(-10, 40, 20, 60)], 10000 - 400),
    ([(200, 200, 300, 300)], 10000),
    ([(0, 0, 100, 100)], 0),
    ([(0, 0, 50, 100), (40, 0, 100, 50)], 2500),
    ([(40, 0, 100, 50), (0, 0, 50, 100)], 2500),
])
def test_cut_leaves_the_box_less_its_holes(holes, left):
    pieces = lef._cut((0, 0, 100, 100), holes)
    assert area(pieces) == left
    assert db.Region([db.Box(*piece) for piece in pieces]).merged().area() == left
    assert all(not (db.Box(*piece) & db.Box(*hole)).area() for piece in pieces for hole in holes)


def test_lef_is_the_same_on_every_render(kit):
    texts = set()
    for _ in range(2):
        primitive = make(kit, "simple_mirror_n_m")
        texts.add(lef.render(kit, primitive, primitive.layout()))
    assert len(texts) == 1


class Stub:
    name = "stub"

    def ports(self):
        return ["A", "B"]


def stub_canvas(kit):
    canvas = Canvas(kit, "stub")
    canvas.pin("met2", "A", (0, 0, 1000, 200))
    canvas.rect("met2", 800, 0, 1400, 200)
    canvas.rect("met2", 1400, 0, 1600, 1000)
    canvas.rect("met2", 100, 50, 300, 150)
    canvas.rect("met2", 0, 2000, 500, 2200)
    canvas.pin("met2", "B", (2000, 0, 2400, 200))
    return canvas


def test_metal_joined_to_a_pin_goes_to_its_port():
    kit = load_kit("sky130")
    canvas = stub_canvas(kit)
    canvas.finish()
    macro = parse_lef(lef.render(kit, Stub(), canvas))["stub"]
    assert macro.pins["A"] == [("met2", box) for box in ((0, 0, 1000, 200), (800, 0, 1400, 200),
                                                          (1400, 0, 1600, 1000))]
    assert macro.pins["B"] == [("met2", (2000, 0, 2400, 200))]
    assert macro.obstructions == [("met2", (0, 2000, 500, 2200))]
    assert uncovered_metal(kit, canvas, macro) == []


def test_metal_joining_two_pins_is_refused():
    kit = load_kit("sky130")
    canvas = stub_canvas(kit)
    canvas.rect("met2", 1600, 0, 2000, 200)
    canvas.finish()
    with pytest.raises(ValueError, match="joins pins A and B"):
        lef.render(kit, Stub(), canvas)


GOOD = """VERSION 5.8 ;
MACRO cell
  CLASS BLOCK ;
  SIZE 2.000 BY 2.000 ;
  PIN A
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 0.500 2.000 0.700 ;
    END
  END A
  OBS
    LAYER met1 ;
      RECT 0.000 0.000 2.000 2.000 ;
{extra}  END
END cell

END LIBRARY
"""


def test_check_reports_an_obstruction_over_a_pin():
    assert covered_pins(parse_lef(GOOD.format(extra=""))["cell"]) == []
    text = GOOD.format(extra="    LAYER met2 ;\n      RECT 1.000 0.000 1.500 2.000 ;\n")
    assert covered_pins(parse_lef(text)["cell"]) == [("A", "met2", (1000, 0, 1500, 2000))]


def test_check_reports_metal_outside_the_lef():
    kit = load_kit("sky130")
    canvas, macro = built(kit, "simple_mirror_n_m")
    macro.obstructions = [shape for shape in macro.obstructions if shape[0] != "met1"]
    assert uncovered_metal(kit, canvas, macro)


@pytest.mark.parametrize("garbled", [
    "RECT 0.000 0.500 2.000 ;",
    "RECT 0.000 0.500 2.000 0.700",
    "RECT 0.000 0.500 2.000 0.7q0 ;",
])
def test_parser_refuses_a_garbled_rect(garbled):
    text = GOOD.format(extra="").replace("RECT 0.000 0.500 2.000 0.700 ;", garbled)
    with pytest.raises(LefError):
        parse_lef(text)
