from dataclasses import dataclass

from ..draw import Canvas, groups
from ..primitives import make
from ..route import Pin, RouteError, Router

NAME = "fdccii"
PORTS = ["VDD", "VSS", "IBIAS", "Y1", "Y2", "Y3", "Y4", "XP", "XN", "ZP", "ZN"]

# cells of the XP half, mirrored for the XN half, and of the centre column
HALF_CELLS = {
    "xcasc_sink_p": "guard_ring_n_casc",
    "xcasc_rsink_p": "guard_ring_n_casc",
    "xtail_p": "array_cc_n_tail",
    "xpair_p1": "diff_pair_n_m",
    "xpair_p2": "diff_pair_n_m",
    "xload_p": "simple_mirror_p_load",
    "xout_p": "array_cc_p_m",
    "xcasc_out_p": "guard_ring_p_casc",
    "xcasc_copy_p": "guard_ring_p_casc",
    "xnull_p": "guard_ring_p_null",
    "xnulln_p": "guard_ring_n_null",
    "xmiller_p": "guard_ring_p_miller",
    "xrep_p": "array_cc_p_m",
    "xcasc_rep_p": "guard_ring_p_casc",
    "xcasc_repcopy_p": "guard_ring_p_casc",
    "xfold_p": "iafccm_n_m",
    "xzsource_p": "iafccm_p_m",
    "xzsink_p": "iafccm_n_m",
}
CENTRE_CELLS = {
    "xsink_x": "array_cc_n_m",
    "xsink_r": "array_cc_n_m",
    "xbias_n": "guard_ring_n_m",
    "xbias_cp_sink": "guard_ring_n_m",
    "xreg_p_sink": "guard_ring_n_m",
    "xreg_n": "guard_ring_n_m",
    "xbias_cn": "guard_ring_n_cbias",
    "xbias_cp": "guard_ring_p_cbias",
    "xbias_cn_source": "guard_ring_p_cbias",
    "xreg_p1": "guard_ring_p_m",
    "xreg_p2": "guard_ring_p_m",
    "xreg_p3": "guard_ring_p_m",
    "xreg_p4": "guard_ring_p_m",
    "xreg_n_source": "guard_ring_p_m",
}

# floorplan: rows of the XP half from the bottom, each a list of slots from the centre line outward,
# and each slot a stack of cells from its bottom; the centre column is a stack of levels, each a list
# of cells from the left
ROWS = [
    [["xcasc_sink_p"], ["xcasc_rsink_p"], ["xload_p"], ["xnull_p", "xnulln_p"], ["xcasc_out_p"]],
    [["xpair_p1"], ["xpair_p2"], ["xtail_p"]],
    [["xout_p"], ["xrep_p"], ["xmiller_p"]],
    [["xcasc_copy_p", "xcasc_repcopy_p"], ["xfold_p"]],
    [["xcasc_rep_p"], ["xzsink_p"]],
    [["xzsource_p"]],
]
CENTRE = [
    ["xsink_x"],
    ["xbias_cn"],
    ["xbias_cn_source"],
    ["xsink_r"],
    ["xbias_n", "xbias_cp_sink"],
    ["xbias_cp"],
    ["xreg_p_sink", "xreg_n"],
    ["xreg_p1", "xreg_p2"],
    ["xreg_p3", "xreg_p4"],
    ["xreg_n_source"],
]

# nets wholly inside the XP half, each with the XN half's name for its mirror image
HALF_NETS = {
    "XP": ("XN", ["xcasc_sink_p.D", "xpair_p2.INN", "xcasc_out_p.D", "xmiller_p.D", "xmiller_p.S",
                  "xmiller_p.VDD"]),
    "Y3": ("Y4", ["xpair_p2.INP"]),
    "GP": ("GN", ["xpair_p1.DP", "xpair_p2.DP", "xload_p.OUT", "xout_p.GA", "xout_p.GB", "xnull_p.D",
                  "xnull_p.VDD", "xnulln_p.D"]),
    "MP": ("MN", ["xnull_p.S", "xnulln_p.S", "xmiller_p.G"]),
    "LP": ("LN", ["xpair_p1.DN", "xpair_p2.DN", "xload_p.IN"]),
    "TP1": ("TN1", ["xtail_p.DA", "xpair_p1.TAIL"]),
    "TP2": ("TN2", ["xtail_p.DB", "xpair_p2.TAIL"]),
    "OXP": ("OXN", ["xout_p.DA", "xcasc_out_p.S"]),
    "OCP": ("OCN", ["xout_p.DB", "xcasc_copy_p.S"]),
    "CP": ("CN", ["xcasc_copy_p.D", "xfold_p.IN"]),
    "RXP": ("RXN", ["xcasc_rsink_p.D", "xrep_p.GA", "xrep_p.GB", "xcasc_rep_p.D"]),
    "ORP": ("ORN", ["xrep_p.DA", "xcasc_rep_p.S"]),
    "ORCP": ("ORCN", ["xrep_p.DB", "xcasc_repcopy_p.S"]),
    "SP": ("SN", ["xcasc_repcopy_p.D", "xzsink_p.IN"]),
    "FP": ("FN", ["xfold_p.OUT", "xzsource_p.IN"]),
    "ZP": ("ZN", ["xzsource_p.OUT", "xzsink_p.OUT"]),
}

