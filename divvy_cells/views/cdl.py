from dataclasses import replace

from ..blocks import expand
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
    """Every device of a block's hand-written schematic, each cell expanded into its own devices."""
    ports, placed = expand(text, name, lambda cell: make(kit, cell).netlist())
    devices = [replace(device, name=f"{instance}_{device.name}", drain=net(device.drain), gate=net(device.gate),
                       source=net(device.source), body=net(device.body))
               for instance, _, netlist, net in placed for device in netlist.instances]
    return ports, devices


def render_block(kit, name, text):
    ports, devices = flat_devices(kit, name, text)
    return TEMPLATES.get_template("block.cdl.j2").render(
        kit=kit.name, name=name, ports=ports,
        devices=[device_line(kit, device) for device in devices if kept(device)])
