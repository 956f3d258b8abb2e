from ..arrays import Row, common_centroid, interdigitated
from ..row import Device, RowError
from .base import Primitive, SizeError


class ArrayId(Primitive):
    """Two devices with a common source and their own drains and gates, interdigitated in one row."""

    kind = "array_id"

    def ports(self):
        return ["GA", "GB", "DA", "DB", "S", self.body]

    def devices(self):
        return {"A": Device("DA", "GA", "S"), "B": Device("DB", "GB", "S")}

    def track_order(self):
        return ["DA", "DB", "GA", "GB", "S"]

    def pattern(self):
        try:
            return interdigitated(self.fingers)
        except RowError as error:
            raise self.fingers_error(error) from None


class ArrayCc(ArrayId):
    """The same two devices in two rows, A over B and B over A, so that both share one centroid."""

    kind = "array_cc"

    def pattern(self):
        raise SizeError(f"{self.name}: the array has two rows, each with its own pattern")

    def rows(self):
        try:
            patterns = common_centroid(self.fingers)
        except RowError as error:
            raise self.fingers_error(error) from None
        return [Row(self.width, self.length, pattern) for pattern in patterns]


class DiffPair(ArrayCc):
    """Differential pair on the common-centroid array; the P pair's N-well is a port of its own."""

    kind = "diff_pair"

    @property
    def body(self):
        return "WELL" if self.polarity == "p" else super().body

    def ports(self):
        return ["INP", "INN", "DP", "DN", "TAIL", self.body]

    def devices(self):
        return {"A": Device("DP", "INP", "TAIL"), "B": Device("DN", "INN", "TAIL")}

    def track_order(self):
        return ["DP", "DN", "INP", "INN", "TAIL"]
