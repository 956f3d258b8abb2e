import tomllib
from dataclasses import dataclass, field
from pathlib import Path

KIT_DIR = Path(__file__).parent / "kits"
KITS = ("sky130", "sg13g2")
POLARITIES = {"n": "nmos", "p": "pmos"}

REQUIRED_LAYERS = (
    "diff", "tap", "poly", "cont", "met1", "via1", "met2", "nwell", "pplus", "thick",
    "met1_pin", "met1_label", "met2_pin", "met2_label", "boundary",
)
POLARITY_KEYS = {"body": str, "implant": str, "markers": list, "ring_implant": str}
RESISTANCES = ("met1", "met2", "met3", "met4", "via1", "via2", "via3")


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
    polarity_rules: dict
    polarities: dict
    stack: dict
    lef: dict
    check: dict = field(default_factory=dict)
    cdl: dict = field(default_factory=dict)
    lvs: dict = field(default_factory=dict)
    blocks: tuple = ()
    wide: tuple = ()
    resistances: dict = field(default_factory=dict)

    def wide_rules(self, layer):
        """The kit's wide-line rules that apply on one layer."""
        return [rule for rule in self.wide if layer in rule["layers"]]

    @property
    def local(self):
        """Local interconnect layer and its cut to metal 1, or None where contacts land on metal 1."""
        return self.stack.get("local")

    @property
    def met1_cut(self):
        return self.local[1] if self.local else "cont"

    def resistance(self, layer):
        """Typical resistance of a metal in ohm per square, or of one cut of a via in ohm."""
        try:
            return self.resistances[layer]
        except KeyError:
            raise KitError(f"kit {self.name} has no resistance for '{layer}'") from None

    def layer(self, name):
        try:
            return tuple(self.layers[name])
        except KeyError:
            raise KitError(f"kit {self.name} has no layer '{name}'") from None

    def rule(self, name, polarity=None):
        """A rule in nm, from the polarity's own table first where a polarity is given."""
        if polarity is not None:
            table = self.polarity_rules[POLARITIES[polarity]]
            if name in table:
                return table[name]
        elif any(name in table for table in self.polarity_rules.values()):
            raise KitError(f"kit {self.name}: rule '{name}' is set per polarity, so a polarity is needed")
        try:
            return self.rules[name]
        except KeyError:
            raise KitError(f"kit {self.name} has no rule '{name}'") from None

    def polarity(self, polarity, key):
        """Layer or net of one polarity, from [polarity.nmos] or [polarity.pmos]; '' where there is none."""
        return self.polarities[POLARITIES[polarity]][key]

    def device(self, polarity):
        return self.devices[POLARITIES[polarity]]

    def ceil(self, value):
        """Round up to the grid."""
        return -(-int(value) // self.grid) * self.grid


def _check_polarities(path, data, layers):
    tables = data.get("polarity", {})
    for polarity in POLARITIES.values():
        table = tables.get(polarity)
        if table is None:
            raise KitError(f"kit file {path} lacks [polarity.{polarity}]")
        for key, kind in POLARITY_KEYS.items():
            if not isinstance(table.get(key), kind):
                raise KitError(f"kit file {path}: [polarity.{polarity}] lacks '{key}'")
        unknown = set(table) - set(POLARITY_KEYS)
        if unknown:
            raise KitError(f"kit file {path}: [polarity.{polarity}] has unknown keys {', '.join(sorted(unknown))}")
        named = [table["implant"], table["ring_implant"], *table["markers"]]
        for layer in named:
            if layer and layer not in layers:
                raise KitError(f"kit file {path}: [polarity.{polarity}] names layer '{layer}', which [layers] lacks")
    return tables


def _check_stack(path, data, layers):
    stack = data.get("stack", {})
    unknown = set(stack) - {"local", "poly_cut_marker"}
    if unknown:
        raise KitError(f"kit file {path}: [stack] has unknown keys {', '.join(sorted(unknown))}")
    named = list(stack.get("local", [])) + ([stack["poly_cut_marker"]] if "poly_cut_marker" in stack else [])
    if "local" in stack and len(stack["local"]) != 2:
        raise KitError(f"kit file {path}: [stack] local must be [layer, cut]")
    for layer in named:
        if layer not in layers:
            raise KitError(f"kit file {path}: [stack] names layer '{layer}', which [layers] lacks")
    return stack


def _check_cdl(path, data):
    cdl = data.get("cdl", {})
    if cdl and (set(cdl) != {"prefix", "value_style"} or cdl["value_style"] not in ("u", "um")):
        raise KitError(f"kit file {path}: [cdl] must hold prefix and value_style (u or um) and nothing else")
    return cdl


def _check_lvs(path, data):
    lvs = data.get("lvs", {})
    lists = ("options", "block_options")
    if lvs and not (set(lvs) == {"deck", *lists} and isinstance(lvs["deck"], str)
                    and all(isinstance(lvs[key], list) and all(isinstance(o, str) for o in lvs[key])
                            for key in lists)):
        raise KitError(f"kit file {path}: [lvs] must hold the deck's path under PDK_ROOT, its options for a "
                       "cell and for a block, and nothing else")
    return lvs


def _check_wide(path, data, grid, layers):
    wide = data.get("wide", [])
    keys = {"rule": str, "layers": list, "width": int, "run": int, "space": int}
    for entry in wide:
        if set(entry) != set(keys) or not all(isinstance(entry[key], kind) for key, kind in keys.items()):
            raise KitError(f"kit file {path}: each [[wide]] holds rule, layers, width, run and space, and "
                           "nothing else")
        if any(entry[key] % grid or entry[key] <= 0 for key in ("width", "run", "space")):
            raise KitError(f"kit file {path}: [[wide]] {entry['rule']} holds a value that is not a positive "
                           f"whole number of {grid} nm")
        for layer in entry["layers"]:
            if layer not in layers:
                raise KitError(f"kit file {path}: [[wide]] {entry['rule']} names layer '{layer}', which "
                               "[layers] lacks")
    return tuple(wide)


def _check_resistances(path, data, layers):
    table = data.get("resistance")
    if not isinstance(table, dict):
        raise KitError(f"kit file {path} lacks [resistance]")
    for layer in RESISTANCES:
        if layer not in table:
            raise KitError(f"kit file {path}: [resistance] lacks '{layer}'")
    for layer, value in table.items():
        if layer not in layers:
            raise KitError(f"kit file {path}: [resistance] names layer '{layer}', which [layers] lacks")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0 or value == float("inf"):
            raise KitError(f"kit file {path}: [resistance] {layer} = {value!r} is not a positive number of ohms")
    return dict(table)


def _check_rules(path, table, grid, where):
    for rule, value in table.items():
        if not isinstance(value, int) or isinstance(value, bool) or value % grid:
            raise KitError(f"kit file {path}: rule '{rule}'{where} = {value!r} is not a whole number of {grid} nm")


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
    layers = data["layers"]
    missing = [layer for layer in REQUIRED_LAYERS if layer not in layers]
    if missing:
        raise KitError(f"kit file {path} lacks layers {', '.join(missing)}")
    for layer, value in layers.items():
        if not (isinstance(value, list) and len(value) == 2 and all(isinstance(v, int) for v in value)):
            raise KitError(f"kit file {path}: layer '{layer}' must be [layer, datatype]")

    grid = data["grid"]
    rules = dict(data["rules"])
    polarity_rules = {polarity: rules.pop(polarity, {}) for polarity in POLARITIES.values()}
    _check_rules(path, rules, grid, "")
    for polarity, table in polarity_rules.items():
        _check_rules(path, table, grid, f" of {polarity}")
    for layer in data.get("check", {}).get("labels", {}):
        if layer not in layers:
            raise KitError(f"kit file {path}: [check] labels names layer '{layer}', which [layers] lacks")
    return Kit(
        name=data["name"], signoff_kit=data["signoff_kit"], grid=grid, devices=data["devices"],
        layers=layers, rules=rules, polarity_rules=polarity_rules,
        polarities=_check_polarities(path, data, layers), stack=_check_stack(path, data, layers),
        lef=data.get("lef", {}), check=data.get("check", {}), cdl=_check_cdl(path, data),
        lvs=_check_lvs(path, data), blocks=tuple(data.get("blocks", [])),
        wide=_check_wide(path, data, grid, layers), resistances=_check_resistances(path, data, layers),
    )
