from .arrays import ArrayCc, ArrayId, DiffPair
from .base import Primitive, SizeError, load_sizes
from .guard_ring import GuardRing
from .mirrors import CascodeMirror, Iafccm
from .simple_mirror import SimpleMirror

PRIMITIVES = {cls.kind: cls for cls in (SimpleMirror, GuardRing, ArrayId, ArrayCc, DiffPair, CascodeMirror, Iafccm)}
POLARITIES = ("n", "p")
SIZES = ("s", "m", "l")


def sizes_of(kind, polarity, table=None):
    """s, m and l, then the sizes of a block's own, which every kit must list alike."""
    table = load_sizes() if table is None else table
    per_kit = {kit: tuple(sizes) for kit, sizes in table[kind][polarity].items()}
    if len(set(per_kit.values())) != 1:
        raise SizeError(f"sizes.toml: {kind} {polarity} has other sizes on each kit: {per_kit}")
    sizes = next(iter(per_kit.values()))
    missing = [size for size in SIZES if size not in sizes]
    if missing:
        raise SizeError(f"sizes.toml: {kind} {polarity} lacks {', '.join(missing)}")
    return [*SIZES, *(size for size in sizes if size not in SIZES)]


def cell_names(table=None):
    table = load_sizes() if table is None else table
    return [f"{kind}_{polarity}_{size}" for kind in PRIMITIVES for polarity in POLARITIES
            for size in sizes_of(kind, polarity, table)]


def make(kit, cell):
    kind, polarity, size = cell.rsplit("_", 2)
    if kind not in PRIMITIVES or polarity not in POLARITIES or size not in sizes_of(kind, polarity):
        raise KeyError(f"no cell '{cell}'")
    return PRIMITIVES[kind](kit, polarity, size)


__all__ = ["Primitive", "SizeError", "load_sizes", "PRIMITIVES", "cell_names", "make", "sizes_of"]
