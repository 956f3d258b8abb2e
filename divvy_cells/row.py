from dataclasses import dataclass

from .kit import KitError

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


def check_size(kit, polarity, width, length):
    """Reject a finger width or gate length that breaks a rule of the kit file."""
    rules = kit.rules
    for value, what in ((width, "finger width"), (length, "gate length")):
        if value % kit.grid:
            raise RowError(f"{what} {value} nm is off the {kit.grid} nm grid (grid)")
    shortest = kit.gate_length_min(polarity)
    if length < shortest:
        raise RowError(f"gate length {length} nm is under gate_length_min ({shortest} nm)")
    if width < rules["gate_width_min"]:
        raise RowError(f"finger width {width} nm is under gate_width_min ({rules['gate_width_min']} nm)")
    if width < rules["diff_width"]:
        raise RowError(f"finger width {width} nm is under diff_width ({rules['diff_width']} nm)")
    need = rules["cont_size"] + 2 * rules.get("cont_diff_enc_end", rules["cont_diff_enc"])
    if width < need:
        raise RowError(f"finger width {width} nm leaves no room for a contact (cont_diff_enc_end, {need} nm)")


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


def _rule(kit, name, default=None):
    if name in kit.rules:
        return kit.rules[name]
    if default is not None:
        return default
    raise KitError(f"kit {kit.name} has no rule '{name}'")


