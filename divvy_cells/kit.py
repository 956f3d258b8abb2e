import tomllib
from dataclasses import dataclass, field
from pathlib import Path

KIT_DIR = Path(__file__).parent / "kits"
KITS = ("sky130", "sg13g2")

REQUIRED_LAYERS = (
    "diff", "tap", "poly", "cont", "met1", "via1", "met2", "nwell", "pplus", "thick",
    "met1_pin", "met1_label", "met2_pin", "met2_label", "boundary",
)


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Kit:
    name: str
    signoff_kit: str
    grid: int
    devices: dict
    layers: dict
    rules: dict
    extra: dict
    lef: dict
    check: dict = field(default_factory=dict)

    @property
    def has_li(self):
        return "li" in self.layers

    def layer(self, name):
        try:
            return tuple(self.layers[name])
        except KeyError:
            raise KitError(f"kit {self.name} has no layer '{name}'") from None

    def rule(self, name):
        try:
            return self.rules[name]
        except KeyError:
            raise KitError(f"kit {self.name} has no rule '{name}'") from None

    def optional(self, name, default=0):
        """A rule that only some kits have, from [rules] or [extra]."""
        return self.rules.get(name, self.extra.get(name, default))

    def gate_length_min(self, polarity):
        return self.optional(f"gate_length_min_{polarity}mos", self.rule("gate_length_min"))

    def device(self, polarity):
        return self.devices["nmos" if polarity == "n" else "pmos"]

    def snap(self, value):
        return -(-int(value) // self.grid) * self.grid


def load_kit(name, path=None):
    if path is None:
        if name not in KITS:
            raise KitError(f"unknown kit '{name}' (known: {', '.join(KITS)})")
        path = KIT_DIR / f"{name}.toml"
    path = Path(path)
    if not path.is_file():
        raise KitError(f"kit file {path} is missing")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise KitError(f"kit file {path} cannot be read: {error}") from None

    for key in ("name", "signoff_kit", "grid", "devices", "layers", "rules"):
        if key not in data:
            raise KitError(f"kit file {path} lacks '{key}'")
    if data["name"] != name:
        raise KitError(f"kit file {path} is for '{data['name']}', not '{name}'")
    missing = [layer for layer in REQUIRED_LAYERS if layer not in data["layers"]]
    if missing:
        raise KitError(f"kit file {path} lacks layers {', '.join(missing)}")
    for layer, value in data["layers"].items():
        if not (isinstance(value, list) and len(value) == 2 and all(isinstance(v, int) for v in value)):
            raise KitError(f"kit file {path}: layer '{layer}' must be [layer, datatype]")
    grid = data["grid"]
    for rule, value in data["rules"].items():
        if rule.endswith("_um2"):
            continue
        if not isinstance(value, int) or value % grid:
            raise KitError(f"kit file {path}: rule '{rule}' = {value!r} is not a whole number of {grid} nm")
    return Kit(
        name=data["name"], signoff_kit=data["signoff_kit"], grid=grid, devices=data["devices"],
        layers=data["layers"], rules=data["rules"], extra=data.get("extra", {}), lef=data.get("lef", {}),
        check=data.get("check", {}),
    )
