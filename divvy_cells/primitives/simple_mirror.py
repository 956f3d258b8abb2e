from ..row import Device
from .base import Primitive, SizeError


class SimpleMirror(Primitive):
    """Diode-connected input A and output B at 1:1, interdigitated in pairs of fingers."""

    kind = "simple_mirror"

    def ports(self):
        return ["IN", "OUT", self.body]

    def devices(self):
        rail = self.body
        return {"A": Device("IN", "IN", rail), "B": Device("OUT", "IN", rail)}

    def pattern(self):
        if self.fingers % 2:
            raise SizeError(f"{self.name}: a mirror device needs an even number of fingers")
        units = "".join("AB" if k % 2 == 0 else "BA" for k in range(self.fingers // 2))
        units = units.replace("A", "AA").replace("B", "BB")
        return "d" + units + "d"
