from dataclasses import dataclass

DUMMY = "d"
BREAK = "|"


class RowError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    drain: str
    gate: str
    source: str


@dataclass(frozen=True)
class Finger:
    device: str | None
    gate: str
    left: str
    right: str

    @property
    def dummy(self):
        return self.device is None


def check_size(kit, polarity, width, length, names=("finger width", "gate length")):
    """Reject a finger width or gate length that breaks a rule of the kit file."""
    for value, what in zip((width, length), names):
        if value % kit.grid:
            low = value // kit.grid * kit.grid
            raise RowError(f"{what} {value} nm is off the {kit.grid} nm grid (grid; nearest {low} and "
                           f"{low + kit.grid} nm)")
    shortest = kit.rule("gate_length_min", polarity)
    if length < shortest:
        raise RowError(f"{names[1]} {length} nm is under gate_length_min ({shortest} nm)")

    # only the rule that sets the least width is named, so that its value is the least legal width
    need = kit.rule("cont_size", polarity) + 2 * kit.rule("cont_diff_enc_end", polarity)
    least = {"gate_width_min": kit.rule("gate_width_min", polarity), "diff_width": kit.rule("diff_width", polarity),
             "cont_diff_enc_end": need}
    rule = max(least, key=least.get)
    if width >= least[rule]:
        return
    if rule == "cont_diff_enc_end":
        raise RowError(f"{names[0]} {width} nm leaves no room for a contact (cont_diff_enc_end, {need} nm)")
    raise RowError(f"{names[0]} {width} nm is under {rule} ({least[rule]} nm)")


def parse(pattern, devices):
    """Split a pattern string into diffusion segments, each a list of device letters and dummies."""
    if not pattern:
        raise RowError("empty pattern")
    segments = pattern.split(BREAK)
    for segment in segments:
        if not segment:
            raise RowError(f"pattern '{pattern}' has an empty segment")
        for char in segment:
            if char != DUMMY and char not in devices:
                raise RowError(f"pattern '{pattern}' names '{char}', which is no device of the cell")
        if segment.strip(DUMMY) == "":
            raise RowError(f"pattern '{pattern}' has a diffusion with dummies only")
    if len(set(pattern) - {DUMMY, BREAK}) > 1:
        for segment in segments:
            if segment[0] != DUMMY or segment[-1] != DUMMY:
                raise RowError(f"pattern '{pattern}': a row of two or more devices must end every "
                               "diffusion in a dummy at both sides")
    for name in devices:
        if name not in pattern:
            raise RowError(f"pattern '{pattern}' places no finger of device '{name}'")
    return segments


def _orient(device, left):
    if device.source == left:
        return device.source, device.drain
    if device.drain == left:
        return device.drain, device.source
    return None


def _chain(letters, devices, first_left):
    """Region nets of a run of real fingers that share diffusion; None where they cannot."""
    nets = [first_left]
    for letter in letters:
        sides = _orient(devices[letter], nets[-1])
        if sides is None:
            return None, len(nets) - 1
        nets.append(sides[1])
    return nets, None


def resolve(pattern, devices):
    """Fingers with their region nets, as a list of diffusion segments.

    Real fingers next to each other must share a net. Where they share none, the diffusion is
    broken and a tied dummy is added on each side. Each dummy takes the net of the region it
    shares, so its gate and both diffusions sit on one net.
    """
    result = []
    pending = list(parse(pattern, devices))
    while pending:
        segment = pending.pop(0)
        head = len(segment) - len(segment.lstrip(DUMMY))
        tail = len(segment) - len(segment.rstrip(DUMMY))
        core = segment[head:len(segment) - tail]
        letters = [c for c in core if c != DUMMY]
        best = None
        failure = None
        first = devices[letters[0]]
        for first_left in (first.source, first.drain):
            nets, stop = _chain(letters, devices, first_left)
            if nets is None:
                failure = stop if failure is None else max(failure, stop)
                continue
            score = (nets[0] == first.source) + (nets[-1] == devices[letters[-1]].source)
            if best is None or score > best[0]:
                best = (score, nets)
        if best is None:
            split = 0
            count = 0
            for index, char in enumerate(core):
                if char != DUMMY:
                    count += 1
                    if count == failure + 1:
                        split = index
                        break
            left = segment[:head] + core[:split].rstrip(DUMMY) + DUMMY
            right = DUMMY + core[split:] + segment[len(segment) - tail:]
            pending[0:0] = [left, right]
            continue
        nets = best[1]
        fingers = []
        index = 0
        for char in segment[:head]:
            fingers.append(Finger(None, nets[0], nets[0], nets[0]))
        for char in core:
            if char == DUMMY:
                net = nets[index]
                fingers.append(Finger(None, net, net, net))
            else:
                device = devices[char]
                fingers.append(Finger(char, device.gate, nets[index], nets[index + 1]))
                index += 1
        for char in segment[len(segment) - tail:]:
            fingers.append(Finger(None, nets[-1], nets[-1], nets[-1]))
        result.append(fingers)
    return result


