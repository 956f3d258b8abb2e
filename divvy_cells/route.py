import math
from dataclasses import dataclass, field

import klayout.db as db

from .draw import touches

BUCKET = 5000


class RouteError(Exception):
    pass


@dataclass(frozen=True)
class Pin:
    """One instance pin in block coordinates: the net it joins, the metal and box of its track."""

    instance: str
    port: str
    net: str
    metal: str
    box: tuple
    landings: int = 1
    least: int = 0

    @property
    def needed(self):
        """The landings that the pin can't do without."""
        return self.least or self.landings

    @property
    def name(self):
        return f"{self.instance}.{self.port}"


@dataclass
class Landing:
    pin: Pin
    x: int
    y: int
    shapes: list
    cost: int


@dataclass
class Route:
    net: str
    track: int
    landings: list
    shapes: list = field(default_factory=list)
    low: int = 0
    high: int = 0
    edge: int = None


def even(kit, value):
    """Round up to an even number of grid steps, so that half of it stays on the grid."""
    step = 2 * kit.grid
    return int(-(-value // step) * step)


def gap(a, b):
    """Euclidean distance between two boxes, 0 where they touch or overlap."""
    dx = max(0, b[0] - a[2], a[0] - b[2])
    dy = max(0, b[1] - a[3], a[1] - b[3])
    return math.hypot(dx, dy)


def mirrored(box, centre):
    x0, y0, x1, y1 = box
    return (2 * centre - x1, y0, 2 * centre - x0, y1)


class Plane:
    """The shapes of one layer with their nets, bucketed in x and y for the spacing queries.

    wide holds (width, space) pairs: a shape wider than width keeps space from every other, whatever
    their parallel run, so the kit's wide-line rules hold without measuring runs."""

    def __init__(self, layer, space, wide=()):
        self.layer = layer
        self.space = space
        self.wide = sorted(wide)
        self.reach = max([space] + [wide_space for _, wide_space in self.wide])
        self.buckets = {}
        self.shapes = []

    def spacing(self, a, b):
        """The least space between two shapes of different nets."""
        space = self.space
        for box in (a, b):
            narrow = min(box[2] - box[0], box[3] - box[1])
            for width, wide_space in self.wide:
                if narrow > width:
                    space = max(space, wide_space)
        return space

    def apart(self, a, b):
        return not touches(a, b) and gap(a, b) >= self.spacing(a, b)

    def _keys(self, box, margin=0):
        return [(i, j) for i in range((box[0] - margin) // BUCKET, (box[2] + margin) // BUCKET + 1)
                for j in range((box[1] - margin) // BUCKET, (box[3] + margin) // BUCKET + 1)]

    def add(self, box, net):
        entry = (box, net)
        self.shapes.append(entry)
        for key in self._keys(box):
            self.buckets.setdefault(key, []).append(entry)

    def near(self, box):
        """Every shape that touches box or lies within the spacing of it."""
        seen = set()
        for key in self._keys(box, self.reach):
            for entry in self.buckets.get(key, ()):
                if id(entry) not in seen:
                    seen.add(id(entry))
                    if not self.apart(box, entry[0]):
                        yield entry

    def clash(self, box, net):
        """The first shape of another net that box would short or come too near, or None."""
        for entry in self.near(box):
            if entry[1] != net:
                return entry
        return None


def bridge(a, b, width=0):
    """The box that fills the gap between two boxes over the span that they share, or their hull
    where they share none or less than width."""
    spans = []
    for low, high in ((0, 2), (1, 3)):
        if a[low] < b[high] and b[low] < a[high]:
            spans.append((max(a[low], b[low]), min(a[high], b[high])))
        else:
            spans.append((min(a[high], b[high]), max(a[low], b[low])))
    if all(a[low] >= b[high] or b[low] >= a[high] for low, high in ((0, 2), (1, 3))):
        return hull(a, b)
    for (low, high), (start, end) in zip(((0, 2), (1, 3)), spans):
        shared = a[low] < b[high] and b[low] < a[high]
        if shared and end - start < width:
            return hull(a, b)
    return (spans[0][0], spans[1][0], spans[0][1], spans[1][1])


def hull(*boxes):
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


class Router:
    """Trunks on metal 4 and branches on metal 3 over a block whose cells use metal 2 and below.

    Every landing drops from a metal 3 column onto a pin track through one via2 cut, since a pin track
    is too narrow for two across it, and every branch meets its trunk through a via3 pair. Columns lie
    on the metal 3 pitch from the centre line and tracks on the metal 4 pitch from the block's bottom,
    so a mirrored route stays on both."""

    def __init__(self, kit, centre, bottom, top):
        self.kit = kit
        self.centre = centre
        self.bottom = bottom
        self.top = top
        rule = kit.rule
        grid = kit.grid
        self.via2 = rule("via2_size")
        self.via3 = rule("via3_size")

        self.via2_pitch = self.via2 + rule("via2_space")
        self.via3_pitch = self.via3 + rule("via3_space")
        self.pad2_m2 = (self.via2 + 2 * rule("met2_via2_enc_end"), self.via2 + 2 * rule("met2_via2_enc"))
        self.pad2_m3 = (self.via2 + 2 * rule("met3_via2_enc"),) * 2
        self.pad3_m3 = (self.via3_pitch + self.via3 + 2 * rule("met3_via3_enc_end"),
                        self.via3 + 2 * rule("met3_via3_enc"))
        self.pad3_m4 = (self.via3_pitch + self.via3 + 2 * rule("met4_via3_enc"),
                        self.via3 + 2 * rule("met4_via3_enc"))
        # a branch as wide as its landing's pad and a trunk as tall as its junctions' pads leave no
        # notch where a pad meets its wire
        self.branch_width = max(rule("met3_width"), self.pad2_m3[0])
        self.trunk_width = max(rule("met4_width"), self.pad3_m4[1])

        # a branch clears the widest pad of the next column, and a pad the pad of the next track
        widest = max(self.pad2_m3[0], self.pad3_m3[0])
        self.column_pitch = even(kit, widest / 2 + rule("met3_space") + self.branch_width / 2)
        tall = max(self.pad3_m3[1], self.pad3_m4[1])
        self.track_pitch = even(kit, max(tall / 2 + rule("met4_space") + self.trunk_width / 2,
                                         tall + rule("met3_space")))
        self.planes = {layer: Plane(layer, rule(f"{layer}_space"),
                                    [(wide["width"], wide["space"]) for wide in kit.wide_rules(layer)])
                       for layer in ("met2", "met3", "met4")}
        self.drawn = []
        self.routes = []
        self.junctions = {}
        self.reserved = {}
        self.busy = []
        self.why = ""
        self.grid = grid

    # geometry
    def column_x(self, index):
        return self.centre + index * self.column_pitch

    def track_y(self, index):
        return self.bottom + index * self.track_pitch

    def tracks(self):
        return range(1, (self.top - self.bottom) // self.track_pitch)

    def pad(self, size, x, y):
        half_x, half_y = size[0] // 2, size[1] // 2
        return (x - half_x, y - half_y, x + half_x, y + half_y)

    def via_cuts(self, layer, size, pitch, x, y, count=2):
        """count cuts in a row along x, centred on (x, y)."""
        first = x - (count - 1) * pitch // 2 - size // 2
        return [(layer, (first + k * pitch, y - size // 2, first + k * pitch + size, y + size // 2))
                for k in range(count)]

    # obstacles
    def block(self, layer, box, net):
        self.planes[layer].add(box, net)

    # landings
    def landing_shapes(self, pin, x):
        """The shapes that land pin at column x, with the height of the landing, or None where it can't.

        A metal 2 track takes the pad on itself or on a run of the track out to it. A metal 1 pin (the
        side of a ring) takes a via1 cut under the pad, inside its own width."""
        x0, y0, x1, y1 = pin.box
        y = (y0 + y1) // 2 // self.grid * self.grid
        pad = self.pad(self.pad2_m2, x, y)
        shapes = []
        if pin.metal == "met1":
            rule = self.kit.rule
            size = rule("via1_size")
            cuts = self.via_cuts("via1", size, size + rule("via1_space"), x, y, 1)
            enclosed = (x - size // 2 - rule("met2_via1_enc_end"), y - size // 2 - rule("met2_via1_enc"),
                        x + size // 2 + rule("met2_via1_enc_end"), y + size // 2 + rule("met2_via1_enc"))
            pad = hull(pad, enclosed)
            # the pad stands alone on metal 2, so it takes the least area along the ring's side
            height = pad[3] - pad[1]
            length = even(self.kit, -(-rule("met2_area") // height))
            if pad[2] - pad[0] < length:
                pad = (x - length // 2, pad[1], x + length // 2, pad[3])
            for _, cut in cuts:
                if (cut[0] - x0 < rule("met1_via1_enc_end") or x1 - cut[2] < rule("met1_via1_enc_end")
                        or cut[1] - y0 < rule("met1_via1_enc") or y1 - cut[3] < rule("met1_via1_enc")):
                    return None
                if (cut[0] - pad[0] < rule("met2_via1_enc_end") or pad[2] - cut[2] < rule("met2_via1_enc_end")
                        or cut[1] - pad[1] < rule("met2_via1_enc") or pad[3] - cut[3] < rule("met2_via1_enc")):
                    raise RouteError(f"{pin.name}: the via2 pad does not enclose its via1 cut")
            shapes += cuts
        elif pin.metal == "met2":
            if x < x0:
                shapes.append(("met2", (x, y0, x0, y1)))
            elif x > x1:
                shapes.append(("met2", (x1, y0, x, y1)))
        else:
            raise RouteError(f"{pin.name}: no landing on {pin.metal}")
        shapes.append(("met2", pad))
        shapes += self.via_cuts("via2", self.via2, self.via2_pitch, x, y, 1)
        shapes.append(("met3", self.pad(self.pad2_m3, x, y)))
        return y, shapes

    def landings(self, pin, reach, ends=False):
        """Every landing of pin within reach of its track's ends, the cheapest first. With ends, the
        landings at the two ends of a metal 2 track, on the track and off the column pitch."""
        x0, _, x1, _ = pin.box
        if pin.metal != "met2":
            reach = 0
        if ends:
            half = self.pad2_m2[0] // 2
            xs = [] if pin.metal != "met2" else sorted({(x0 + half) // self.grid * self.grid,
                                                        -(-(x1 - half) // self.grid) * self.grid})
        else:
            first = -(-(x0 - reach - self.centre) // self.column_pitch)
            last = (x1 + reach - self.centre) // self.column_pitch
            xs = [self.column_x(index) for index in range(first, last + 1)]
        found = []
        for x in xs:
            made = self.landing_shapes(pin, x)
            if made is None:
                continue
            y, shapes = made
            if any(self.planes[layer].clash(box, pin.net) for layer, box in shapes if layer == "met2"):
                continue
            metal2 = [box for layer, box in shapes if layer == "met2"]
            outside = max(0, x0 - min(b[0] for b in metal2), max(b[2] for b in metal2) - x1)
            found.append(Landing(pin, x, y, shapes, outside))
        found.sort(key=lambda landing: (landing.cost, abs(landing.x - (x0 + x1) // 2)))
        return found

    def reserve(self, pins, reach, fewest=8):
        """Hold on to the few landings of the pins that have fewest, so that no other net's wires take
        the last of them."""
        for pin in pins:
            found = self.landings(pin, reach)
            # a pin with two landings keeps one at each end
            middle = (pin.box[0] + pin.box[2]) // 2
            parts = {pin.name: found} if pin.needed == 1 else {
                f"{pin.name}#left": [choice for choice in found if choice.x <= middle],
                f"{pin.name}#right": [choice for choice in found if choice.x > middle]}
            for name, part in parts.items():
                if len(part) <= fewest:
                    boxes = [box for choice in part for layer, box in choice.shapes if layer in ("met2", "met3")]
                    self.reserved[name] = (pin, part, hull(*boxes) if boxes else pin.box)

    def spares(self, shapes, net, pin_name, pending=()):
        """Every reserved pin of another net keeps a landing clear of shapes and of pending, the
        shapes of this net not yet drawn."""
        layers = ("met2", "met3")
        space = max(self.planes[layer].reach for layer in layers)
        mine = [(layer, box) for layer, box in shapes if layer in layers]
        if not mine:
            return True
        outline = hull(*(box for _, box in mine))
        for name, (pin, found, around) in self.reserved.items():
            if name.split("#")[0] == pin_name or pin.net == net or gap(outline, around) >= space:
                continue
            alive = [choice for choice in found
                     if not any(self.planes[layer].clash(b, pin.net) for layer, b in choice.shapes if layer in layers)]
            found[:] = alive
            drawn = [(layer, box) for layer, box, owner in pending if owner != pin.net and layer in layers]
            alive = [choice for choice in alive if self.apart(drawn, choice.shapes)]
            if alive and not any(self.apart(mine, choice.shapes) for choice in alive):
                return False
        return True

    def apart(self, first, second):
        for layer, a in first:
            plane = self.planes.get(layer)
            for other_layer, b in second:
                if other_layer == layer and plane and not plane.apart(a, b):
                    return False
        return True

    def junction(self, x, y):
        return [*self.via_cuts("via3", self.via3, self.via3_pitch, x, y),
                ("met3", self.pad(self.pad3_m3, x, y)), ("met4", self.pad(self.pad3_m4, x, y))]

    def branch(self, x, y, track):
        if y == track:
            return []
        half = self.branch_width // 2
        return [("met3", (x - half, min(y, track), x + half, max(y, track)))]

    # clearance
    def clear(self, shapes, net, pending):
        """The fillers that shapes need to keep every rule to what is drawn and to pending, a list of
        (layer, box, net), or None where they can't.

        A shape of another net may neither touch nor come within the spacing. A shape of the same net
        that comes within it without touching is joined by a filler over both, where that is clear."""
        fillers = []
        for layer, box in shapes:
            plane = self.planes.get(layer)
            if plane is None:
                continue
            near = list(plane.near(box))
            near += [(other, other_net) for other_layer, other, other_net in pending
                     if other_layer == layer and not plane.apart(box, other)]
            for other, other_net in near:
                if other_net != net:
                    return None
                if touches(box, other):
                    continue
                filler = bridge(box, other, self.kit.rule(f"{layer}_width"))
                if not self.free(layer, filler, net, pending):
                    return None
                fillers.append((layer, filler))
        return fillers

    def free(self, layer, box, net, pending):
        """A filler touches no other net and comes within the spacing of nothing that it does not touch."""
        plane = self.planes[layer]
        near = list(plane.near(box)) + [(other, other_net) for other_layer, other, other_net in pending
                                         if other_layer == layer]
        for other, other_net in near:
            if touches(box, other):
                if other_net != net:
                    return False
            elif gap(box, other) < plane.spacing(box, other):
                return False
        return True

    def mirror_shapes(self, shapes):
        return [(layer, mirrored(box, self.centre)) for layer, box in shapes]

    # routing
    def route(self, net, pins, reach, partner=None, edge=None, fixed=(), width=None, image=None):
        """Join pins by a trunk and a branch from each landing, or by a tree of trunks where one won't do.

        partner names the net that the mirror image about the centre line carries; that image is
        checked and drawn too. edge is an x that the trunk runs out to, for the block's pin, and
        fixed holds columns of existing metal 3 of the net that the trunk must meet. image names the
        mirrored landings from the pin names. Returns the routes of the net's trunks."""
        if len({pin.name for pin in pins}) + len(fixed) + (edge is not None) < 2:
            raise RouteError(f"{net}: a net needs two pins at least")
        for pin in pins:
            if pin.net != net:
                raise RouteError(f"{pin.name} is on {pin.net}, not {net}")
        return self._route(net, pins, reach, partner, edge, tuple(fixed), width or self.trunk_width, image, None)

    def _route(self, net, pins, reach, partner, edge, fixed, width, image, join):
        try:
            return [self._trunk(net, pins, reach, partner, edge, fixed, width, image, join)]
        except RouteError:
            if len(pins) < 2:
                raise

        # split the pins where they lie furthest apart in y, and join the upper trunk to the lower
        ordered = sorted(pins, key=lambda pin: (pin.box[1], pin.box[0]))
        cut = max(range(1, len(ordered)), key=lambda k: ordered[k].box[1] - ordered[k - 1].box[1])
        lower = self._route(net, ordered[:cut], reach, partner, edge, fixed, width, image, join)
        upper = self._route(net, ordered[cut:], reach, partner, None, fixed, width, image,
                            None if fixed else lower[0])
        return lower + upper

    def _trunk(self, net, pins, reach, partner, edge, fixed, width, image, join):
        choices = {pin.name: self.landings(pin, reach) for pin in pins}
        # where no track takes the trunk with landings on the column pitch, the ends of each track are
        # tried as well
        more = {pin.name: [end for end in self.landings(pin, reach, ends=True)
                           if end.x not in {choice.x for choice in choices[pin.name]}] for pin in pins}
        for pin in pins:
            if len(choices[pin.name]) + len(more[pin.name]) < pin.needed:
                raise RouteError(f"{net}: {pin.name} has no room for {pin.needed} landing(s)")
        ys = [(choice + more[name])[0].y for name, choice in choices.items()]
        ends = list(fixed) + ([edge] if edge is not None else [])
        span = (min([pin.box[0] - reach for pin in pins] + ends), max([pin.box[2] + reach for pin in pins] + ends))

        # a trunk through the pin tracks of a cell crowds their landings, so it goes there last
        def cost(index):
            y = self.track_y(index)
            crowded = sum(1 for x0, y0, x1, y1 in self.busy if y0 <= y <= y1 and x0 < span[1] and span[0] < x1)
            return (crowded, sum(abs(y - other) for other in ys), index)

        first = None
        tried = [choices] + ([{name: choices[name] + more[name] for name in choices}]
                             if any(more.values()) else [])
        for offered in tried:
            for index in sorted(self.tracks(), key=cost):
                track = self.track_y(index)
                made = self._try(net, pins, offered, track, partner, edge, fixed, width, image, join)
                if made is not None:
                    landings, shapes, low, high = made
                    self._commit(net, shapes, partner, landings, image)
                    route = Route(net, track, landings, shapes, low, high, edge)
                    self.routes.append(route)
                    return route
                first = first or f"at y {track / 1000:g} um, {self.why}"
        raise RouteError(f"{net}: no track takes its trunk (the nearest: {first})")

    def riser(self, net, join, track, pending, partner, image, near):
        """A metal 3 riser from the trunk of join up or down to track, at the free column nearest near."""
        half = self.pad3_m4[0] // 2
        first = -(-(join.low + half - self.centre) // self.column_pitch)
        last = (join.high - half - self.centre) // self.column_pitch
        for index in sorted(range(first, last + 1), key=lambda k: abs(self.column_x(k) - near)):
            x = self.column_x(index)
            shapes = self.branch(x, join.track, track) + self.junction(x, join.track) + self.junction(x, track)
            if not self.spares(shapes, net, None, pending):
                continue
            if partner is not None and not self.spares(
                    self.mirror_shapes(shapes), partner, None,
                    [(layer, mirrored(box, self.centre), partner) for layer, box, _ in pending]):
                continue
            fitted = self._fits(net, shapes, pending, partner)
            if fitted is not None:
                return x, fitted
        return None

    def _fits(self, net, shapes, pending, partner):
        """shapes with the fillers that they need, or None where they can't be drawn."""
        fillers = self.clear(shapes, net, pending)
        if fillers is None:
            return None
        shapes = shapes + fillers
        if partner is not None:
            image = self.mirror_shapes(shapes)
            mirrored_pending = [(layer, mirrored(box, self.centre), partner) for layer, box, _ in pending]
            both = pending + mirrored_pending + [(layer, box, net) for layer, box in shapes]
            image_fillers = self.clear(image, partner, both)
            if image_fillers is None:
                return None
            shapes += [shape for shape in self.mirror_shapes(image_fillers) if shape not in shapes]
        return list(dict.fromkeys(shapes))

    def _try(self, net, pins, choices, track, partner, edge, fixed, width, image, join):
        pending = []
        picked = []
        for pin in sorted(pins, key=lambda p: len(choices[p.name])):
            taken = []
            middle = (pin.box[0] + pin.box[2]) // 2
            for choice in choices[pin.name]:
                if pin.landings > 1 and taken and (choice.x <= middle) == (taken[0].x <= middle):
                    continue
                shapes = choice.shapes + self.branch(choice.x, choice.y, track) + self.junction(choice.x, track)
                if not self.spares(shapes, net, pin.name, pending):
                    continue
                if partner is not None and not self.spares(
                        self.mirror_shapes(shapes), partner, image(pin.name),
                        [(layer, mirrored(box, self.centre), partner) for layer, box, _ in pending]):
                    continue
                shapes = self._fits(net, shapes, pending, partner)
                if shapes is not None:
                    pending += [(layer, box, net) for layer, box in shapes]
                    taken.append(choice)
                    if len(taken) == pin.landings:
                        break
            if len(taken) < pin.needed:
                self.why = f"{pin.name} found {len(taken)} of {len(choices[pin.name])} landings free"
                return None
            picked += taken
        xs = [choice.x for choice in picked]
        if join is not None:
            if join.track == track:
                self.why = "the trunk below is on this track"
                return None
            made = self.riser(net, join, track, pending, partner, image, sum(xs) // len(xs) if xs else join.low)
            if made is None:
                self.why = "no riser to the trunk below"
                return None
            pending += [(layer, box, net) for layer, box in made[1]]
            xs.append(made[0])
        for x in fixed:
            shapes = self._fits(net, self.junction(x, track), pending, partner)
            if shapes is None:
                self.why = f"no junction at x {x}"
                return None
            pending += [(layer, box, net) for layer, box in shapes]
            xs.append(x)
        half = self.pad3_m4[0] // 2
        low, high = min(xs) - half, max(xs) + half
        if edge is not None:
            low, high = min(low, edge), max(high, edge)
        trunk = self._fits(net, [("met4", (low, track - width // 2, high, track + width // 2))], pending, partner)
        if trunk is None:
            self.why = "the trunk is blocked"
            return None
        pending += [(layer, box, net) for layer, box in trunk]
        return picked, [(layer, box) for layer, box, _ in pending], low, high

    def _commit(self, net, shapes, partner, landings, image):
        drawn = [(layer, box, net) for layer, box in shapes]
        if partner is not None:
            drawn += [(layer, box, partner) for layer, box in self.mirror_shapes(shapes)]
        for layer, box, owner in drawn:
            if layer in self.planes:
                self.planes[layer].add(box, owner)
            self.drawn.append((layer, box, owner))

        # the cuts of each landing under its pin's name, for a fault that opens one
        for landing in landings:
            names = [landing.pin.name] + ([image(landing.pin.name)] if partner is not None else [])
            for name in names:
                for key in (name, f"{name}#left", f"{name}#right"):
                    self.reserved.pop(key, None)
            cuts = [(layer, box) for layer, box in landing.shapes if layer.startswith("via")]
            name = landing.pin.name
            while name in self.junctions:
                name += "'"
            self.junctions[name] = cuts
            if partner is not None:
                self.junctions[image(landing.pin.name) + name[len(landing.pin.name):]] = self.mirror_shapes(cuts)

    def fill_holes(self, layer):
        """Fill every hole that the wires leave in the metal of one net, where nothing lies inside it."""
        region = db.Region()
        for box, _ in self.planes[layer].shapes:
            region.insert(db.Box(*box))
        region.merge()
        filled = []
        for polygon in region.each():
            for hole in range(polygon.holes()):
                inside = db.Region(db.Polygon([point for point in polygon.each_point_hole(hole)]))
                if not (region & inside).is_empty():
                    continue
                for box in inside.decompose_trapezoids_to_region().each():
                    edges = box.bbox()
                    shape = (edges.left, edges.bottom, edges.right, edges.top)
                    nets = {net for _, net in self.planes[layer].near(shape)}
                    if len(nets) == 1:
                        filled.append((shape, nets.pop()))
        for shape, net in filled:
            self.add(layer, shape, net)
        return filled

    def add(self, layer, box, net):
        """Metal of the block's own that is not a route, such as a supply spine."""
        if layer in self.planes:
            self.planes[layer].add(box, net)
        self.drawn.append((layer, box, net))
