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


def expand(text, name, netlist_of):
    """Each instance line of a block's schematic with its cell's netlist, as (instance, cell, netlist,
    net), where net maps a net of the cell to the block's and names an inner one INSTANCE.NET.

    netlist_of gives the netlist of a cell by its name."""
    ports, found = instances(text, name)
    placed = []
    for instance, nets, cell in found:
        netlist = netlist_of(cell)
        if len(nets) != len(netlist.ports):
            raise SchematicError(f"{name}: {instance} has {len(nets)} nets, and {cell} has the ports "
                                 f"{' '.join(netlist.ports)}")
        on = dict(zip(netlist.ports, nets))
        placed.append((instance, cell, netlist,
                       lambda inner, on=on, instance=instance: on.get(inner, f"{instance}.{inner}".upper())))
    return ports, placed
