# Rule table reader

from __future__ import annotations

import tomllib
from dataclasses import dataclass
from pathlib import Path

DEFAULT_TABLE = Path(__file__).resolve().parent.parent / "rules" / "sky130.toml"


class RuleError(ValueError):
    pass


@dataclass(frozen=True)
class Layer:
    name: str
    gds: tuple[int, int]
    magic: str


SIDES = ("every", "opposite")
KINDS = ("width", "spacing", "enclosure", "extension", "size", "area", "length", "reach")
LAYER_COUNT = {"width": (1, 2), "spacing": (2, 2), "enclosure": (2, 2), "extension": (2, 2),
               "size": (1, 1), "area": (1, 1), "length": (2, 2), "reach": (2, 2)}


@dataclass(frozen=True)
class Rule:
    name: str
    kit: str
    kind: str
    layers: tuple[str, ...]
    deck: str
    check: str
    text: str | None
    sides: str | None = None


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    vt: str
    w_min: int
    w_below: int | None
    w_max: int | None
    l_min: int
    l_max: int | None
    l_below: int | None
    magic: str


def to_nm(value, where: str, grid: int) -> int:
    """Convert a value in um to integer nm on the manufacturing grid."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise RuleError(f"{where}: expected a number in um, found {value!r}")
    nm = round(value * 1000)
    if abs(nm - value * 1000) > 1e-6:
        raise RuleError(f"{where}: {value} um is not a whole number of nm")
    if nm % grid:
        raise RuleError(f"{where}: {value} um is off the {grid} nm grid")
    return nm


class Template:
    """Row template values, in nm, with the names of the table."""

    def __init__(self, name: str, values: dict, grid: int, where: str):
        self.name = name
        self.text: dict[str, str] = {}
        self.nm: dict[str, int] = {}
        for key, value in values.items():
            if isinstance(value, str):
                self.text[key] = value
            else:
                self.nm[key] = to_nm(value, f"{where}.{key}", grid)

    def __getitem__(self, key: str) -> int:
        if key not in self.nm:
            raise RuleError(f"template {self.name}: no value '{key}'")
        return self.nm[key]

    def word(self, key: str) -> str:
        if key not in self.text:
            raise RuleError(f"template {self.name}: no text value '{key}'")
        return self.text[key]


def carried_name(kit_name: str, gds: tuple[int, int]) -> str:
    """The name of a kit layer that the table gives no role, such as 'poly.short 66/15'."""
    return f"{kit_name} {gds[0]}/{gds[1]}"


class RuleTable:
    def __init__(self, path: str | Path = DEFAULT_TABLE):
        self.path = Path(path)
        try:
            with open(self.path, "rb") as handle:
                data = tomllib.load(handle)
        except FileNotFoundError:
            raise RuleError(f"{self.path}: rule table not found") from None
        except tomllib.TOMLDecodeError as error:
            raise RuleError(f"{self.path}: not valid TOML ({error})") from None
        self.data = data

        # grid
        if "grid" not in data:
            raise RuleError(f"{self.path}: no 'grid'")
        if isinstance(data["grid"], bool) or not isinstance(data["grid"], (int, float)):
            raise RuleError(f"{self.path}: grid {data['grid']!r} is not a number in um")
        self.grid = round(data["grid"] * 1000)
        if self.grid <= 0 or abs(self.grid - data["grid"] * 1000) > 1e-6:
            raise RuleError(f"{self.path}: grid {data['grid']} is not a whole number of nm")

        # layers
        self.layers: dict[str, Layer] = {}
        for name, entry in data.get("layer", {}).items():
            where = f"{self.path}: layer.{name}"
            if not isinstance(entry, dict):
                raise RuleError(f"{where}: expected a table with gds and magic, found {entry!r}")
            gds = entry.get("gds")
            if (not isinstance(gds, list) or len(gds) != 2
                    or not all(isinstance(n, int) and not isinstance(n, bool) and 0 <= n < 65536
                               for n in gds)):
                raise RuleError(f"{where}.gds: expected [layer, datatype], found {gds!r}")
            self.layers[name] = Layer(name, (gds[0], gds[1]), str(entry.get("magic", "")))
        if not self.layers:
            raise RuleError(f"{self.path}: no [layer.*] entries")
        self.kit_layers = self.read_layer_map(data.get("layer_map"))

        # derived shapes
        self.shapes: dict[str, tuple[str, ...]] = {}
        for name, entry in data.get("shape", {}).items():
            where = f"{self.path}: shape.{name}"
            parts = entry.get("from") if isinstance(entry, dict) else None
            if not isinstance(parts, list) or len(parts) < 2:
                raise RuleError(f"{where}: 'from' must list two or more layers")
            for part in parts:
                if part not in self.layers:
                    raise RuleError(f"{where}: unknown layer '{part}'")
            if name in self.layers:
                raise RuleError(f"{where}: a layer already has this name")
            self.shapes[name] = tuple(parts)

        # rules
        self.rules: dict[str, int] = {}
        self.kit_names: dict[str, str] = {}
        self.entries: dict[str, Rule] = {}
        for name, entry in data.get("rule", {}).items():
            where = f"{self.path}: rule.{name}"
            if not isinstance(entry, dict) or "value" not in entry:
                raise RuleError(f"{where}: no value")
            for key in ("kit", "kind", "layers", "deck", "check"):
                if key not in entry:
                    raise RuleError(f"{where}: no '{key}'")
            kind = entry["kind"]
            if kind not in KINDS:
                raise RuleError(f"{where}.kind: '{kind}' is not one of {', '.join(KINDS)}")
            layers = entry["layers"]
            low, high = LAYER_COUNT[kind]
            if (not isinstance(layers, list) or not low <= len(layers) <= high
                    or not all(isinstance(layer, str) for layer in layers)):
                raise RuleError(f"{where}.layers: a {kind} rule binds {low} to {high} layers, found {layers!r}")
            for layer in layers:
                if layer not in self.layers and layer not in self.shapes:
                    raise RuleError(f"{where}.layers: unknown layer or shape '{layer}'")
            if kind == "area":
                # areas are in um2 and need not sit on the grid
                value = entry["value"]
                if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
                    raise RuleError(f"{where}.value: expected an area in um2, found {value!r}")
                self.rules[name] = round(value * 1e6)
            else:
                self.rules[name] = to_nm(entry["value"], f"{where}.value", self.grid)
            self.kit_names[name] = entry["kit"]
            text = entry.get("text")
            if text is not None and not isinstance(text, str):
                raise RuleError(f"{where}.text: expected a string, found {text!r}")
            # enclosures hold on every side, or on two opposite sides only
            sides = entry.get("sides")
            if kind in ("enclosure", "extension"):
                if sides not in SIDES:
                    raise RuleError(f"{where}.sides: a {kind} rule holds on {' or '.join(SIDES)} sides, "
                                    f"found {sides!r}")
            elif sides is not None:
                raise RuleError(f"{where}.sides: only enclosure and extension rules have sides")
            self.entries[name] = Rule(name, entry["kit"], kind, tuple(layers), str(entry["deck"]),
                                      str(entry["check"]), text, sides)

        # devices
        self.devices: list[Device] = []
        for index, entry in enumerate(data.get("device", [])):
            where = f"{self.path}: device[{index}]"
            try:
                self.devices.append(Device(
                    name=entry["name"], kind=entry["kind"], vt=entry["vt"],
                    w_min=to_nm(entry["w_min"], f"{where}.w_min", self.grid),
                    w_below=(to_nm(entry["w_below"], f"{where}.w_below", self.grid)
                             if "w_below" in entry else None),
                    w_max=(to_nm(entry["w_max"], f"{where}.w_max", self.grid)
                           if "w_max" in entry else None),
                    l_min=to_nm(entry["l_min"], f"{where}.l_min", self.grid),
                    l_max=(to_nm(entry["l_max"], f"{where}.l_max", self.grid)
                           if "l_max" in entry else None),
                    l_below=(to_nm(entry["l_below"], f"{where}.l_below", self.grid)
                             if "l_below" in entry else None),
                    magic=entry.get("magic", "")))
            except KeyError as missing:
                raise RuleError(f"{where}: no {missing}") from None
            device = self.devices[-1]
            if device.w_max is None and device.w_below is None:
                raise RuleError(f"{where}: needs w_max or w_below")
            if device.l_max is None and device.l_below is None:
                raise RuleError(f"{where}: needs l_max or l_below")

        # templates
        self.templates: dict[str, Template] = {}
        for name, entry in data.get("template", {}).items():
            self.templates[name] = Template(name, entry, self.grid, f"{self.path}: template.{name}")

    def read_layer_map(self, name) -> dict[tuple[int, int], str]:
        """The kit's own names of its GDS layers, from the map file that the table names."""
        if name is None:
            return {}
        if not isinstance(name, str):
            raise RuleError(f"{self.path}: layer_map {name!r} is not a file name")
        path = self.path.parent / name
        try:
            with open(path, "rb") as handle:
                entries = tomllib.load(handle).get("kit_layer")
        except FileNotFoundError:
            raise RuleError(f"{self.path}: layer map {path} not found") from None
        except tomllib.TOMLDecodeError as error:
            raise RuleError(f"{path}: not valid TOML ({error})") from None
        if not isinstance(entries, dict) or not entries:
            raise RuleError(f"{path}: no [kit_layer] entries")
        found = {}
        for key, value in entries.items():
            numbers = key.split("/")
            if (len(numbers) != 2 or not all(n.isdigit() and int(n) < 65536 for n in numbers)
                    or not isinstance(value, str) or not value or " " in value):
                raise RuleError(f"{path}: kit_layer '{key}' = {value!r} is not 'LAYER/DATATYPE' = \"name\"")
            found[(int(numbers[0]), int(numbers[1]))] = value
        return found

    def rule(self, name: str) -> int:
        if name not in self.rules:
            raise RuleError(f"{self.path}: no rule '{name}'")
        return self.rules[name]

    def entry(self, name: str) -> Rule:
        if name not in self.entries:
            raise RuleError(f"{self.path}: no rule '{name}'")
        return self.entries[name]

    def layer(self, name: str) -> Layer:
        if name in self.layers:
            return self.layers[name]
        carried = self.carried(name)
        if carried is None:
            raise RuleError(f"{self.path}: unknown layer '{name}'")
        return carried

    def layer_by_gds(self, gds: tuple[int, int]) -> Layer | None:
        """The table's layer on these GDS numbers, else the kit's, else None."""
        for layer in self.layers.values():
            if layer.gds == gds:
                return layer
        if gds in self.kit_layers:
            return Layer(carried_name(self.kit_layers[gds], gds), gds, "")
        return None

    def carried(self, name: str) -> Layer | None:
        """A layer of the kit's map that the table gives no role, named 'kitname L/D'."""
        kit_name, _, numbers = name.rpartition(" ")
        parts = numbers.split("/")
        if len(parts) != 2 or not all(part.isdigit() for part in parts):
            return None
        gds = (int(parts[0]), int(parts[1]))
        if (self.kit_layers.get(gds) != kit_name or carried_name(kit_name, gds) != name
                or any(layer.gds == gds for layer in self.layers.values())):
            return None
        return Layer(name, gds, "")

    def template(self, name: str) -> Template:
        if name not in self.templates:
            raise RuleError(f"{self.path}: no template '{name}'")
        return self.templates[name]

    def device(self, name: str) -> Device:
        for device in self.devices:
            if device.name == name:
                return device
        raise RuleError(f"{self.path}: unknown device '{name}'")

    def device_name(self, kind: str, vt: str, w: int, l: int) -> str:
        """The kit's name for a device of this kind, threshold and size (DR6)."""
        for device in self.devices:
            if device.kind != kind or device.vt != vt:
                continue
            if w < device.w_min or l < device.l_min:
                continue
            if device.l_max is not None and l > device.l_max:
                continue
            if device.l_below is not None and l >= device.l_below:
                continue
            if device.w_below is not None and w >= device.w_below:
                continue
            if device.w_max is not None and w > device.w_max:
                continue
            return device.name
        raise RuleError(f"no kit device for {kind} {vt} w={w / 1000:g} l={l / 1000:g}")
