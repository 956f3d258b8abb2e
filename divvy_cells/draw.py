import klayout.db as db


class DrawError(Exception):
    pass


def moved(box, dx, dy, flip=False):
    x0, y0, x1, y1 = box
    if flip:
        y0, y1 = -y1, -y0
    return (x0 + dx, y0 + dy, x1 + dx, y1 + dy)


def touches(a, b):
    """Overlap, or a shared edge of some length; a bare corner does not join two shapes."""
    dx = min(a[2], b[2]) - max(a[0], b[0])
    dy = min(a[3], b[3]) - max(a[1], b[1])
    return dx >= 0 and dy >= 0 and (dx > 0 or dy > 0)


def groups(boxes):
    """Connected groups of boxes that touch: a group label for each box."""
    parent = list(range(len(boxes)))

    def root(k):
        while parent[k] != k:
            parent[k] = parent[parent[k]]
            k = parent[k]
        return k

    for a in range(len(boxes)):
        for b in range(a + 1, len(boxes)):
            if touches(boxes[a], boxes[b]):
                parent[root(a)] = root(b)
    return [root(k) for k in range(len(boxes))]


def placed(box, x, y, width, mirror):
    """A box of a placed cell in the coordinates of the cell above."""
    x0, y0, x1, y1 = box
    if mirror:
        x0, x1 = width - x1, width - x0
    return (x0 + x, y0 + y, x1 + x, y1 + y)


class Canvas:
    """One flat cell on the kit's grid; every coordinate is in nm."""

    def __init__(self, kit, name):
        self.kit = kit
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self._layers = {}
        self.pins = []
        self.gates = []

    def _index(self, layer):
        if layer not in self._layers:
            number, datatype = self.kit.layer(layer)
            self._layers[layer] = self.layout.layer(number, datatype)
        return self._layers[layer]

    def _on_grid(self, *values):
        grid = self.kit.grid
        for value in values:
            if value % grid:
                raise DrawError(f"{self.name}: coordinate {value} nm is off the {grid} nm grid")

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self._on_grid(x0, y0, x1, y1)
        if x0 == x1 or y0 == y1:
            raise DrawError(f"{self.name}: empty rectangle on {layer}")
        self.cell.shapes(self._index(layer)).insert(db.Box(x0, y0, x1, y1))
        return (x0, y0, x1, y1)

    def ring(self, layer, outer, width):
        x0, y0, x1, y1 = outer
        self.rect(layer, x0, y0, x1, y0 + width)
        self.rect(layer, x0, y1 - width, x1, y1)
        self.rect(layer, x0, y0 + width, x0 + width, y1 - width)
        self.rect(layer, x1 - width, y0 + width, x1, y1 - width)

    def cuts(self, layer, box, size, space, margin=0):
        """Fill box with a centred array of square cuts, keeping margin (x, y) from its edges."""
        x0, y0, x1, y1 = box
        margins = margin if isinstance(margin, tuple) else (margin, margin)
        grid = self.kit.grid
        starts = []
        for low, high, edge in ((x0, x1, margins[0]), (y0, y1, margins[1])):
            n = (high - low - 2 * edge + space) // (size + space)
            if n < 1:
                raise DrawError(f"{self.name}: no room for a {layer} cut in {box}")
            used = n * size + (n - 1) * space
            first = low + (high - low - used) // 2 // grid * grid
            starts.append([first + k * (size + space) for k in range(n)])
        return [self.rect(layer, x, y, x + size, y + size) for x in starts[0] for y in starts[1]]

    def label(self, layer, text, x, y):
        self._on_grid(x, y)
        self.cell.shapes(self._index(layer)).insert(db.Text(text, db.Trans(db.Point(x, y))))

    def pin(self, metal, net, box):
        """A port: the shape on its metal, the same box on the pin layer and a label at its centre."""
        self.rect(metal, *box)
        self.rect(f"{metal}_pin", *box)
        grid = self.kit.grid
        cx = (box[0] + box[2]) // 2 // grid * grid
        cy = (box[1] + box[3]) // 2 // grid * grid
        self.label(f"{metal}_label", net, cx, cy)
        if f"{metal}_text" in self.kit.layers:
            self.label(f"{metal}_text", net, cx, cy)
        self.pins.append((net, metal, box))

    def boxes(self, layer):
        self.kit.layer(layer)
        if layer not in self._layers:
            return []
        shapes = self.cell.shapes(self._index(layer))
        return [(s.box.left, s.box.bottom, s.box.right, s.box.top) for s in shapes.each() if s.is_box()]

    def drawn(self):
        """Names of the layers that hold shapes."""
        return [name for name, index in self._layers.items() if not self.cell.shapes(index).is_empty()]

    def place(self, source, dx, dy, flip=False):
        """Copy every box of another canvas, mirrored about y = 0 first where flip is set."""
        for layer in source.drawn():
            for box in source.boxes(layer):
                self.rect(layer, *moved(box, dx, dy, flip))

    def instance(self, source, x, y, mirror=False):
        """Place another canvas's cell by reference with its lower left corner at (x, y), mirrored about
        a vertical line first where mirror is set; the cell is copied into this layout once."""
        self._on_grid(x, y)
        if not self.layout.has_cell(source.name):
            self.layout.create_cell(source.name).copy_tree(source.cell)
        index = self.layout.cell(source.name).cell_index()
        width = source.boundary[2]
        trans = db.Trans(db.Trans.M90, x + width, y) if mirror else db.Trans(x, y)
        self.cell.insert(db.CellInstArray(index, trans))
        return lambda box: placed(box, x, y, width, mirror)

    def finish(self, boundary_layer="boundary", extent=None):
        """Move the cell so that its extent (by default what it holds) starts at the origin, and draw
        its boundary."""
        x0, y0, x1, y1 = extent or self.bbox()
        self.cell.transform(db.Trans(-x0, -y0))
        self.pins = [(net, metal, moved(box, -x0, -y0)) for net, metal, box in self.pins]
        self.gates = [(device, moved(box, -x0, -y0)) for device, box in self.gates]
        self.boundary = (0, 0, x1 - x0, y1 - y0)
        self.rect(boundary_layer, *self.boundary)
        return self.boundary

    def bbox(self):
        box = self.cell.bbox()
        return (box.left, box.bottom, box.right, box.top)

    def write_gds(self, path):
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        options.gds2_write_timestamps = False
        options.gds2_libname = "divvy_cells"
        self.layout.write(str(path), options)
