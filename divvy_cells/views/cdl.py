from dataclasses import replace

from ..blocks import instances
from ..primitives import make
from .spice import TEMPLATES, value


def device_line(kit, instance):
    cdl = kit.cdl
    return " ".join([f"{cdl['prefix']}{instance.name}", instance.drain, instance.gate, instance.source,
                     instance.body, instance.model, f"w={value(cdl, instance.width)}",
                     f"l={value(cdl, instance.length)}"])


def kept(instance):
    return len({instance.drain, instance.gate, instance.source, instance.body}) > 1


def render(kit, primitive):
    netlist = primitive.netlist()
    return TEMPLATES.get_template("cell.cdl.j2").render(
        kind=primitive.kind, kit=kit.name, name=netlist.name, ports=netlist.ports,
        devices=[device_line(kit, instance) for instance in netlist.instances if kept(instance)])


def flat_devices(kit, name, text):
    """Every device of a block's hand-written schematic, each cell expanded into its own devices; a
    cell's inner nets are named instance/net."""
    ports, found = instances(text, name)
    devices = []
    for instance, nets, cell in found:
        netlist = make(kit, cell).netlist()
        if len(nets) != len(netlist.ports):
            raise ValueError(f"{name}: {instance} has {len(nets)} nets, and {cell} has the ports "
                             f"{' '.join(netlist.ports)}")
        on = dict(zip(netlist.ports, nets))
        net = lambda inner: on.get(inner, f"{instance}/{inner}".upper())  # noqa: E731
        for device in netlist.instances:
            devices.append(replace(device, name=f"{instance}_{device.name}", drain=net(device.drain),
                                   gate=net(device.gate), source=net(device.source), body=net(device.body)))
    return ports, devices


def render_block(kit, name, text):
    ports, devices = flat_devices(kit, name, text)
    return TEMPLATES.get_template("block.cdl.j2").render(
        kit=kit.name, name=name, ports=ports,
        devices=[device_line(kit, device) for device in devices if kept(device)])
