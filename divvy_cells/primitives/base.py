import tomllib
from dataclasses import dataclass
from pathlib import Path

from ..draw import Canvas
from ..guard import draw_ring, inner_box
from ..row import RowError, check_size, draw_row, resolve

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
    dummy: bool


@dataclass(frozen=True)
class Netlist:
    name: str
    ports: list
    model: str
    width: int
    length: int
    instances: list


class Primitive:
    """One transistor row inside a guard ring; subclasses name the devices and the pattern."""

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
        self.width = round(entry["w"] * 1000)
        self.length = round(entry["l"] * 1000)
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
        return "VSS" if self.polarity == "n" else "VDD"

    def devices(self):
        raise NotImplementedError

    def pattern(self):
        raise NotImplementedError

    def ports(self):
        raise NotImplementedError

    def fingers_resolved(self):
        return resolve(self.pattern(), self.devices())

    def netlist(self):
        instances = []
        counts = {}
        for segment in self.fingers_resolved():
            for finger in segment:
                label = finger.device or "D"
                counts[label] = counts.get(label, 0) + 1
                if finger.dummy:
                    net = finger.gate
                    instances.append(Instance(f"D{counts[label]}", net, net, net, self.body, True))
                else:
                    device = self.devices()[finger.device]
                    instances.append(Instance(f"{finger.device}{counts[label]}", device.drain, device.gate,
                                              device.source, self.body, False))
        return Netlist(self.name, self.ports(), self.kit.device(self.polarity), self.width, self.length,
                       instances)

    def layout(self):
        canvas = Canvas(self.kit, self.name)
        row = draw_row(canvas, self.kit, self.polarity, self.width, self.length,
                       self.fingers_resolved(), self.track_order())
        ring = draw_ring(canvas, self.kit, self.polarity, inner_box(canvas, self.kit, self.polarity))
        self.tie_body(canvas, row, ring)
        self.wells(canvas, ring)
        for net in self.ports():
            if net in row.tracks:
                canvas.pin("met2", net, row.tracks[net])
        if self.body not in row.tracks:
            x0, y0, x1, _ = ring.outer
            canvas.pin("met1", self.body, (x0, y0, x1, y0 + ring.metal))
        canvas.finish()
        return canvas

    def track_order(self):
        return [self.body] if self.body in self.ports() else []

    def tie_body(self, canvas, row, ring):
        """Run the body net's track out to both sides of the ring and drop a via on each."""
        track = row.tracks.get(self.body)
        if track is None:
            return
        r = self.kit.rules
        via = r["via1_size"]
        enc = max(r["met2_via1_enc"], r.get("met2_via1_enc_end", 0))
        x0, y0, x1, y1 = ring.outer
        grid = self.kit.grid
        vy = (track[1] + track[3] - via) // 2 // grid * grid
        left = x0 + (ring.metal - via) // 2 // grid * grid
        right = x1 - via - (ring.metal - via) // 2 // grid * grid
        canvas.rect("met2", left - enc, track[1], track[0], track[3])
        canvas.rect("met2", track[2], track[1], right + via + enc, track[3])
        canvas.rect("via1", left, vy, left + via, vy + via)
        canvas.rect("via1", right, vy, right + via, vy + via)
        row.tracks[self.body] = (left - enc, track[1], right + via + enc, track[3])

    def wells(self, canvas, ring):
        r = self.kit.rules
        enc = r["thick_diff_enc"]
        x0, y0, x1, y1 = ring.outer
        if self.polarity == "p":
            well = r["nwell_ntap_enc"]
            canvas.rect("nwell", x0 - well, y0 - well, x1 + well, y1 + well)
            enc = max(enc, well + r.get("thick_nwell_enc", 0))
        canvas.rect("thick", x0 - enc, y0 - enc, x1 + enc, y1 + enc)