def even_ceil(kit, value):
    """Round up to two grid steps, so that a shape centred on a grid point keeps its edges on the grid."""
    step = 2 * kit.grid
    return -(-int(value) // step) * step


def centred_low(kit, centre_x2, width):
    """Low edge of a shape of the given width about a centre given as twice its coordinate.

    The edge is rounded down to the grid, so a shape about a centre half a step off the grid
    lies half a step low.
    """
    low = (centre_x2 - width) // 2
    return low // kit.grid * kit.grid


class Dimensions:
    """Widths and pitches of a row for one gate length, from the kit's rules."""

    def __init__(self, kit, polarity, length):
        def rule(name):
            return kit.rule(name, polarity)

        self.length = length
        self.cont = rule("cont_size")
        self.via = rule("via1_size")
        cut = kit.met1_cut
        landing = max(rule(f"{cut}_size") + 2 * rule(f"met1_{cut}_enc"), rule("met1_width"))
        self.strap = even_ceil(kit, max(landing, self.via + 2 * rule("met1_via1_enc")))
        self.track = even_ceil(kit, max(rule("met2_width"), self.via + 2 * rule("met2_via1_enc")))
        self.track_pitch = self.track + rule("met2_space")
        self.head = even_ceil(kit, max(length, self.cont + 2 * rule("cont_poly_enc")))
        if kit.local:
            local = kit.local[0]
            self.local = even_ceil(kit, max(rule(f"{local}_width"), self.cont + 2 * rule(f"{local}_cont_enc")))
            self.local_space = rule(f"{local}_space")

        # shapes centred on the gates alternate with shapes centred on the regions between them; with
        # an odd gate length the first lie half a grid step low, so their pitch takes one step more
        self.skew = length % (2 * kit.grid)
        alternating = [2 * (self.strap + rule("met1_space")), 2 * (self.via + rule("via1_space"))]
        if kit.local:
            alternating.append(2 * (self.local + self.local_space))
        region = max(
            rule("sd_ext"),
            self.cont + 2 * rule("cont_gate_space"),
            self.cont + 2 * rule("cont_diff_enc"),
            self.head + rule("poly_space") - length,
            max(alternating) - length + self.skew,
        )
        self.region = even_ceil(kit, region)
        self.pitch = self.region + length

        # metal 1 pad on each head cut, wide enough to take the end enclosure sideways
        self.head_cut = rule(f"{cut}_size")
        self.pad_enc = rule(f"met1_{cut}_enc")
        pad = even_ceil(kit, self.head_cut + 2 * max(self.pad_enc, rule(f"met1_{cut}_enc_end")))
        fits = self.pitch >= pad + self.strap + 2 * rule("met1_space") + self.skew
        self.pad = pad if fits else 0

        # end regions keep their contact beside the outer gate, and only the diffusion's enclosure beyond it
        reach = max(alternating)
        if self.pad:
            reach = max(reach, self.pad + self.strap + 2 * rule("met1_space"))
        self.end_space = kit.ceil(max(rule("cont_gate_space"),
                                      -(-(reach - self.cont - length + self.skew) // 2)))
        self.end = kit.ceil(max(rule("sd_ext"), rule("cont_diff_enc") + self.cont + self.end_space))
        self.diff_y_enc = rule("cont_diff_enc_end")
        self.poly_enc_end = max(rule("cont_poly_enc"), rule("cont_poly_enc_end"))

        # poly contact heads above the diffusion
        gap = max(rule("polycont_diff_space"), rule("poly_diff_space") + self.poly_enc_end)
        marker = kit.stack.get("poly_cut_marker")
        if marker:
            gap = max(gap, rule(f"{marker}_gate_space") + rule(f"{marker}_cont_enc"))
        self.head_gap = kit.ceil(gap)

        # diffusion breaks between segments
        outer = 2 * (self.end - self.end_space) - self.cont
        gap = max(rule("diff_space"), rule("met1_space") + self.strap - outer,
                  rule("via1_space") + self.via - outer,
                  rule("poly_space") + self.head - length - 2 * self.end,
                  rule("met1_space") + max(self.pad, self.strap) - length - 2 * self.end)
        if kit.local:
            gap = max(gap, self.local_space + self.local - outer)
        self.segment_gap = kit.ceil(gap)

        self.strap_enc_end = max(rule(f"met1_{cut}_enc"), rule(f"met1_{cut}_enc_end"))
        self.via_enc_end = max(rule("met1_via1_enc"), rule("met1_via1_enc_end"))
        self.track_enc_end = max(rule("met2_via1_enc"), rule("met2_via1_enc_end"))


def implant_enc(kit, polarity, end_region):
    """Implant enclosure of the diffusion across and along the gates.

    Where the kit asks the implant to enclose a gate, the outer gates sit end_region inside the
    diffusion's ends, so less is needed there than across the gates.
    """
    enc = kit.rule("implant_diff_enc", polarity)
    gate = kit.rule("implant_gate_enc", polarity)
    return kit.ceil(max(enc, gate - end_region)), kit.ceil(max(enc, gate))


@dataclass
class RowLayout:
    tracks: dict
    straps: list
    diffusion: list
    head_cuts: list
    gates: list
    end: int


class RowDrawer:
    """One row of gate fingers, drawn in steps with the diffusion's lower edge at y = 0."""

    def __init__(self, canvas, kit, polarity, width, length, segments):
        check_size(kit, polarity, width, length)
        self.canvas = canvas
        self.kit = kit
        self.polarity = polarity
        self.width = width
        self.length = length
        self.segments = segments
        self.size = Dimensions(kit, polarity, length)
        self.head_y = width + self.size.head_gap
        self.head_top = self.head_y + self.size.cont + self.size.poly_enc_end
        self.straps = []
        self.diffusion = []
        self.head_cuts = []
        self.gates = []

    def rule(self, name):
        return self.kit.rule(name, self.polarity)

    def draw(self, order):
        self.diffusion_and_contacts()
        self.gates_and_heads()
        track_y = self.channel(order)
        drawn = self.metal1(track_y)
        tracks = self.metal2(track_y)
        self.poly_cut_marker()
        return RowLayout(tracks=tracks, straps=drawn, diffusion=self.diffusion, head_cuts=self.head_cuts,
                         gates=self.gates, end=self.size.end)

    def _contact_column(self, centre_x2, net):
        """Contacts of one source or drain region, with the local interconnect above where the kit has it."""
        size, canvas = self.size, self.canvas
        cx = centred_low(self.kit, centre_x2, size.cont)
        column = (cx, 0, cx + size.cont, self.width)
        cuts = canvas.cuts("cont", column, size.cont, self.rule("cont_space"), (0, size.diff_y_enc))
        low = min(c[1] for c in cuts)
        high = max(c[3] for c in cuts)
        if self.kit.local:
            local, cut = self.kit.local
            lx = centred_low(self.kit, centre_x2, size.local)
            enc_end = self.rule(f"{local}_cont_enc_end")
            strip = canvas.rect(local, lx, low - enc_end, lx + size.local, high + enc_end)
            cuts = canvas.cuts(cut, strip, self.rule(f"{cut}_size"), self.rule(f"{cut}_space"),
                               (0, self.rule(f"{local}_{cut}_enc")))
            low = min(c[1] for c in cuts)
            high = max(c[3] for c in cuts)
        self.straps.append((net, centre_x2, low - size.strap_enc_end, high + size.strap_enc_end))

    def diffusion_and_contacts(self):
        size, length = self.size, self.length
        x = 0
        for segment in self.segments:
            count = len(segment)
            x_end = x + 2 * size.end + (count - 1) * size.region + count * length
            self.diffusion.append(self.canvas.rect("diff", x, 0, x_end, self.width))
            for index in range(count + 1):
                if index == 0:
                    centre_x2 = 2 * (x + size.end - size.end_space) - size.cont
                elif index == count:
                    centre_x2 = 2 * (x_end - size.end + size.end_space) + size.cont
                else:
                    gate_right = x + size.end + index * length + (index - 1) * size.region
                    centre_x2 = 2 * centred_low(self.kit, 2 * gate_right + size.region, size.cont) + size.cont
                net = segment[index].left if index < count else segment[-1].right
                self._contact_column(centre_x2, net)
            x = x_end + size.segment_gap

    def gates_and_heads(self):
        size, length, canvas, kit = self.size, self.length, self.canvas, self.kit
        head_y, head_top = self.head_y, self.head_top
        x = 0
        for segment in self.segments:
            for index, finger in enumerate(segment):
                gx = x + size.end + index * size.pitch
                centre_x2 = 2 * gx + length
                canvas.rect("poly", gx, -self.rule("poly_endcap"), gx + length, head_top)
                self.gates.append((finger.device, (gx, 0, gx + length, self.width)))
                hx = centred_low(kit, centre_x2, size.head)
                canvas.rect("poly", hx, head_y - size.poly_enc_end, hx + size.head, head_top)
                cx = centred_low(kit, centre_x2, size.cont)
                self.head_cuts.append(canvas.rect("cont", cx, head_y, cx + size.cont, head_y + size.cont))
                if kit.local:
                    local, cut = kit.local
                    lx = centred_low(kit, centre_x2, size.local)
                    enc_end = self.rule(f"{local}_cont_enc_end")
                    canvas.rect(local, lx, head_y - enc_end, lx + size.local, head_y + size.cont + enc_end)
                    mx = centred_low(kit, centre_x2, size.head_cut)
                    canvas.rect(cut, mx, head_y, mx + size.head_cut, head_y + size.head_cut)
                if size.pad:
                    px = centred_low(kit, centre_x2, size.pad)
                    low, high = head_y - size.pad_enc, head_y + size.head_cut + size.pad_enc
                    canvas.rect("met1", px, low, px + size.pad, high)
                    self.straps.append((finger.gate, centre_x2, low, high))
                else:
                    self.straps.append((finger.gate, centre_x2, head_y - size.strap_enc_end,
                                        head_y + size.cont + size.strap_enc_end))
            x += 2 * size.end + (len(segment) - 1) * size.region + len(segment) * length + size.segment_gap

    def channel(self, order):
        """Height of each net's metal 2 track: over the diffusion where the channel fits, else above the heads."""
        nets = list(order)
        for segment in self.segments:
            for finger in segment:
                for net in (finger.left, finger.gate, finger.right):
                    if net not in nets:
                        nets.append(net)
        space = self.rule("met2_space")
        height = len(nets) * self.size.track_pitch - space
        base = self.width - height if height <= self.width else self.head_top + space
        return {net: base + k * self.size.track_pitch for k, net in enumerate(nets)}

    def metal1(self, track_y):
        size, canvas, kit = self.size, self.canvas, self.kit
        drawn = []
        for net, centre_x2, low, high in self.straps:
            via_y = track_y[net] + (size.track - size.via) // 2
            lx = centred_low(kit, centre_x2, size.strap)
            bottom = min(low, via_y - size.via_enc_end)
            top = max(high, via_y + size.via + size.via_enc_end)
            drawn.append((net, canvas.rect("met1", lx, bottom, lx + size.strap, top)))
            vx = centred_low(kit, centre_x2, size.via)
            canvas.rect("via1", vx, via_y, vx + size.via, via_y + size.via)
        return drawn

    def metal2(self, track_y):
        size, kit = self.size, self.kit
        left = min(centred_low(kit, strap[1], size.via) for strap in self.straps) - size.track_enc_end
        right = max(centred_low(kit, strap[1], size.via) for strap in self.straps) + size.via + size.track_enc_end
        return {net: self.canvas.rect("met2", left, y, right, y + size.track) for net, y in track_y.items()}

    def poly_cut_marker(self):
        marker = self.kit.stack.get("poly_cut_marker")
        if not marker:
            return
        enc = self.rule(f"{marker}_cont_enc")
        cuts = self.head_cuts
        self.canvas.rect(marker, min(b[0] for b in cuts) - enc, min(b[1] for b in cuts) - enc,
                         max(b[2] for b in cuts) + enc, max(b[3] for b in cuts) + enc)


def draw_implants(canvas, kit, polarity, diffusion, end_region):
    """The row implant and the kit's markers of the polarity round every diffusion of the rows."""
    box = (min(b[0] for b in diffusion), min(b[1] for b in diffusion),
           max(b[2] for b in diffusion), max(b[3] for b in diffusion))
    implant = kit.polarity(polarity, "implant")
    if implant:
        enc_x, enc_y = implant_enc(kit, polarity, end_region)
        canvas.rect(implant, box[0] - enc_x, box[1] - enc_y, box[2] + enc_x, box[3] + enc_y)
    for marker in kit.polarity(polarity, "markers"):
        enc = kit.rule(f"{marker}_diff_enc", polarity)
        canvas.rect(marker, box[0] - enc, box[1] - enc, box[2] + enc, box[3] + enc)


def draw_row(canvas, kit, polarity, width, length, segments, order):
    """One row with its implants: fingers, contacts, metal 1 straps and a metal 2 channel."""
    row = RowDrawer(canvas, kit, polarity, width, length, segments).draw(order)
    draw_implants(canvas, kit, polarity, row.diffusion, row.end)
    return row
