import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from ..arrays import Row, SpineSize, draw_rows, draw_spine, spine_size
from ..draw import Canvas, moved
from ..guard import draw_ring, inner_box
from ..row import RowError, check_size, even_ceil, resolve

SIZES_FILE = Path(__file__).parent.parent / "sizes.toml"


class SizeError(ValueError):
    pass


def load_sizes(path=SIZES_FILE):
    return tomllib.loads(Path(path).read_text())


@dataclass(frozen=True)
class Instance:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    width: int
    length: int
    dummy: bool


@dataclass(frozen=True)
class Netlist:
    name: str
    ports: list
    instances: list


@dataclass(frozen=True)
class Group:
    """Rows of one polarity inside one ring, with the net that the ring ties their body to."""

    polarity: str
    body: str
    rows: list
    order: list


@dataclass
class Placed:
    group: Group
    stack: object
    ring: object


NUMERIC = re.compile(r"(?:[a-z]+[0-9]+)+")
PART = re.compile(r"([a-z]+)([0-9]+)")


class Primitive:
    """Groups of rows, each of one polarity inside its own ring; subclasses name the devices and rows.

    A size is the name of a sizes.toml entry, or a dict of the same keys in nm and counts. A cell of
    a dict is named from its numbers, each key's letters followed by its value in the order of keys
    (simple_mirror_n_w3000l800f6).
    """

    kind = ""
    keys = {"w": "w", "l": "l", "fingers": "f"}
    counts = ("fingers",)

    def __init__(self, kit, polarity, size, sizes=None):
        self.kit = kit
        self.polarity = polarity
        if isinstance(size, dict):
            self.entry = self.checked(size, f"{self.kind}_{polarity}")
            self.size = self.size_name(self.entry)
        else:
            self.size = size
            table = load_sizes() if sizes is None else sizes
            try:
                entry = table[self.kind][polarity][kit.name][size]
            except KeyError:
                raise SizeError(f"sizes.toml has no {self.kind} {polarity} {kit.name} {size}") from None
            self.entry = self.checked(entry, f"{self.kind}_{polarity}_{size}: sizes.toml")
        self.width = self.entry["w"]
        self.length = self.entry["l"]
        self.fingers = self.entry["fingers"]
        self.check(polarity, self.width, self.length)

    @classmethod
    def form(cls):
        return "".join(f"{letter}<{'count' if key in cls.counts else 'nm'}>" for key, letter in cls.keys.items())

    @classmethod
    def checked(cls, size, where):
        """The size's values in the order of keys, each a whole number above zero."""
        for key in size:
            if key not in cls.keys:
                raise SizeError(f"{where}: no size key '{key}' (keys: {' '.join(cls.keys)})")
        for key in cls.keys:
            if key not in size:
                raise SizeError(f"{where} lacks '{key}' (a size is {cls.form()})")
            value = size[key]
            if isinstance(value, bool) or not isinstance(value, int) or value < 1:
                unit = "a count" if key in cls.counts else "in nm"
                raise SizeError(f"{where}: {key} = {value!r} is not an integer above zero ({unit})")
        return {key: size[key] for key in cls.keys}

    @classmethod
    def size_name(cls, entry):
        return "".join(f"{letter}{entry[key]}" for key, letter in cls.keys.items())

    @classmethod
    def parse(cls, polarity, text):
        """The size of a name's size part, which must be spelled exactly as size_name spells it."""
        where = f"{cls.kind}_{polarity}_{text}"
        if not NUMERIC.fullmatch(text):
            raise SizeError(f"{where}: the size is not letters each followed by digits ({cls.form()})")
        keys = {letter: key for key, letter in cls.keys.items()}
        size = {}
        for letters, digits in PART.findall(text):
            if letters not in keys:
                raise SizeError(f"{where}: no size key '{letters}' (a size is {cls.form()})")
            if keys[letters] in size:
                raise SizeError(f"{where}: '{letters}' is given twice (a size is {cls.form()})")
            size[keys[letters]] = int(digits)
        entry = cls.checked(size, where)
        canonical = cls.size_name(entry)
        if text != canonical:
            raise SizeError(f"{where}: the size is spelled {cls.kind}_{polarity}_{canonical}")
        return entry

    def check(self, polarity, width, length, names=("finger width w", "gate length l")):
        try:
            check_size(self.kit, polarity, width, length, names)
        except RowError as error:
            raise SizeError(f"{self.name}: {error}") from None

    def fingers_error(self, error, key="fingers"):
        """A pattern's refusal, with the even count that it needs."""
        value = self.entry[key]
        return SizeError(f"{self.name}: {error} ({key} must be even and at least 2, the next legal count "
                         f"is {max(2, value + value % 2)})")

    @property
    def name(self):
        return f"{self.kind}_{self.polarity}_{self.size}"

    @property
    def body(self):
        return self.kit.polarity(self.polarity, "body")

    def devices(self):
        raise NotImplementedError

    def pattern(self):
        raise NotImplementedError

    def ports(self):
        raise NotImplementedError

    def rows(self):
        return [Row(self.width, self.length, self.pattern())]

    def groups(self):
        return [Group(self.polarity, self.body, self.rows(), self.track_order())]

    def fingers_resolved(self):
        """Every row's diffusion segments, group after group, each a list of fingers with their region nets."""
        devices = self.devices()
        try:
            return [resolve(row.pattern, {c: devices[c] for c in devices if c in row.pattern})
                    for group in self.groups() for row in group.rows]
        except RowError as error:
            raise SizeError(f"{self.name}: {error}") from None

    def _by_group(self):
        resolved = iter(self.fingers_resolved())
        return [(group, [(row, next(resolved)) for row in group.rows]) for group in self.groups()]

    def netlist(self):
        instances = []
        counts = {}
        devices = self.devices()
        for group, rows in self._by_group():
            model = self.kit.device(group.polarity)
            for row, segments in rows:
                for segment in segments:
                    for finger in segment:
                        label = finger.device or "D"
                        counts[label] = counts.get(label, 0) + 1
                        if finger.dummy:
                            net = finger.gate
                            instances.append(Instance(f"D{counts[label]}", net, net, net, group.body, model,
                                                      row.width, row.length, True))
                        else:
                            device = devices[finger.device]
                            instances.append(Instance(f"{finger.device}{counts[label]}", device.drain,
                                                      device.gate, device.source, group.body, model,
                                                      row.width, row.length, False))
        return Netlist(self.name, self.ports(), instances)

    def layout(self):
        canvas = Canvas(self.kit, self.name)
        by_group = self._by_group()
        if len(by_group) == 1:
            placed = [self.draw_group(canvas, *by_group[0])]
        else:
            placed = self.place_groups(canvas, by_group)
        canvas.gates = [gate for item in placed for gate in item.stack.gates]
        self.thick(canvas, placed)
        for net in self.ports():
            tracks = [item.stack.tracks[net][0] for item in placed if net in item.stack.tracks]
            if tracks:
                canvas.pin("met2", net, tracks[0])
                continue
            for item in placed:
                if item.group.body == net:
                    x0, y0, x1, _ = item.ring.outer
                    canvas.pin("met1", net, (x0, y0, x1, y0 + item.ring.metal))
                    break
        canvas.finish()
        return canvas

    def draw_group(self, canvas, group, rows):
        kit, polarity = self.kit, group.polarity
        rows = [(row.width, row.length, segments) for row, segments in rows]
        stack = draw_rows(canvas, kit, polarity, rows, group.order, joined=[group.body])
        ring = draw_ring(canvas, kit, polarity, inner_box(canvas, kit, polarity))
        placed = Placed(group, stack, ring)
        self.tie_body(canvas, placed)
        if polarity == "p":
            well = kit.rule("nwell_ntap_enc", polarity)
            x0, y0, x1, y1 = ring.outer
            canvas.rect("nwell", x0 - well, y0 - well, x1 + well, y1 + well)
        return placed

    def place_groups(self, canvas, by_group):
        """Groups side by side from the left, bottoms aligned, each net they share joined in the gap."""
        placed = []
        right = None
        for group, rows in by_group:
            scratch = Canvas(self.kit, self.name)
            item = self.draw_group(scratch, group, rows)
            x0, y0, _, _ = item.ring.outer
            if right is None:
                dx, dy = -x0, -y0
            else:
                dx, dy = right + self.group_gap(placed[-1], item) - x0, -y0
            canvas.place(scratch, dx, dy)
            placed.append(moved_placed(item, dx, dy))
            right = placed[-1].ring.outer[2]
        for first, second in zip(placed, placed[1:]):
            join_groups(canvas, self.kit, first, second)
            if first.group.body == second.group.body:
                self.join_rings(canvas, first, second)
        return placed

    def join_rings(self, canvas, left, right):
        """Two rings on one body net: their metal 1 joined along the bottom, and one N-well over both."""
        kit, polarity = self.kit, left.group.polarity
        metal = min(left.ring.metal, right.ring.metal)
        y0 = max(left.ring.outer[1], right.ring.outer[1])
        canvas.rect("met1", left.ring.outer[2] - metal, y0, right.ring.outer[0] + metal, y0 + metal)
        if polarity == "p":
            well = kit.rule("nwell_ntap_enc", polarity)
            canvas.rect("nwell", left.ring.outer[0] - well, min(left.ring.outer[1], right.ring.outer[1]) - well,
                        right.ring.outer[2] + well, max(left.ring.outer[3], right.ring.outer[3]) + well)

    def group_gap(self, left, right):
        """Ring to ring: the N-well beside the other ring's tap, and room for the joining spines."""
        kit = self.kit
        gap = 0
        for group, other in ((left.group, right.group), (right.group, left.group)):
            if group.polarity == "p" and other.polarity == "n":
                gap = max(gap, kit.rule("nwell_ntap_enc", "p") + kit.rule("nwell_ptap_space", "n"))
        metal = max(left.ring.metal, right.ring.metal)
        return kit.ceil(max(gap, spine_room(kit, self.polarity, len(shared_nets(left, right)), metal)))

    def track_order(self):
        return [self.body] if self.body in self.ports() else []

    def tie_body(self, canvas, placed):
        """Run each track of the body net out to both sides of the ring and drop a via on each."""
        kit, polarity = self.kit, placed.group.polarity
        ring, stack = placed.ring, placed.stack
        via = kit.rule("via1_size", polarity)
        enc = max(kit.rule("met2_via1_enc", polarity), kit.rule("met2_via1_enc_end", polarity))
        x0, y0, x1, y1 = ring.outer
        grid = kit.grid
        for index, track in enumerate(stack.tracks.get(placed.group.body, [])):
            vy = (track[1] + track[3] - via) // 2 // grid * grid
            left = x0 + (ring.metal - via) // 2 // grid * grid
            right = x1 - via - (ring.metal - via) // 2 // grid * grid
            canvas.rect("met2", left - enc, track[1], track[0], track[3])
            canvas.rect("met2", track[2], track[1], right + via + enc, track[3])
            canvas.rect("via1", left, vy, left + via, vy + via)
            canvas.rect("via1", right, vy, right + via, vy + via)
            stack.tracks[placed.group.body][index] = (left - enc, track[1], right + via + enc, track[3])

    def thick(self, canvas, placed):
        """One thick-oxide region over every ring, reaching past the N-wells."""
        kit = self.kit
        enc = kit.rule("thick_diff_enc", self.polarity)
        for item in placed:
            if item.group.polarity == "p":
                enc = max(enc, kit.rule("nwell_ntap_enc", "p") + kit.rule("thick_nwell_enc", "p"))
        x0 = min(item.ring.outer[0] for item in placed)
        y0 = min(item.ring.outer[1] for item in placed)
        x1 = max(item.ring.outer[2] for item in placed)
        y1 = max(item.ring.outer[3] for item in placed)
        canvas.rect("thick", x0 - enc, y0 - enc, x1 + enc, y1 + enc)