# nets that cross the centre line, routed as they stand; the XN half's pins are named here in full
CROSSING_NETS = {
    "IBIAS": ["xbias_n.D", "xbias_n.G", "xbias_cp_sink.G", "xreg_p_sink.G", "xsink_x.GA", "xsink_x.GB",
              "xsink_r.GA", "xsink_r.GB", "xtail_p.GA", "xtail_p.GB", "xtail_n.GA", "xtail_n.GB"],
    "Y1": ["xpair_p1.INP", "xpair_n1.INN"],
    "Y2": ["xpair_p1.INN", "xpair_n1.INP"],
    "VCP": ["xbias_cp_sink.D", "xbias_cp.D", "xbias_cp.G", "xbias_cn_source.G", "xcasc_out_p.G",
            "xcasc_copy_p.G", "xcasc_rep_p.G", "xcasc_repcopy_p.G", "xcasc_out_n.G", "xcasc_copy_n.G",
            "xcasc_rep_n.G", "xcasc_repcopy_n.G"],
    "VCN": ["xbias_cn_source.D", "xbias_cn.D", "xbias_cn.G", "xcasc_sink_p.G", "xcasc_rsink_p.G",
            "xcasc_sink_n.G", "xcasc_rsink_n.G"],
    "RP": ["xreg_p_sink.D", "xreg_p1.D", "xreg_p1.G", "xreg_p2.D", "xreg_p2.G", "xreg_p3.D", "xreg_p3.G",
           "xreg_p4.D", "xreg_p4.G", "xreg_n_source.G", "xfold_p.VBIAS", "xzsink_p.VBIAS", "xfold_n.VBIAS",
           "xzsink_n.VBIAS"],
    "RN": ["xreg_n_source.D", "xreg_n.D", "xreg_n.G", "xzsource_p.VBIAS", "xzsource_n.VBIAS"],
    "KP": ["xsink_x.DA", "xcasc_sink_p.S"],
    "KN": ["xsink_x.DB", "xcasc_sink_n.S"],
    "KRP": ["xsink_r.DA", "xcasc_rsink_p.S"],
    "KRN": ["xsink_r.DB", "xcasc_rsink_n.S"],
}

# the supplies: a body pin that the tables above leave out is on the supply that its port names, and
# these pins are on the supply that they are listed under
SUPPLY_PINS = {
    "VSS": ["xsink_x.S", "xsink_r.S", "xtail_p.S", "xtail_n.S", "xbias_n.S", "xbias_cp_sink.S", "xreg_p_sink.S",
            "xreg_n.S", "xbias_cn.S", "xnull_p.G", "xnull_n.G"],
    "VDD": ["xbias_cp.S", "xbias_cn_source.S", "xreg_p1.S", "xreg_p2.S", "xreg_p3.S", "xreg_p4.S",
            "xreg_n_source.S", "xout_p.S", "xout_n.S", "xrep_p.S", "xrep_n.S", "xnulln_p.G",
            "xnulln_n.G"],
}
BODY_PORTS = ("VDD", "VSS")
SUPPLIES = ("VDD", "VSS")

# block pins at the left or right edge, on the trunk of their net
EDGE = {"XP": "left", "Y3": "left", "ZP": "left", "IBIAS": "left", "Y1": "left", "Y2": "right"}

# nets routed first after the supplies, found by the retries of draw(), which start from here
FIRST = ["KRP", "VCP", "VCN", "GP", "OXP", "RXP", "XP"]

# the landing of XP on the output cascode's drain, a named junction of the X net
X_JUNCTION = "xcasc_out_p.D"

# cells stand apart by the spacing of two thick-oxide N-wells, and side by side by that and the room
# for the landings of both neighbours' pins
LANDING_ROOM = 1400
MARGIN = 1500
REACH = 3000
SUPPLY_WIDTH = 1000