def even(kit, value):
    """Round up to a whole number of two grid steps, so that a centred shape stays on the grid."""
    step = 2 * kit.grid
    return -(-int(value) // step) * step


class Dimensions:
    """Pitches of a row for one gate length, from the kit's rules."""

    def __init__(self, kit, polarity, length):
        r = kit.rules
        self.cont = r["cont_size"]
        self.via = r["via1_size"]
        if kit.has_li:
            landing = max(r["mcon_size"] + 2 * r["met1_mcon_enc"], r["met1_width"])
            self.li = even(kit, max(r["li_width"], self.cont + 2 * r["li_cont_enc"]))
        else:
            landing = max(self.cont + 2 * r["met1_cont_enc"], r["met1_width"])
            self.li = 0
        self.line = even(kit, max(landing, self.via + 2 * r["met1_via1_enc"]))
        self.track = even(kit, max(r["met2_width"], self.via + 2 * r["met2_via1_enc"]))
        self.track_pitch = self.track + r["met2_space"]
        self.head = even(kit, max(length, self.cont + 2 * r["cont_poly_enc"]))
        sd = max(
            r["sd_ext"],
            self.cont + 2 * r["cont_gate_space"],
            self.cont + 2 * r["cont_diff_enc"],
            2 * (self.line + r["met1_space"]) - length,
            2 * (self.via + r["via1_space"]) - length,
            self.head + r["poly_space"] - length,
        )
        if kit.has_li:
            sd = max(sd, 2 * (self.li + r["li_space"]) - length)
        # an odd gate length leaves gate-centred shapes half a grid step off centre
        slack = length % (2 * kit.grid)
        self.sd = even(kit, sd + slack)
        self.length = length
        self.pitch = self.sd + length

        # metal 1 pad on each head cut, wide enough to take the end enclosure sideways
        if kit.has_li:
            cut, enc, enc_end = r["mcon_size"], r["met1_mcon_enc"], _rule(kit, "met1_mcon_enc_end", 0)
        else:
            cut, enc, enc_end = self.cont, r["met1_cont_enc"], _rule(kit, "met1_cont_enc_end", 0)
        pad = even(kit, cut + 2 * max(enc, enc_end))
        self.pad = pad if self.pitch >= pad + self.line + 2 * r["met1_space"] + slack else 0
        self.head_cut = cut
        self.pad_enc = enc

        # end regions keep their contact beside the outer gate, and only the diffusion's enclosure beyond it
        reach = max(2 * (self.line + r["met1_space"]), 2 * (self.via + r["via1_space"]))
        if kit.has_li:
            reach = max(reach, 2 * (self.li + r["li_space"]))
        if self.pad:
            reach = max(reach, pad + self.line + 2 * r["met1_space"])
        self.end_space = kit.snap(max(r["cont_gate_space"], -(-(reach - self.cont - length + slack) // 2)))
        self.end = kit.snap(max(r["sd_ext"], r["cont_diff_enc"] + self.cont + self.end_space))
        self.diff_y_enc = _rule(kit, "cont_diff_enc_end", r["cont_diff_enc"])
        self.poly_enc_end = max(r["cont_poly_enc"], _rule(kit, "cont_poly_enc_end", r["cont_poly_enc"]))
        gap = max(r["polycont_diff_space"], r["poly_diff_space"] + self.poly_enc_end)
        if kit.has_li:
            gap = max(gap, r["npc_gate_space"] + r["npc_cont_enc"])
        if polarity == "p":
            gap = max(gap, kit.optional("polycont_pdiff_space"))
        self.head_gap = kit.snap(gap)
        outer = 2 * (self.end - self.end_space) - self.cont
        gap = max(r["diff_space"], r["met1_space"] + self.line - outer, r["via1_space"] + self.via - outer,
                  r["poly_space"] + self.head - length - 2 * self.end,
                  r["met1_space"] + max(self.pad, self.line) - length - 2 * self.end)
        if kit.has_li:
            gap = max(gap, r["li_space"] + self.li - outer)
        self.segment_gap = kit.snap(gap)
        if kit.has_li:
            self.m1_enc_end = max(r["met1_mcon_enc"], _rule(kit, "met1_mcon_enc_end", r["met1_mcon_enc"]))
        else:
            self.m1_enc_end = max(r["met1_cont_enc"], _rule(kit, "met1_cont_enc_end", r["met1_cont_enc"]))
        self.via_enc_end = max(r["met1_via1_enc"], _rule(kit, "met1_via1_enc_end", r["met1_via1_enc"]))
        self.track_enc_end = max(r["met2_via1_enc"], _rule(kit, "met2_via1_enc_end", r["met2_via1_enc"]))


def device_implant(kit, polarity):
    layer = "nplus" if polarity == "n" else "pplus"
    return layer if layer in kit.layers else None


def device_implant_enc(kit, polarity, end_region):
    """Implant enclosure of the diffusion across and along the gates.

    Where the kit asks the implant to enclose a PMOS gate, the outer gates sit end_region inside
    the diffusion's ends, so less is needed there than across the gates.
    """
    enc = kit.rules["implant_diff_enc"]
    gate = kit.optional("implant_pgate_enc") if polarity == "p" else 0
    return kit.snap(max(enc, gate - end_region)), kit.snap(max(enc, gate))


@dataclass
class RowLayout:
    tracks: dict
    lines: list
    diffusion: list
    box: tuple


def _centred(kit, centre2, width):
    """Lower edge of a shape of the given width about a centre given as twice its coordinate."""
    low = (centre2 - width) // 2
    return low // kit.grid * kit.grid


def draw_row(canvas, kit, polarity, width, length, segments, order, y_base=0):
    """Draw the fingers of every segment, their contacts, the metal 1 lines and a metal 2 channel."""
    check_size(kit, polarity, width, length)
    r = kit.rules
    d = Dimensions(kit, polarity, length)
    cont = d.cont
    y0 = y_base
    y1 = y_base + width
    y_head = y1 + d.head_gap
    head_top = y_head + cont + d.poly_enc_end

    nets = [net for net in order]
    for segment in segments:
        for finger in segment:
            for net in (finger.left, finger.gate, finger.right):
                if net not in nets:
                    nets.append(net)
    # the channel lies over the diffusion where it fits, else above the gate heads
    channel = len(nets) * d.track_pitch - r["met2_space"]
    track_base = y1 - channel if channel <= width else head_top + r["met2_space"]
    track_y = {net: track_base + k * d.track_pitch for k, net in enumerate(nets)}

    lines = []
    diffusion = []
    x = 0
    for segment in segments:
        count = len(segment)
        x_end = x + 2 * d.end + (count - 1) * d.sd + count * length
        diffusion.append(canvas.rect("diff", x, y0, x_end, y1))
        for index in range(count + 1):
            if index == 0:
                cx = x + d.end - d.end_space - cont
            elif index == count:
                cx = x_end - d.end + d.end_space
            else:
                cx = _centred(kit, 2 * (x + d.end + index * length) + (2 * index - 1) * d.sd, cont)
            centre2 = 2 * cx + cont
            net = segment[index].left if index < count else segment[-1].right
            column = (cx, y0, cx + cont, y1)
            cuts = canvas.cuts("cont", column, cont, r["cont_space"], (0, d.diff_y_enc))
            low = min(c[1] for c in cuts)
            high = max(c[3] for c in cuts)
            if kit.has_li:
                lx = _centred(kit, centre2, d.li)
                li = canvas.rect("li", lx, low - r["li_cont_enc_end"], lx + d.li, high + r["li_cont_enc_end"])
                mcons = canvas.cuts("mcon", li, r["mcon_size"], r["mcon_space"], (0, r["li_mcon_enc"]))
                low = min(c[1] for c in mcons)
                high = max(c[3] for c in mcons)
            lines.append((net, centre2, low - d.m1_enc_end, high + d.m1_enc_end))
        for index, finger in enumerate(segment):
            gx = x + d.end + index * d.pitch
            centre2 = 2 * gx + length
            canvas.rect("poly", gx, y0 - r["poly_endcap"], gx + length, head_top)
            hx = _centred(kit, centre2, d.head)
            canvas.rect("poly", hx, y_head - d.poly_enc_end, hx + d.head, head_top)
            cx = _centred(kit, centre2, cont)
            canvas.rect("cont", cx, y_head, cx + cont, y_head + cont)
            if kit.has_li:
                lx = _centred(kit, centre2, d.li)
                canvas.rect("li", lx, y_head - r["li_cont_enc_end"], lx + d.li, y_head + cont + r["li_cont_enc_end"])
                mx = _centred(kit, centre2, r["mcon_size"])
                canvas.rect("mcon", mx, y_head, mx + r["mcon_size"], y_head + r["mcon_size"])
            if d.pad:
                px = _centred(kit, centre2, d.pad)
                low, high = y_head - d.pad_enc, y_head + d.head_cut + d.pad_enc
                canvas.rect("met1", px, low, px + d.pad, high)
                lines.append((finger.gate, centre2, low, high))
            else:
                lines.append((finger.gate, centre2, y_head - d.m1_enc_end, y_head + cont + d.m1_enc_end))
        x = x_end + d.segment_gap

    drawn = []
    for net, centre2, low, high in lines:
        via_y = track_y[net] + (d.track - d.via) // 2
        lx = _centred(kit, centre2, d.line)
        bottom = min(low, via_y - d.via_enc_end)
        top = max(high, via_y + d.via + d.via_enc_end)
        drawn.append((net, canvas.rect("met1", lx, bottom, lx + d.line, top)))
        vx = _centred(kit, centre2, d.via)
        canvas.rect("via1", vx, via_y, vx + d.via, via_y + d.via)

    tracks = {}
    left = min(_centred(kit, line[1], d.via) for line in lines) - d.track_enc_end
    right = max(_centred(kit, line[1], d.via) for line in lines) + d.via + d.track_enc_end
    for net in nets:
        tracks[net] = canvas.rect("met2", left, track_y[net], right, track_y[net] + d.track)

    diff_box = (diffusion[0][0], y0, diffusion[-1][2], y1)
    implant = device_implant(kit, polarity)
    if implant:
        enc_x, enc_y = device_implant_enc(kit, polarity, d.end)
        canvas.rect(implant, diff_box[0] - enc_x, y0 - enc_y, diff_box[2] + enc_x, y1 + enc_y)
    if kit.has_li:
        heads = canvas.boxes("cont")
        head_cuts = [b for b in heads if b[1] == y_head]
        enc = r["npc_cont_enc"]
        canvas.rect("npc", min(b[0] for b in head_cuts) - enc, y_head - enc,
                    max(b[2] for b in head_cuts) + enc, y_head + cont + enc)
    if polarity == "n" and "hvntm" in kit.layers:
        enc = r["hvntm_ndiff_enc"]
        canvas.rect("hvntm", diff_box[0] - enc, y0 - enc, diff_box[2] + enc, y1 + enc)
    return RowLayout(tracks=tracks, lines=drawn, diffusion=diffusion, box=canvas.bbox())
