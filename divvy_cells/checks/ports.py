import argparse
import sys
from pathlib import Path

import gdstk

from ..primitives import cell_names
from .cli import closing, command_kits, report_cell
from .layout import read_top


class PortError(Exception):
    """The check cannot judge the cell."""


def spice_ports(path, cell):
    """Ports of the cell's .subckt line in a SPICE view, continuation lines joined."""
    path = Path(path)
    if not path.is_file():
        raise PortError(f"{path} is missing")
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    heads = [line.split() for line in lines if line.lower().startswith(".subckt")]
    heads = [words for words in heads if len(words) > 1 and words[1] == cell]
    if len(heads) != 1:
        raise PortError(f"{path} holds {len(heads)} .subckt lines of {cell}, not one")
    ports = [word for word in heads[0][2:] if "=" not in word]
    if not ports or any(word.lower() == "params:" for word in ports):
        raise PortError(f"{path}: the .subckt line of {cell} names no ports")
    return ports


def pin_layers(kit):
    """The kit's pin-purpose layers, the only text that Magic turns into ports."""
    layers = {name[:-4]: tuple(number) for name, number in kit.layers.items() if name.endswith("_pin")}
    if not layers:
        raise PortError(f"kit {kit.name} names no pin layer")
    return layers


def port_failures(kit, gds, ports):
    """Failures of the pin-purpose labels of one GDS against the ports of its SPICE view."""
    top, _ = read_top(gds, PortError)
    metals = {layer: metal for metal, layer in pin_layers(kit).items()}
    shapes = {layer: top.get_polygons(layer=layer[0], datatype=layer[1]) for layer in metals}
    found = set()
    failures = []
    for label in top.labels:
        layer = (label.layer, label.texttype)
        if layer not in metals:
            continue
        if not any(gdstk.inside([label.origin], shape)[0] for shape in shapes[layer]):
            failures.append(f"label {label.text} on the {metals[layer]} pin purpose lies on no pin shape")
            continue
        found.add(label.text)
    for port in ports:
        if port not in found:
            failures.append(f"port {port} has no label on the pin purpose")
    for text in sorted(set(found) - set(ports)):
        failures.append(f"label {text} on the pin purpose names no port of the SPICE view")
    return failures


def check_cell(kit, build, cell):
    folder = Path(build) / kit.name
    ports = spice_ports(folder / "spice" / f"{cell}.spice", cell)
    return port_failures(kit, folder / "gds" / f"{cell}.gds", ports)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m divvy_cells.checks.ports")
    parser.add_argument("--kit", action="append", required=True)
    parser.add_argument("--cell", action="append")
    parser.add_argument("--build", default="build")
    args = parser.parse_args(argv)

    failed = 0
    checked = 0
    for kit_name, kit in command_kits(args.kit):
        if kit is None:
            failed += 1
            continue
        for cell in args.cell or cell_names() + list(kit.blocks):
            checked += 1
            try:
                failures = check_cell(kit, args.build, cell)
            except PortError as error:
                failures = [str(error)]
            failed += report_cell(kit_name, cell, failures)
    return closing("port labels", checked, failed)


if __name__ == "__main__":
    sys.exit(main())
