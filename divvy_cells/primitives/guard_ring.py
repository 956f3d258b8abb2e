from ..row import Device
from .base import Primitive


class GuardRing(Primitive):
    """One transistor whose body reaches its rail only through the tap ring, without dummies."""

    kind = "guard_ring"

    def ports(self):
        return ["D", "G", "S", self.body]

    def devices(self):
        return {"A": Device("D", "G", "S")}

    def pattern(self):
        return "A" * self.fingers
