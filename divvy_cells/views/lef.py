from ..draw import groups
from .spice import TEMPLATES

def _um(nm):
    return f"{nm / 1000:.3f}"


def _rect(box):
    return " ".join(_um(v) for v in box)


def _inside(a, b):
    return b[0] <= a[0] and b[1] <= a[1] and a[2] <= b[2] and a[3] <= b[3]


def _cut(box, holes):
    """What is left of a box once every hole is taken out, as boxes that do not overlap."""
    pieces = [box]
    for hole in holes:
        kept = []
        for x0, y0, x1, y1 in pieces:
            hx0, hy0, hx1, hy1 = max(x0, hole[0]), max(y0, hole[1]), min(x1, hole[2]), min(y1, hole[3])
            if hx0 >= hx1 or hy0 >= hy1:
                kept.append((x0, y0, x1, y1))
                continue
            sides = ((x0, y0, hx0, y1), (hx1, y0, x1, y1), (hx0, y0, hx1, hy0), (hx0, hy1, hx1, y1))
            kept += [piece for piece in sides if piece[0] < piece[2] and piece[1] < piece[3]]
        pieces = kept
    return pieces


def _claim(cell, metal, pin_boxes, boxes):
    """Give each pin every shape connected to its metal, and return the shapes left over."""
    pinned = [box for rects in pin_boxes.values() for box in rects]
    shapes = list(dict.fromkeys(boxes + pinned))
    labels = groups(shapes)

    # one net for each group
    nets = {}
    for net, rects in pin_boxes.items():
        for box in rects:
            nets.setdefault(labels[shapes.index(box)], set()).add(net)
    for group in nets.values():
        if len(group) > 1:
            raise ValueError(f"{cell}: {metal} metal joins pins {' and '.join(sorted(group))}")

    extra = {net: [] for net in pin_boxes}
    rest = []
    for k, box in enumerate(shapes):
        group = nets.get(labels[k])
        if group is None:
            rest.append(box)
            continue
        (net,) = group
        if not any(_inside(box, r) for r in pin_boxes[net]):
            extra[net].append(box)
    for net, rects in extra.items():
        extra[net] = [box for box in rects
                      if not any(other != box and _inside(box, other) for other in rects)]
    return extra, rest


def render(kit, primitive, canvas):
    names = kit.lef
    x0, y0, x1, y1 = canvas.boundary
    nets = [net for net in primitive.ports() if any(pin[0] == net for pin in canvas.pins)]

    # pin boxes by layer
    drawn = {}
    for net, metal, box in canvas.pins:
        if net in nets:
            drawn.setdefault(metal, {}).setdefault(net, [])
            if box not in drawn[metal][net]:
                drawn[metal][net].append(box)

    # shapes joined to a pin, and obstructions
    ports = {net: {} for net in nets}
    obstructions = []
    for metal in kit.lef:
        boxes = list(dict.fromkeys(canvas.boxes(metal)))
        pin_boxes = drawn.get(metal, {})
        extra, rest = _claim(primitive.name, metal, pin_boxes, boxes)
        for net, rects in pin_boxes.items():
            ports[net][metal] = rects + extra[net]
        if rest:
            obstructions.append((names.get(metal, metal), [_rect(box) for box in rest]))

    # pins on layers outside the list keep their drawn boxes
    for metal, pin_boxes in drawn.items():
        for net, rects in pin_boxes.items():
            ports[net].setdefault(metal, rects)

    pins = []
    for net in nets:
        layers = [(names.get(metal, metal), [_rect(box) for box in rects])
                  for metal, rects in ports[net].items()]
        use = "GROUND" if net == kit.polarity("n", "body") else "POWER" if net == kit.polarity("p", "body") else "SIGNAL"
        pins.append({"net": net, "use": use, "layers": layers})
    return TEMPLATES.get_template("cell.lef.j2").render(
        kit=kit.name, name=primitive.name, width=_um(x1 - x0), height=_um(y1 - y0),
        pins=pins, obstructions=obstructions)


def render_block(kit, name, ports, canvas):
    """A block's LEF: its pins as drawn, its own wires above the cells as obstructions, and every
    layer below them obstructed over the whole block, each obstruction cut back from the pins of its layer."""
    names = kit.lef
    x0, y0, x1, y1 = canvas.boundary
    pins = []
    for net in ports:
        rects = {}
        for pin_net, metal, box in canvas.pins:
            if pin_net == net:
                rects.setdefault(names.get(metal, metal), []).append(_rect(box))
        if not rects:
            raise ValueError(f"{name}: port {net} has no pin")
        use = "GROUND" if net == kit.polarity("n", "body") else "POWER" if net == kit.polarity("p", "body") else "SIGNAL"
        pins.append({"net": net, "use": use, "layers": list(rects.items())})
    pinned = {(metal, box) for _, metal, box in canvas.pins}
    obstructions = []
    for metal in kit.lef:
        drawn = [box for box in canvas.boxes(metal) if (metal, box) not in pinned]
        boxes = list(dict.fromkeys(drawn)) if metal in ("met3", "met4") else [canvas.boundary]
        holes = [box for pin_metal, box in pinned if pin_metal == metal]
        rects = [_rect(piece) for box in boxes for piece in _cut(box, sorted(holes))]
        if rects:
            obstructions.append((names.get(metal, metal), rects))
    return TEMPLATES.get_template("cell.lef.j2").render(
        kit=kit.name, name=name, width=_um(x1 - x0), height=_um(y1 - y0), pins=pins, obstructions=obstructions)