class FloorplanError(ValueError):
    pass


def partner(instance):
    """The XN half's instance that mirrors an XP half's one."""
    for mine, theirs in (("_p1", "_n1"), ("_p2", "_n2"), ("_p", "_n")):
        if instance.endswith(mine):
            return instance[: -len(mine)] + theirs
    raise FloorplanError(f"{instance} has no partner")


def used_cells():
    return sorted(set(cells().values()))


def cells():
    """Every instance of the block with its cell."""
    found = dict(CENTRE_CELLS)
    for instance, cell in HALF_CELLS.items():
        found[instance] = cell
        found[partner(instance)] = cell
    return found


def signal_nets():
    """Every net but the supplies with its pins, the mirrored half's nets included."""
    nets = {}
    for net, (image, pins) in HALF_NETS.items():
        nets[net] = list(pins)
        nets[image] = [mirrored_pin(pin) for pin in pins]
    for net, pins in CROSSING_NETS.items():
        nets[net] = list(pins)
    return nets


def mirrored_pin(pin):
    instance, port = pin.split(".")
    return f"{partner(instance)}.{port}"


def check_tables(ports_of):
    """The floorplan and the net table name the same instances, and each net joins two pins or more.

    ports_of maps a cell to its port names. Returns {instance.port: net} over every port."""
    placed = [name for row in ROWS for slot in row for name in slot] + [name for level in CENTRE for name in level]
    if len(set(placed)) != len(placed):
        raise FloorplanError("the floorplan places an instance twice")
    if set(placed) != set(HALF_CELLS) | set(CENTRE_CELLS):
        missing = sorted((set(HALF_CELLS) | set(CENTRE_CELLS)) - set(placed))
        extra = sorted(set(placed) - set(HALF_CELLS) - set(CENTRE_CELLS))
        raise FloorplanError(f"the floorplan lacks {missing} and places {extra}, which have no cell")
    every = cells()
    table = {}
    for net, pins in signal_nets().items():
        edged = net in EDGE or any(image == net and mine in EDGE for mine, (image, _) in HALF_NETS.items())
        if len(pins) + edged < 2:
            raise FloorplanError(f"net {net} has one pin")
        for pin in pins:
            instance, port = pin.split(".")
            if instance not in every:
                raise FloorplanError(f"net {net} names {instance}, which the floorplan lacks")
            if port not in ports_of(every[instance]):
                raise FloorplanError(f"net {net} names {pin}, which {every[instance]} lacks")
            if pin in table:
                raise FloorplanError(f"{pin} is on both {table[pin]} and {net}")
            table[pin] = net
    for instance, cell in every.items():
        for port in ports_of(cell):
            pin = f"{instance}.{port}"
            if pin in table:
                continue
            supply = [net for net, pins in SUPPLY_PINS.items() if pin in pins]
            if supply:
                table[pin] = supply[0]
            elif port in BODY_PORTS:
                table[pin] = port
            else:
                raise FloorplanError(f"{pin} is on no net")
    for net, pins in SUPPLY_PINS.items():
        for pin in pins:
            if pin.split(".")[0] not in every:
                raise FloorplanError(f"the supply table names {pin}, which the floorplan lacks")
            if table[pin] != net:
                raise FloorplanError(f"{pin} is on both {table[pin]} and {net}")
    return table


@dataclass
class Placement:
    instance: str
    cell: str
    x: int
    y: int
    mirror: bool
    width: int
    height: int


def gaps(kit):
    """Row to row and cell to cell in nm."""
    space = kit.rule("nwell_hv_space")
    return space, kit.ceil(space + LANDING_ROOM)


def floorplan(sizes, kit):
    """Place every instance from the cells' sizes: {instance: Placement}, the centre line and the extent.

    sizes maps a cell to its (width, height) in nm."""
    every = cells()
    grid = kit.grid
    row_gap, cell_gap = gaps(kit)

    # the centre column
    centre_width = max(sum(sizes[every[name]][0] for name in level) + (len(level) - 1) * cell_gap
                       for level in CENTRE)
    centre = 0
    placements = {}
    y = 0
    for level in CENTRE:
        width = sum(sizes[every[name]][0] for name in level) + (len(level) - 1) * cell_gap
        x = centre - width // 2 // grid * grid
        for name in level:
            w, h = sizes[every[name]]
            placements[name] = Placement(name, every[name], x, y, False, w, h)
            x += w + cell_gap
        y += max(sizes[every[name]][1] for name in level) + row_gap

    # the XP half from the centre column out, and its mirror image
    y = 0
    inner = centre - centre_width // 2 // grid * grid - cell_gap
    for row in ROWS:
        right = inner
        height = 0
        for slot in row:
            width = max(sizes[every[name]][0] for name in slot)
            stack_y = y
            for name in slot:
                w, h = sizes[every[name]]
                placements[name] = Placement(name, every[name], right - w, stack_y, False, w, h)
                stack_y += h + row_gap
            height = max(height, stack_y - row_gap - y)
            right -= width + cell_gap
        y += height + row_gap
    for name in HALF_CELLS:
        p = placements[name]
        placements[partner(name)] = Placement(partner(name), p.cell, 2 * centre - p.x - p.width, p.y, True,
                                              p.width, p.height)
    x0 = min(p.x for p in placements.values())
    x1 = max(p.x + p.width for p in placements.values())
    y1 = max(p.y + p.height for p in placements.values())
    return placements, centre, (x0, 0, x1, y1)


