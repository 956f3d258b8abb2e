from ..kit import load_kit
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


def drawable(primitive):
    """The primitive, once its rows' patterns resolve, so that a refused finger count shows before drawing."""
    primitive.fingers_resolved()
    return primitive


def make(kit, cell):
    """The primitive of a cell name, its size one of sizes.toml or spelled in numbers (simple_mirror_n_w3000l800f6)."""
    kind, polarity, size = (["", "", ""] + cell.rsplit("_", 2))[-3:]
    if kind not in PRIMITIVES or polarity not in POLARITIES:
        raise KeyError(f"no cell '{cell}'")
    if size in sizes_of(kind, polarity):
        return drawable(PRIMITIVES[kind](kit, polarity, size))
    if not any(char.isdigit() for char in size):
        raise KeyError(f"no cell '{cell}'")
    return drawable(PRIMITIVES[kind](kit, polarity, PRIMITIVES[kind].parse(polarity, size)))


def sized(kit, kind, polarity, **size):
    """A primitive of a size in nm and counts, as in sized("sky130", "simple_mirror", "n", w=3000, l=800, fingers=6)."""
    if isinstance(kit, str):
        kit = load_kit(kit)
    if kind not in PRIMITIVES or polarity not in POLARITIES:
        raise KeyError(f"no primitive '{kind}' of polarity '{polarity}'")
    return drawable(PRIMITIVES[kind](kit, polarity, size))


__all__ = ["Primitive", "SizeError", "load_sizes", "PRIMITIVES", "cell_names", "make", "sized", "sizes_of"]
