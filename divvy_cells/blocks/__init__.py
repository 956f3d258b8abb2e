from pathlib import Path

BLOCKS = {"fdccii": Path(__file__).parent / "fdccii.spice"}


def block_names():
    return list(BLOCKS)
