from dataclasses import dataclass

from .row import device_implant, even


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


def ring_implant(kit, polarity):
    layer = "pplus" if polarity == "n" else "nplus"
    return layer if layer in kit.layers else None


def ring_width(kit):
    r = kit.rules
    width = max(r["tap_width"], r["cont_size"] + 2 * r["cont_tap_enc"],
                r["via1_size"] + 2 * r["met1_via1_enc"])
    if kit.has_li:
        width = max(width, r["mcon_size"] + 2 * r["met1_mcon_enc"])
    return even(kit, width)


def ring_metal(kit):
    """Width of the ring's metal 1, drawn from the outer edge just far enough to cover the cuts."""
    r = kit.rules
    width = ring_width(kit)
    if kit.has_li:
        cover = (width + r["mcon_size"]) // 2 + r["met1_mcon_enc"]
    else:
        cover = (width + r["cont_size"]) // 2 + r["met1_cont_enc"]
    return min(width, kit.snap(max(cover, r["met1_width"], r["via1_size"] + 2 * r["met1_via1_enc"])))


def inner_box(canvas, kit, polarity):
    """Smallest hole for the ring that keeps every rule to what is already drawn inside."""
    r = kit.rules
    diff_space = r["tap_ndiff_space"] if polarity == "n" else r["tap_pdiff_space"]
    inset = ring_width(kit) - ring_metal(kit)
    needs = [("diff", diff_space), ("poly", r["poly_tap_space"]), ("cont", r["polycont_diff_space"]),
             ("met1", r["met1_space"] - inset)]
    inside = device_implant(kit, polarity)
    outside = ring_implant(kit, polarity)
    if inside:
        space = max(r["implant_tap_enc"], r["implant_opposite_diff_space"]) if outside \
            else kit.optional("implant_ntap_space")
        needs.append((inside, space))
    if outside:
        needs.append(("diff", r["implant_tap_enc"] + r["implant_opposite_diff_space"]))
        if polarity == "n":
            needs.append(("gate", r["implant_tap_enc"] + kit.optional("implant_ngate_space")))
    if polarity == "n" and "hvntm" in kit.layers:
        needs.append(("hvntm", r["hvntm_pdiff_space"]))
    if polarity == "n" and kit.optional("polycont_pdiff_space"):
        needs.append(("cont", kit.optional("polycont_pdiff_space")))
    if kit.has_li:
        needs.append(("li", r["li_space"]))
    boxes = []
    for layer, space in needs:
        extent = gate_extent(canvas) if layer == "gate" else _extent(canvas, layer)
        if extent is not None:
            boxes.append(_grow(extent, kit.snap(space)))
    return _union(boxes)


def gate_extent(canvas):
    """Box of every gate: the poly's x extent over the diffusion's y extent."""
    poly = _extent(canvas, "poly")
    diff = _extent(canvas, "diff")
    return (poly[0], diff[1], poly[2], diff[3])


def draw_ring(canvas, kit, polarity, inner):
    """A closed tap ring around inner: tap, implant, contacts, local interconnect and metal 1."""
    r = kit.rules
    width = ring_width(kit)
    outer = _grow(inner, width)
    x0, y0, x1, y1 = outer
    sides = [
        (x0, y0, x1, y0 + width),
        (x0, y1 - width, x1, y1),
        (x0, y0 + width, x0 + width, y1 - width),
        (x1 - width, y0 + width, x1, y1 - width),
    ]
    canvas.ring("tap", outer, width)
    implant = ring_implant(kit, polarity)
    if implant:
        enc = r["implant_tap_enc"]
        canvas.ring(implant, _grow(outer, enc), width + 2 * enc)

    # the bottom and top rows of cuts run into the corners, so that no corner leaves a gap, and
    # keep the end enclosures of the tap and the metal above along the ring
    cont = r["cont_size"]
    along = max(r["cont_tap_enc"], r["cont_space"] - r["cont_tap_enc"])
    above = r["li_cont_enc_end"] if kit.has_li else r["met1_cont_enc_end"]
    end = max(r["cont_tap_enc"], kit.optional("cont_tap_enc_end"), above)
    for index, side in enumerate(sides):
        margin = (end, r["cont_tap_enc"]) if index < 2 else (r["cont_tap_enc"], along)
        canvas.cuts("cont", side, cont, r["cont_space"], margin)
    if kit.has_li:
        canvas.ring("li", outer, width)
        along = max(r["li_mcon_enc"], r["mcon_space"])
        end = max(r["li_mcon_enc"], r["met1_mcon_enc_end"])
        for index, side in enumerate(sides):
            margin = (end, r["li_mcon_enc"]) if index < 2 else (r["li_mcon_enc"], along)
            canvas.cuts("mcon", side, r["mcon_size"], r["mcon_space"], margin)
    metal = ring_metal(kit)
    canvas.ring("met1", outer, metal)
    return Ring(outer=outer, inner=inner, width=width, metal=metal, sides=sides)
