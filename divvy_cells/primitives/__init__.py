from .arrays import ArrayCc, ArrayId, DiffPair
from .base import Primitive, SizeError, load_sizes
from .guard_ring import GuardRing
from .mirrors import CascodeMirror, Iafccm
from .simple_mirror import SimpleMirror

PRIMITIVES = {cls.kind: cls for cls in (SimpleMirror, GuardRing, ArrayId, ArrayCc, DiffPair, CascodeMirror, Iafccm)}
POLARITIES = ("n", "p")
SIZES = ("s", "m", "l")


def cell_names():
    return [f"{kind}_{polarity}_{size}" for kind in PRIMITIVES for polarity in POLARITIES for size in SIZES]


def make(kit, cell):
    kind, polarity, size = cell.rsplit("_", 2)
    if kind not in PRIMITIVES or polarity not in POLARITIES or size not in SIZES:
        raise KeyError(f"no cell '{cell}'")
    return PRIMITIVES[kind](kit, polarity, size)


__all__ = ["Primitive", "SizeError", "load_sizes", "PRIMITIVES", "cell_names", "make"]
