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