def estimate(kit):
    """The floorplan's bounding box in um2 from the cells' own sizes, before any wire."""
    _, _, (x0, y0, x1, y1) = floorplan(cell_sizes(kit), kit)
    return (x1 - x0) * (y1 - y0) / 1e6


def cell_sizes(kit, built=None):
    built = built if built is not None else build_cells(kit)
    return {cell: (canvas.boundary[2], canvas.boundary[3]) for cell, (_, canvas) in built.items()}


def build_cells(kit):
    built = {}
    for cell in used_cells():
        primitive = make(kit, cell)
        built[cell] = (primitive, primitive.layout())
    return built


class Block:
    """The FDCCII drawn from its floorplan and net tables with the primitives' signed-off cells."""

    def __init__(self, kit):
        self.kit = kit
        self.built = build_cells(kit)
        self.table = check_tables(lambda cell: self.built[cell][0].ports())
        self.placements, self.centre, self.extent = floorplan(cell_sizes(kit, self.built), kit)
        self.canvas = Canvas(kit, NAME)
        self.pins = {}

    def place(self):
        for name, p in sorted(self.placements.items()):
            _, canvas = self.built[p.cell]
            to_block = self.canvas.instance(canvas, p.x, p.y, p.mirror)
            for net, metal, box in canvas.pins:
                pin = f"{name}.{net}"
                self.pins[pin] = (metal, to_block(box))
            metal2 = [to_block(box) for box in canvas.boxes("met2")]
            yield name, canvas, to_block, metal2

    def draw(self, attempts=40):
        """Place the cells, route every net and draw the wires and the block's pins.

        A net that finds no room is routed first in the next attempt, after the supplies."""
        self.obstacles = []
        for name, canvas, to_block, metal2 in self.place():
            labels = groups(metal2)
            named = {}
            for net, metal, box in canvas.pins:
                if metal == "met2":
                    named[labels[metal2.index(to_block(box))]] = self.table[f"{name}.{net}"]
            self.obstacles += [(box, named.get(label, f"{name}#{label}")) for box, label in zip(metal2, labels)]
        first = list(FIRST)
        for _ in range(attempts):
            try:
                router, spines = self.route(first)
                break
            except RouteError as error:
                net = str(error).split(":")[0]
                if net in SUPPLIES:
                    raise
                first = [net] + [other for other in first if other != net]
                self.failed = str(error)
        else:
            raise RouteError(f"no order of the nets routes in {attempts} attempts; the last: {self.failed}")
        self.router = router
        self.order = first
        for layer in router.planes:
            router.fill_holes(layer)
        if X_JUNCTION not in router.junctions:
            raise RouteError(f"the X junction {X_JUNCTION} has no landing")
        for layer, box, _ in router.drawn:
            self.canvas.rect(layer, *box)
        self.draw_pins(router, spines)
        return self.canvas

    def route(self, first):
        x0, y0, x1, y1 = self.extent
        kit = self.kit
        router = Router(kit, self.centre, y0 - MARGIN, y1 + MARGIN)
        for box, net in self.obstacles:
            router.block("met2", box, net)
        pitch = router.column_pitch

        # supply spines, VDD outermost, at the block's two edges
        left_cell = (x0 - REACH - self.centre) // pitch - 1
        spine = (0, 0, SUPPLY_WIDTH, SUPPLY_WIDTH)
        apart = -(-(SUPPLY_WIDTH + router.planes["met3"].spacing(spine, spine)) // pitch)
        spines = {"VSS": left_cell, "VDD": left_cell - apart}
        bottom, top = router.bottom, router.top
        for net, index in spines.items():
            for x in (router.column_x(index), 2 * self.centre - router.column_x(index)):
                half = SUPPLY_WIDTH // 2
                router.add("met3", (x - half, bottom, x + half, top), net)
        self.left = router.column_x(spines["VDD"]) - SUPPLY_WIDTH // 2 - MARGIN
        self.right = 2 * self.centre - self.left
        self.outline = (self.left, bottom, self.right, top)

        router.reserve([self.pin(name) for name in self.table], REACH)
        for name, p in self.placements.items():
            ys = [box[1] for pin, (metal, box) in self.pins.items() if pin.startswith(name + ".")]
            ys += [box[3] for pin, (metal, box) in self.pins.items() if pin.startswith(name + ".")]
            band = router.track_pitch
            router.busy.append((p.x - REACH, min(ys) - band, p.x + p.width + REACH, max(ys) + band))
        self.route_supplies(router, spines)

        # signal nets, those that failed before first, then those whose pins have the fewest landings
        nets = {net: [self.pin(name) for name in names] for net, (_, names) in HALF_NETS.items()}
        nets.update({net: [self.pin(name) for name in names] for net, names in CROSSING_NETS.items()})
        room = {net: min(len(router.landings(pin, REACH)) for pin in pins) for net, pins in nets.items()}
        listed = list(HALF_NETS) + list(CROSSING_NETS)
        order = sorted(nets, key=lambda net: (first.index(net) if net in first else len(first), room[net],
                                              listed.index(net)))
        for net in order:
            side = EDGE.get(net)
            edge = self.left if side == "left" else self.right if side == "right" else None
            if net in HALF_NETS:
                router.route(net, nets[net], REACH, partner=HALF_NETS[net][0], edge=edge, image=mirrored_pin)
            else:
                router.route(net, nets[net], REACH, edge=edge)
        return router, spines

    def pin(self, name):
        """A pin of the net table. A ring's body pin lands at both ends of its track where they are free,
        and at one where the cell's other tracks leave only one; the cell ties its ring to that track
        on both sides."""
        metal, box = self.pins[name]
        count = 2 if name.split(".")[1] in BODY_PORTS else 1
        return Pin(*name.split("."), self.table[name], metal, box, count, 1)

    def route_supplies(self, router, spines):
        """A trunk of each supply along every row that holds its pins, met by both of its spines."""
        bands = self.bands()
        parts = {}
        for pin, net in sorted(self.table.items()):
            if net not in SUPPLIES:
                continue
            instance, port = pin.split(".")
            parts.setdefault((net, bands[instance]), []).append(self.pin(pin))
        for (net, _), pins in sorted(parts.items(), key=lambda item: (item[0][1], item[0][0])):
            index = spines[net]
            fixed = [router.column_x(index), 2 * self.centre - router.column_x(index)]
            router.route(net, pins, REACH, fixed=fixed, width=SUPPLY_WIDTH)

    def bands(self):
        """The row of the XP half that each instance's centre lies beside."""
        rows = []
        for row in ROWS:
            names = [name for slot in row for name in slot]
            rows.append((min(self.placements[n].y for n in names),
                         max(self.placements[n].y + self.placements[n].height for n in names)))
        found = {}
        for name, p in self.placements.items():
            middle = p.y + p.height // 2
            found[name] = min(range(len(rows)), key=lambda k: 0 if rows[k][0] <= middle <= rows[k][1]
                              else min(abs(middle - rows[k][0]), abs(middle - rows[k][1])))
        return found

    def draw_pins(self, router, spines):
        width = router.trunk_width
        for route in router.routes:
            side = EDGE.get(route.net)
            if route.edge is None:
                continue
            x = self.left if side == "left" else self.right
            length = 4 * width
            box = (x, route.track - width // 2, x + length, route.track + width // 2) if side == "left" else \
                (x - length, route.track - width // 2, x, route.track + width // 2)
            self.canvas.pin("met4", route.net, box)
            image = HALF_NETS.get(route.net, (None,))[0]
            if image is not None:
                self.canvas.pin("met4", image, mirrored_box(box, self.centre))
        for net, index in spines.items():
            x = router.column_x(index)
            half = SUPPLY_WIDTH // 2
            self.canvas.pin("met3", net, (x - half, router.bottom, x + half, router.top))


def mirrored_box(box, centre):
    x0, y0, x1, y1 = box
    return (2 * centre - x1, y0, 2 * centre - x0, y1)


def layout(kit):
    block = Block(kit)
    try:
        canvas = block.draw()
    except RouteError as error:
        raise FloorplanError(f"{NAME}: {error}") from None
    canvas.finish(extent=block.outline)
    return block, canvas
