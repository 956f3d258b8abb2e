from pathlib import Path

import jinja2

TEMPLATES = jinja2.Environment(loader=jinja2.FileSystemLoader(Path(__file__).parent / "templates"),
                               keep_trailing_newline=True)


def value(style, nm):
    """A length in um as a netlist writes it, with the unit where the style table asks for one."""
    number = f"{nm / 1000:.3f}".rstrip("0").rstrip(".")
    return number + ("u" if style["value_style"] == "u" else "")


def device_line(kit, netlist, instance):
    dev = kit.devices
    words = [f"{dev['prefix']}{instance.name}", instance.drain, instance.gate, instance.source,
             instance.body, instance.model, f"{dev['w_param']}={value(dev, instance.width)}",
             f"{dev['l_param']}={value(dev, instance.length)}"]
    if dev.get("extra_params"):
        words.append(dev["extra_params"])
    return " ".join(words)


def render(kit, primitive):
    netlist = primitive.netlist()
    return TEMPLATES.get_template("cell.spice.j2").render(
        kind=primitive.kind, kit=kit.name, name=netlist.name, ports=netlist.ports,
        devices=[device_line(kit, netlist, instance) for instance in netlist.instances])
