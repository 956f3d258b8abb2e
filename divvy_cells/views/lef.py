from .spice import TEMPLATES

LEF_LAYERS = ("li", "met1", "met2", "met3")


def _um(nm):
    return f"{nm / 1000:.3f}"


def _rect(box):
    return " ".join(_um(v) for v in box)


def render(kit, primitive, canvas):
    names = kit.lef
    x0, y0, x1, y1 = canvas.boundary
    pins = []
    pinned = set()
    for net in primitive.ports():
        layers = []
        for pin_net, metal, box in canvas.pins:
            if pin_net == net:
                layers.append((names.get(metal, metal), [_rect(box)]))
                pinned.add((metal, box))
        if layers:
            use = "GROUND" if net == "VSS" else "POWER" if net == "VDD" else "SIGNAL"
            pins.append({"net": net, "use": use, "layers": layers})
    obstructions = []
    for metal in LEF_LAYERS:
        if metal not in kit.layers:
            continue
        rects = [_rect(box) for box in canvas.boxes(metal) if (metal, box) not in pinned]
        if rects:
            obstructions.append((names.get(metal, metal), rects))
    return TEMPLATES.get_template("cell.lef.j2").render(
        kit=kit.name, name=primitive.name, width=_um(x1 - x0), height=_um(y1 - y0),
        pins=pins, obstructions=obstructions)
