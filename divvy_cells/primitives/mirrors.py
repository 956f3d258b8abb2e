from ..arrays import Row, interdigitated
from ..row import DUMMY, Device, RowError
from .base import Group, Primitive, SizeError

OTHER = {"n": "p", "p": "n"}


def paired(first, second, fingers):
    """Two devices of one finger count in one row, ABBA and its repeats, ABBAAB... for an odd count."""
    return DUMMY + ((first + second + second + first) * fingers)[:2 * fingers] + DUMMY


class CascodeMirror(Primitive):
    """Low-voltage cascode mirror at 1:1: mirror pair A, B in an ABBA row, cascode pair C, E in a row of its own.

    The mirror gates sit on the input cascode's drain (IN), and the cascode gates on VCASC from a
    bias branch outside the cell, so the mirror devices keep a VDS of VCASC less one VGS. The
    cascodes have a gate length of their own (casc_l), so that the mirror devices can be long for
    output resistance and matching while the cascodes keep a small VDSAT.
    """

    kind = "cascode_mirror"
    keys = {**Primitive.keys, "casc_l": "cl"}

    def __init__(self, kit, polarity, size, sizes=None):
        super().__init__(kit, polarity, size, sizes)
        self.cascode_length = self.entry["casc_l"]
        self.check(polarity, self.width, self.cascode_length, ("finger width w", "gate length casc_l"))

    def ports(self):
        return ["IN", "OUT", "VCASC", self.body]

    def cascode_gates(self):
        return "VCASC", "VCASC"

    def devices(self):
        rail = self.body
        input_gate, output_gate = self.cascode_gates()
        return {
            "A": Device("NA", "IN", rail), "B": Device("NB", "IN", rail),
            "C": Device("IN", input_gate, "NA"), "E": Device("OUT", output_gate, "NB"),
        }

    def track_order(self):
        return ["IN", "OUT", "NA", "NB", *dict.fromkeys(self.cascode_gates())]

    def patterns(self):
        try:
            mirror = interdigitated(self.fingers)
        except RowError as error:
            raise self.fingers_error(error) from None
        # the cascodes share no source or drain, so the output cascode takes the middle of its own
        # diffusion and the input cascode's halves flank it
        half = "C" * (self.fingers // 2)
        return [mirror, f"d{half}d|d{'E' * self.fingers}d|d{half}d"]

    def pattern(self):
        raise SizeError(f"{self.name}: the mirror has two rows, each with its own pattern")

    def rows(self):
        mirror, cascode = self.patterns()
        return [Row(self.width, self.length, mirror), Row(self.width, self.cascode_length, cascode)]


class Iafccm(CascodeMirror):
    """Cascode mirror whose two cascode gates are each held by a regulating amplifier.

    The regulating transistors R and S sense the mirror drains NA and NB and drive the cascode
    gates GA and GB against their loads L and M, current sources of the other polarity biased from
    VBIAS. Both mirror drains sit one VGS of a regulating transistor above the rail, so the mirror
    devices see one VDS, and the output cascode's resistance is raised by the loop gain of S. Each
    regulating transistor is reg_w wide in all, split into fingers no wider than the mirror's.
    """

    kind = "iafccm"
    keys = {**CascodeMirror.keys, "reg_w": "rw", "reg_l": "rl", "load_w": "lw", "load_l": "ll", "load_fingers": "lf"}
    counts = ("fingers", "load_fingers")

    def __init__(self, kit, polarity, size, sizes=None):
        super().__init__(kit, polarity, size, sizes)
        entry = self.entry
        self.regulating = (entry["reg_w"], entry["reg_l"])
        self.load = (entry["load_w"], entry["load_l"], entry["load_fingers"])
        width = self.regulating[0]
        fingers = -(-width // self.width)
        step = fingers * kit.grid
        if width % step:
            raise SizeError(f"{self.name}: reg_w {width} nm does not split into {fingers} fingers on the "
                            f"{kit.grid} nm grid (grid; the next legal reg_w is {-(-width // step) * step} nm)")
        self.regulating_fingers = fingers
        split = "reg_w" if fingers == 1 else f"reg_w {width} nm in {fingers} fingers, each"
        self.check(polarity, width // fingers, self.regulating[1], (split, "gate length reg_l"))
        self.check(OTHER[polarity], *self.load[:2], ("finger width load_w", "gate length load_l"))

    def ports(self):
        return ["IN", "OUT", "VBIAS", "VDD", "VSS"]

    def cascode_gates(self):
        return "GA", "GB"

    def devices(self):
        devices = super().devices()
        rail = self.body
        other = self.kit.polarity(OTHER[self.polarity], "body")
        devices["R"] = Device("GA", "NA", rail)
        devices["S"] = Device("GB", "NB", rail)
        devices["L"] = Device("GA", "VBIAS", other)
        devices["M"] = Device("GB", "VBIAS", other)
        return devices

    def groups(self):
        """Mirror and cascode rows, the regulating pair and the load pair, each in a ring of its own.

        The regulating pair is kept out of the mirror's ring, so that no row lies farther from a
        tap than two rows of the mirror do.
        """
        other = OTHER[self.polarity]
        width, length = self.regulating
        regulating = Row(width // self.regulating_fingers, length, paired("R", "S", self.regulating_fingers))
        width, length, fingers = self.load
        load = Row(width, length, paired("L", "M", fingers))
        return [Group(self.polarity, self.body, self.rows(), self.track_order()),
                Group(self.polarity, self.body, [regulating], ["NA", "NB", "GA", "GB"]),
                Group(other, self.kit.polarity(other, "body"), [load], ["GA", "GB", "VBIAS"])]