def moved_placed(item, dx, dy):
    stack = item.stack
    stack.tracks = {net: [moved(box, dx, dy) for box in boxes] for net, boxes in stack.tracks.items()}
    stack.spines = {net: moved(box, dx, dy) for net, box in stack.spines.items()}
    stack.diffusion = [moved(box, dx, dy) for box in stack.diffusion]
    stack.gates = [(device, moved(box, dx, dy)) for device, box in stack.gates]
    ring = item.ring
    ring.outer = moved(ring.outer, dx, dy)
    ring.inner = moved(ring.inner, dx, dy)
    ring.sides = [moved(box, dx, dy) for box in ring.sides]
    return item


def shared_nets(left, right):
    """Nets with a track in both groups, other than a ring's body net."""
    bodies = (left.group.body, right.group.body)
    return [net for net in left.stack.tracks if net in right.stack.tracks and net not in bodies]


@dataclass(frozen=True)
class Gap:
    """Metal 1 spines between two rings: their size, pitch, and the room before the first and after the last."""

    size: SpineSize
    pitch: int
    first: int
    last: int

    def room(self, count):
        return self.first + (count - 1) * self.pitch + self.size.width + self.last if count else 0


def gap_spines(kit, polarity, ring_metal):
    """Spines clear of both rings' metal 1, and their tracks clear of the metal 2 that ties a ring."""
    rule = lambda name: kit.rule(name, polarity)
    size = spine_size(kit, polarity)
    reach = size.track_enc_end

    # a track that ends on one spine must clear the track of the next net that ends on the next
    pitch = even_ceil(kit, max(size.pitch, size.via + 2 * reach + rule("met2_space")))

    # the metal 2 that ties a body track reaches past its ring by this much
    overhang = max(0, reach - (ring_metal - size.via) // 2 // kit.grid * kit.grid)
    first = max(rule("met1_space"), overhang + rule("met2_space") + reach - size.low_margin)
    last = max(rule("met1_space"), overhang + rule("met2_space") + reach - size.high_margin)
    return Gap(size, pitch, kit.ceil(first), kit.ceil(last))


def spine_room(kit, polarity, count, ring_metal):
    """Ring to ring width that holds count metal 1 spines."""
    return gap_spines(kit, polarity, ring_metal).room(count)


def spine_order(kit, polarity, left, right):
    """Shared nets in the order of their spines from the left, so that no track runs beside another net's track.

    A track of the right group reaches left to its own spine, past the spines after it, where the
    left group's tracks of those nets arrive, so each such pair must keep met2_space. Rows offset
    by less than a track pitch keep it only with the nets taken from one end of the channel.
    """
    space = kit.rule("met2_space", polarity)

    def clear(order):
        for index, net in enumerate(order):
            reach = right.stack.tracks[net][0]
            for later in order[index + 1:]:
                track = left.stack.tracks[later][0]
                if reach[1] - track[3] < space and track[1] - reach[3] < space:
                    return False
        return True

    nets = shared_nets(left, right)
    rising = sorted(nets, key=lambda net: left.stack.tracks[net][0][1])
    for order in (nets, rising, rising[::-1]):
        if clear(order):
            return order
    raise SizeError(f"the tracks of {', '.join(nets)} in two rings of the cell cannot be joined in any order "
                    f"that keeps met2_space ({space} nm)")


def join_groups(canvas, kit, left, right):
    """Join each net that both groups carry by a metal 1 spine in the gap between their rings."""
    polarity = left.group.polarity
    gap = gap_spines(kit, polarity, max(left.ring.metal, right.ring.metal))
    size = gap.size
    x = left.ring.outer[2] + gap.first
    via_y = lambda track: track[1] + (track[3] - track[1] - size.via) // 2 // kit.grid * kit.grid
    for net in spine_order(kit, polarity, left, right):
        tracks = [left.stack.tracks[net][0], right.stack.tracks[net][0]]
        vx = x + size.low_margin
        low, high = sorted(tracks, key=lambda box: box[1])

        # two vias on one spine closer than via1_space would break it, so such tracks meet on metal 2 alone
        metal2_only = 0 < via_y(high) - via_y(low) < size.via + kit.rule("via1_space", polarity)
        if metal2_only:
            reached = [canvas.rect("met2", min(track[0], vx - size.track_enc_end), track[1],
                                   max(track[2], vx + size.via + size.track_enc_end), track[3]) for track in tracks]
        else:
            _, reached = draw_spine(canvas, kit, size, x, tracks)
        left.stack.tracks[net][0], right.stack.tracks[net][0] = reached

        # tracks that nearly line up are joined on metal 2 as well, to leave no notch between them
        low, high = sorted(reached, key=lambda box: box[1])
        if metal2_only or high[1] - low[3] < kit.rule("met2_space", polarity):
            canvas.rect("met2", vx - size.track_enc_end, low[1], vx + size.via + size.track_enc_end, high[3])
        x += gap.pitch
