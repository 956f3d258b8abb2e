from dataclasses import dataclass

from .row import even_ceil


@dataclass
class Ring:
    outer: tuple
    inner: tuple
    width: int
    metal: int
    sides: list


def _grow(box, by):
    return (box[0] - by, box[1] - by, box[2] + by, box[3] + by)


def _union(boxes):
    return (min(b[0] for b in boxes), min(b[1] for b in boxes),
            max(b[2] for b in boxes), max(b[3] for b in boxes))


def _extent(canvas, layer):
    boxes = canvas.boxes(layer)
    return _union(boxes) if boxes else None


def ring_width(kit, polarity):
    rule = lambda name: kit.rule(name, polarity)
    cut = kit.met1_cut
    width = max(rule("tap_width"), rule("cont_size") + 2 * rule("cont_tap_enc"),
                rule("via1_size") + 2 * rule("met1_via1_enc"), rule(f"{cut}_size") + 2 * rule(f"met1_{cut}_enc"))
    return even_ceil(kit, width)


def ring_metal(kit, polarity):
    """Width of the ring's metal 1, drawn from the outer edge just far enough to cover the cuts."""
    rule = lambda name: kit.rule(name, polarity)
    width = ring_width(kit, polarity)
    cut = kit.met1_cut
    cover = (width + rule(f"{cut}_size")) // 2 + rule(f"met1_{cut}_enc")
    return min(width, kit.ceil(max(cover, rule("met1_width"), rule("via1_size") + 2 * rule("met1_via1_enc"))))


def inner_box(canvas, kit, polarity):
    """Smallest hole for the ring that keeps every rule to what is already drawn inside."""
    rule = lambda name: kit.rule(name, polarity)
    inset = ring_width(kit, polarity) - ring_metal(kit, polarity)
    needs = [("diff", rule("tap_diff_space")), ("poly", rule("poly_tap_space")),
             ("cont", rule("polycont_tap_space")), ("met1", rule("met1_space") - inset)]
    inside = kit.polarity(polarity, "implant")
    outside = kit.polarity(polarity, "ring_implant")
    if inside:
        needs.append((inside, rule("implant_tap_space")))
    if outside:
        needs.append(("diff", rule("implant_tap_enc") + rule("implant_opposite_diff_space")))
        needs.append(("gate", rule("implant_tap_enc") + rule("ring_implant_gate_space")))
    for marker in kit.polarity(polarity, "markers"):
        needs.append((marker, rule(f"{marker}_tap_space")))
    if kit.local:
        needs.append((kit.local[0], rule(f"{kit.local[0]}_space")))
    boxes = []
    for layer, space in needs:
        extent = gate_extent(canvas) if layer == "gate" else _extent(canvas, layer)
        if extent is not None:
            boxes.append(_grow(extent, kit.ceil(space)))
    return _union(boxes)


def gate_extent(canvas):
    """Box of every gate: the poly's x extent over the diffusion's y extent."""
    poly = _extent(canvas, "poly")
    diff = _extent(canvas, "diff")
    return (poly[0], diff[1], poly[2], diff[3])


def draw_ring(canvas, kit, polarity, inner):
    """A closed tap ring around inner: tap, implant, contacts, the local interconnect where the kit has it, and metal 1."""
    rule = lambda name: kit.rule(name, polarity)
    width = ring_width(kit, polarity)
    outer = _grow(inner, width)
    x0, y0, x1, y1 = outer
    sides = [
        (x0, y0, x1, y0 + width),
        (x0, y1 - width, x1, y1),
        (x0, y0 + width, x0 + width, y1 - width),
        (x1 - width, y0 + width, x1, y1 - width),
    ]
    canvas.ring("tap", outer, width)
    implant = kit.polarity(polarity, "ring_implant")
    if implant:
        enc = rule("implant_tap_enc")
        canvas.ring(implant, _grow(outer, enc), width + 2 * enc)

    # the bottom and top rows of cuts run into the corners, so that no corner leaves a gap, and
    # keep the end enclosures of the tap and the conductor above along the ring
    cont = rule("cont_size")
    above = kit.local[0] if kit.local else "met1"
    along = max(rule("cont_tap_enc"), rule("cont_space") - rule("cont_tap_enc"))
    end = max(rule("cont_tap_enc_end"), rule(f"{above}_cont_enc_end"))
    for index, side in enumerate(sides):
        margin = (end, rule("cont_tap_enc")) if index < 2 else (rule("cont_tap_enc"), along)
        canvas.cuts("cont", side, cont, rule("cont_space"), margin)
    if kit.local:
        local, cut = kit.local
        canvas.ring(local, outer, width)
        enc = rule(f"{local}_{cut}_enc")
        along = max(enc, rule(f"{cut}_space"))
        end = max(enc, rule(f"met1_{cut}_enc_end"))
        for index, side in enumerate(sides):
            margin = (end, enc) if index < 2 else (enc, along)
            canvas.cuts(cut, side, rule(f"{cut}_size"), rule(f"{cut}_space"), margin)
    metal = ring_metal(kit, polarity)
    canvas.ring("met1", outer, metal)
    return Ring(outer=outer, inner=inner, width=width, metal=metal, sides=sides)
