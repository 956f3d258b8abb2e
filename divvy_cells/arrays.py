from dataclasses import dataclass

from .draw import Canvas, moved
from .row import DUMMY, RowDrawer, RowError, draw_implants, draw_row, even_ceil


@dataclass(frozen=True)
class Row:
    width: int
    length: int
    pattern: str


@dataclass
class Stack:
    tracks: dict
    spines: dict
    diffusion: list
    gates: list


def interdigitated(fingers):
    """ABBA and its repeats, for two devices of an even number of fingers each."""
    if fingers < 2 or fingers % 2:
        raise RowError(f"an interdigitated pair needs an even number of fingers a device, not {fingers}")
    return DUMMY + "ABBA" * (fingers // 2) + DUMMY


def common_centroid(fingers):
    """Two rows, the second the first with A and B swapped, each holding half of every device's fingers.

    Every finger of A in one row has one of B above or below it, so A and B share one centroid
    across the rows and along them.
    """
    if fingers < 2 or fingers % 2:
        raise RowError(f"a common-centroid pair needs an even number of fingers a device, not {fingers}")
    first = ("ABBA" * fingers)[:fingers]
    second = first.translate(str.maketrans("AB", "BA"))
    return [DUMMY + first + DUMMY, DUMMY + second + DUMMY]


def _extents(canvas):
    """Lowest and highest y of every layer drawn."""
    result = {}
    for layer in canvas.drawn():
        boxes = canvas.boxes(layer)
        result[layer] = (min(b[1] for b in boxes), max(b[3] for b in boxes))
    return result


def _spaces(kit, polarity, layers):
    """Spacing rules between the layers that rows hold, same-layer and the few across layers."""
    spaces = {(layer, layer): kit.rule(f"{layer}_space", polarity) for layer in layers}
    spaces[("poly", "diff")] = spaces[("diff", "poly")] = kit.rule("poly_diff_space", polarity)
    spaces[("cont", "diff")] = spaces[("diff", "cont")] = kit.rule("polycont_diff_space", polarity)
    return spaces


def _offset(kit, below, extents, flip, spaces):
    """Least y shift that keeps a row clear of every row already placed."""
    need = None
    for (upper, lower), space in spaces.items():
        if upper not in extents or lower not in below:
            continue
        low, high = extents[upper]
        reach = high if flip else -low
        shift = below[lower] + space + reach
        need = shift if need is None else max(need, shift)
    return kit.ceil(need)


def draw_rows(canvas, kit, polarity, rows, order, joined=()):
    """Rows of (finger width, gate length, segments) stacked in one ring, each with its own channel; every net in two rows is joined by a spine.

    Every second row is mirrored, so the heads of a pair of rows face each other across their
    channels. A spine is a metal 1 line beside the rows that takes a via from each track of its
    net; nets in joined are connected outside the rows and get none.
    """
    if len(rows) == 1:
        ((width, length, segments),) = rows
        layout = draw_row(canvas, kit, polarity, width, length, segments, order)
        return Stack(tracks={net: [box] for net, box in layout.tracks.items()}, spines={},
                     diffusion=layout.diffusion, gates=layout.gates)

    # each row alone, with the diffusion's lower edge at y = 0
    drawn = []
    for width, length, segments in rows:
        scratch = Canvas(kit, canvas.name)
        layout = RowDrawer(scratch, kit, polarity, width, length, segments).draw(order)
        drawn.append((scratch, layout))
    widths = [max(box[2] for box in layout.diffusion) for _, layout in drawn]
    layers = {layer for scratch, _ in drawn for layer in scratch.drawn()}
    spaces = _spaces(kit, polarity, layers)

    # stacked from the bottom, every second row mirrored
    tracks = {}
    diffusion = []
    gates = []
    below = {}
    for index, (scratch, layout) in enumerate(drawn):
        flip = index % 2 == 1
        extents = _extents(scratch)
        dy = 0 if index == 0 else _offset(kit, below, extents, flip, spaces)
        dx = (max(widths) - widths[index]) // 2 // kit.grid * kit.grid
        canvas.place(scratch, dx, dy, flip)
        for layer, (low, high) in extents.items():
            top = dy - low if flip else dy + high
            below[layer] = max(below.get(layer, top), top)
        for net, box in layout.tracks.items():
            tracks.setdefault(net, []).append(moved(box, dx, dy, flip))
        diffusion += [moved(box, dx, dy, flip) for box in layout.diffusion]
        gates += [(device, moved(box, dx, dy, flip)) for device, box in layout.gates]
    draw_implants(canvas, kit, polarity, diffusion, min(layout.end for _, layout in drawn))
    spines = _spines(canvas, kit, polarity, tracks, [net for net in tracks if net not in joined])
    return Stack(tracks=tracks, spines=spines, diffusion=diffusion, gates=gates)


@dataclass(frozen=True)
class SpineSize:
    """A metal 1 spine that takes a via from metal 2 tracks: its width, where the via sits and the enclosures."""

    via: int
    width: int
    low_margin: int
    high_margin: int
    via_enc_end: int
    track_enc_end: int
    least_length: int
    pitch: int


def spine_size(kit, polarity):
    rule = lambda name: kit.rule(name, polarity)
    via = rule("via1_size")
    width = even_ceil(kit, max(rule("met1_width"), via + 2 * rule("met1_via1_enc")))
    low_margin = (width - via) // 2 // kit.grid * kit.grid
    return SpineSize(
        via=via, width=width, low_margin=low_margin, high_margin=width - via - low_margin,
        via_enc_end=max(rule("met1_via1_enc"), rule("met1_via1_enc_end")),
        track_enc_end=max(rule("met2_via1_enc"), rule("met2_via1_enc_end")),
        least_length=kit.ceil(-(-rule("met1_area") // width)),
        pitch=max(width + rule("met1_space"), via + rule("via1_space")))


def draw_spine(canvas, kit, size, x0, tracks):
    """A spine from x0 with a via on each track, each track drawn out over its via.

    Returns the spine and the tracks as they now reach.
    """
    vx = x0 + size.low_margin
    vias = []
    reached = []
    for track in tracks:
        vy = track[1] + (track[3] - track[1] - size.via) // 2 // kit.grid * kit.grid
        vias.append(canvas.rect("via1", vx, vy, vx + size.via, vy + size.via))
        reach = (min(track[0], vx - size.track_enc_end), track[1],
                 max(track[2], vx + size.via + size.track_enc_end), track[3])
        reached.append(canvas.rect("met2", *reach))
    bottom = min(v[1] for v in vias) - size.via_enc_end
    top = max(max(v[3] for v in vias) + size.via_enc_end, bottom + size.least_length)
    return canvas.rect("met1", x0, bottom, x0 + size.width, top), reached


def _spines(canvas, kit, polarity, tracks, nets):
    """Metal 1 spines, alternately left and right of the rows, from the inside out."""
    size = spine_size(kit, polarity)
    space = kit.rule("met1_space", polarity)
    via_space = kit.rule("via1_space", polarity)

    # clear of the rows' metal 1 and of their vias
    metal = canvas.boxes("met1")
    vias = canvas.boxes("via1")
    left_edge = min(min(box[0] for box in metal) - space, min(box[0] for box in vias) - via_space + size.high_margin)
    right_edge = max(max(box[2] for box in metal) + space, max(box[2] for box in vias) + via_space - size.low_margin)

    spines = {}
    shared = [net for net in nets if len(tracks[net]) > 1]
    for count, net in enumerate(shared):
        step = count // 2
        x0 = left_edge - step * size.pitch - size.width if count % 2 == 0 else right_edge + step * size.pitch
        spines[net], tracks[net] = draw_spine(canvas, kit, size, x0, tracks[net])
    return spines
