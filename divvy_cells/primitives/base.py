import tomllib
from dataclasses import dataclass
from pathlib import Path

from ..arrays import Row, draw_rows
from ..draw import Canvas
from ..guard import draw_ring, inner_box
from ..row import RowError, check_size, resolve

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
    width: int
    length: int
    dummy: bool


@dataclass(frozen=True)
class Netlist:
    name: str
    ports: list
    model: str
    instances: list


class Primitive:
    """Rows of one polarity inside one guard ring; subclasses name the devices and the patterns."""

    kind = ""

    def __init__(self, kit, polarity, size, sizes=None):
        self.kit = kit
        self.polarity = polarity
        self.size = size
        table = load_sizes() if sizes is None else sizes
        try:
            entry = table[self.kind][polarity][kit.name][size]
        except KeyError:
            raise SizeError(f"sizes.toml has no {self.kind} {polarity} {kit.name} {size}") from None
        self.width = entry["w"]
        self.length = entry["l"]
        self.fingers = entry["fingers"]
        if self.fingers < 1:
            raise SizeError(f"{self.name}: fingers must be at least 1")
        try:
            check_size(kit, polarity, self.width, self.length)
        except RowError as error:
            raise SizeError(f"{self.name}: {error}") from None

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

    def fingers_resolved(self):
        """Every row's diffusion segments, each a list of fingers with their region nets."""
        try:
            return [resolve(row.pattern, self.devices()) for row in self.rows()]
        except RowError as error:
            raise SizeError(f"{self.name}: {error}") from None

    def netlist(self):
        instances = []
        counts = {}
        devices = self.devices()
        for row, segments in zip(self.rows(), self.fingers_resolved()):
            for segment in segments:
                for finger in segment:
                    label = finger.device or "D"
                    counts[label] = counts.get(label, 0) + 1
                    if finger.dummy:
                        net = finger.gate
                        instances.append(Instance(f"D{counts[label]}", net, net, net, self.body,
                                                  row.width, row.length, True))
                    else:
                        device = devices[finger.device]
                        instances.append(Instance(f"{finger.device}{counts[label]}", device.drain, device.gate,
                                                  device.source, self.body, row.width, row.length, False))
        return Netlist(self.name, self.ports(), self.kit.device(self.polarity), instances)

    def layout(self):
        canvas = Canvas(self.kit, self.name)
        rows = [(row.width, row.length, segments) for row, segments in zip(self.rows(), self.fingers_resolved())]
        stack = draw_rows(canvas, self.kit, self.polarity, rows, self.track_order(), joined=[self.body])
        canvas.gates = stack.gates
        ring = draw_ring(canvas, self.kit, self.polarity, inner_box(canvas, self.kit, self.polarity))
        self.tie_body(canvas, stack, ring)
        self.wells(canvas, ring)
        for net in self.ports():
            if net in stack.tracks:
                canvas.pin("met2", net, stack.tracks[net][0])
        if self.body not in stack.tracks:
            x0, y0, x1, _ = ring.outer
            canvas.pin("met1", self.body, (x0, y0, x1, y0 + ring.metal))
        canvas.finish()
        return canvas

    def track_order(self):
        return [self.body] if self.body in self.ports() else []

    def tie_body(self, canvas, stack, ring):
        """Run each track of the body net out to both sides of the ring and drop a via on each."""
        kit, polarity = self.kit, self.polarity
        via = kit.rule("via1_size", polarity)
        enc = max(kit.rule("met2_via1_enc", polarity), kit.rule("met2_via1_enc_end", polarity))
        x0, y0, x1, y1 = ring.outer
        grid = kit.grid
        for index, track in enumerate(stack.tracks.get(self.body, [])):
            vy = (track[1] + track[3] - via) // 2 // grid * grid
            left = x0 + (ring.metal - via) // 2 // grid * grid
            right = x1 - via - (ring.metal - via) // 2 // grid * grid
            canvas.rect("met2", left - enc, track[1], track[0], track[3])
            canvas.rect("met2", track[2], track[1], right + via + enc, track[3])
            canvas.rect("via1", left, vy, left + via, vy + via)
            canvas.rect("via1", right, vy, right + via, vy + via)
            stack.tracks[self.body][index] = (left - enc, track[1], right + via + enc, track[3])

    def wells(self, canvas, ring):
        kit, polarity = self.kit, self.polarity
        enc = kit.rule("thick_diff_enc", polarity)
        x0, y0, x1, y1 = ring.outer
        if polarity == "p":
            well = kit.rule("nwell_ntap_enc", polarity)
            canvas.rect("nwell", x0 - well, y0 - well, x1 + well, y1 + well)
            enc = max(enc, well + kit.rule("thick_nwell_enc", polarity))
        canvas.rect("thick", x0 - enc, y0 - enc, x1 + enc, y1 + enc)
