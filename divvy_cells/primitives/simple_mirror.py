from ..row import Device
from .base import Primitive, SizeError


class SimpleMirror(Primitive):
    """Diode-connected input A and output B at 1:1 on a common-centroid row (ABBA and its repeats)."""

    kind = "simple_mirror"

    def ports(self):
        return ["IN", "OUT", self.body]

    def devices(self):
        rail = self.body
        return {"A": Device("IN", "IN", rail), "B": Device("OUT", "IN", rail)}

    def pattern(self):
        if self.fingers % 2:
            raise SizeError(f"{self.name}: a mirror device needs an even number of fingers")
        return "d" + "ABBA" * (self.fingers // 2) + "d"
