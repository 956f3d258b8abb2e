from ..arrays import interdigitated
from ..row import Device, RowError
from .base import Primitive


class SimpleMirror(Primitive):
    """Diode-connected input A and output B at 1:1 on a common-centroid row (ABBA and its repeats)."""

    kind = "simple_mirror"

    def ports(self):
        return ["IN", "OUT", self.body]

    def devices(self):
        rail = self.body
        return {"A": Device("IN", "IN", rail), "B": Device("OUT", "IN", rail)}

    def pattern(self):
        try:
            return interdigitated(self.fingers)
        except RowError as error:
            raise self.fingers_error(error) from None
