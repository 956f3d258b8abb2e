import re
from pathlib import Path

BLOCKS = {"fdccii": Path(__file__).parent / "fdccii.spice"}


class SchematicError(ValueError):
    pass


def block_names():
    return list(BLOCKS)


def instances(text, name):
    """The ports of one subcircuit of a SPICE text, and its instances as (name, nets, cell)."""
    match = re.search(rf"(?ims)^\.subckt[ \t]+{re.escape(name)}[ \t]+([^\n]*)\n(.*?)^\.ends\b", text)
    if not match:
        raise SchematicError(f"no subcircuit {name}")
    found = []
    for line in match[2].splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if not words[0].lower().startswith("x") or len(words) < 3:
            raise SchematicError(f"{name}: '{line.strip()}' is not an instance of a cell")
        found.append((words[0].lower(), [net.upper() for net in words[1:-1]], words[-1]))
    if not found:
        raise SchematicError(f"{name} holds no instance")
    return match[1].upper().split(), found
