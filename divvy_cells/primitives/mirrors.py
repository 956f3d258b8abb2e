from ..arrays import Row, interdigitated
from ..row import Device, RowError
from .base import Group, Primitive, SizeError

OTHER = {"n": "p", "p": "n"}


class CascodeMirror(Primitive):
    """Low-voltage cascode mirror at 1:1: mirror pair A, B in an ABBA row, cascode pair C, E in a row of its own.

    The mirror gates sit on the input cascode's drain (IN), and the cascode gates on VCASC from a
    bias branch outside the cell, so the mirror devices keep a VDS of VCASC less one VGS.
    """

    kind = "cascode_mirror"

    def ports(self):
        return ["IN", "OUT", "VCASC", self.body]

    def cascode_gate(self):
        return "VCASC"

    def devices(self):
        rail, gate = self.body, self.cascode_gate()
        return {
            "A": Device("NA", "IN", rail), "B": Device("NB", "IN", rail),
            "C": Device("IN", gate, "NA"), "E": Device("OUT", gate, "NB"),
        }

    def track_order(self):
        return ["IN", "OUT", "NA", "NB", self.cascode_gate()]

    def patterns(self):
        try:
            mirror = interdigitated(self.fingers)
        except RowError as error:
            raise SizeError(f"{self.name}: {error}") from None
        # the cascodes share no source or drain, so the output cascode takes the middle of its own
        # diffusion and the input cascode's halves flank it
        half = "C" * (self.fingers // 2)
        return [mirror, f"d{half}d|d{'E' * self.fingers}d|d{half}d"]

    def pattern(self):
        raise SizeError(f"{self.name}: the mirror has two rows, each with its own pattern")

    def rows(self):
        return [Row(self.width, self.length, pattern) for pattern in self.patterns()]


class Iafccm(CascodeMirror):
    """Cascode mirror whose output cascode gate is held by a regulating amplifier, both cascodes on its output.

    The regulating transistor R (reg_w wide in all, split into fingers no wider than the mirror's) senses the output mirror's drain NB and drives the cascode gates G
    against its load L, a current source of the other polarity biased from VBIAS. Both cascodes
    share G, so the input mirror's drain NA follows NB and the two mirror devices see one VDS.
    """

    kind = "iafccm"

    def __init__(self, kit, polarity, size, sizes=None):
        super().__init__(kit, polarity, size, sizes)
        entry = self.entry
        try:
            self.regulating = (entry["reg_w"], entry["reg_l"])
            self.load = (entry["load_w"], entry["load_l"], entry["load_fingers"])
        except KeyError as error:
            raise SizeError(f"{self.name}: sizes.toml lacks {error}") from None
        # the regulating W is split into fingers no wider than the mirror's
        fingers = -(-self.regulating[0] // self.width)
        if self.regulating[0] % (fingers * kit.grid):
            raise SizeError(f"{self.name}: reg_w {self.regulating[0]} nm does not split into {fingers} "
                            f"fingers on the {kit.grid} nm grid")
        self.regulating_fingers = fingers
        self.check(polarity, self.regulating[0] // fingers, self.regulating[1])
        self.check(OTHER[polarity], *self.load[:2])

    def ports(self):
        return ["IN", "OUT", "VBIAS", "VDD", "VSS"]

    def cascode_gate(self):
        return "G"

    def devices(self):
        devices = super().devices()
        rail = self.body
        other = self.kit.polarity(OTHER[self.polarity], "body")
        devices["R"] = Device("G", "NB", rail)
        devices["L"] = Device("G", "VBIAS", other)
        return devices

    def track_order(self):
        return ["IN", "OUT", "NA", "NB", "G"]

    def groups(self):
        """Mirror and cascode rows, the regulating transistor and its load, each in a ring of its own.

        The regulating transistor is kept out of the mirror's ring, so that no row lies farther from a
        tap than two rows of the mirror do.
        """
        other = OTHER[self.polarity]
        width, length = self.regulating
        regulating = Row(width // self.regulating_fingers, length, "R" * self.regulating_fingers)
        width, length, fingers = self.load
        return [Group(self.polarity, self.body, self.rows(), self.track_order()),
                Group(self.polarity, self.body, [regulating], ["NB", "G"]),
                Group(other, self.kit.polarity(other, "body"), [Row(width, length, "L" * fingers)], ["G", "VBIAS"])]
