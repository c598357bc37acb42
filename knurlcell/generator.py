# Source cell generator

from __future__ import annotations

import tomllib
from pathlib import Path

from .geometry import Cell, GeometryError, Port
from .rules import RuleError, RuleTable
from .spice import SpiceError, read_subcircuit


class DescriptionError(ValueError):
    pass


POWER = {"VPWR": ("power", "inout"), "VGND": ("ground", "inout"),
         "VPB": ("power", "inout"), "VNB": ("ground", "inout")}

# Keys of each table of a placement description
KEYS = {
    "cell": {"name", "template", "sites"},
    "chain": {"row", "first", "items"},
    "gate": {"devices", "y", "x"},
    "wire": {"layer", "net", "points", "width"},
    "via": {"net", "at", "along", "cut"},
    "pin": {"name", "at", "direction", "use"},
    "label": {"name", "at", "layer"},
    "tap": {"row", "at", "y", "width"},
}
REQUIRED = {"pin": ("name", "at"), "label": ("name", "at"), "tap": ("row", "at", "y")}


def _um(value, where: str, grid: int) -> int:
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DescriptionError(f"{where}: expected a number, found {value!r}")
    nm = round(value * 1000)
    if abs(nm - value * 1000) > 1e-6 or nm % grid:
        raise DescriptionError(f"{where}: {value} um is off the {grid} nm grid")
    return nm


def separation(first: tuple[int, int, int, int], second: tuple[int, int, int, int]) -> float:
    """Distance between two boxes, corner to corner where they lie diagonally apart."""
    dx = max(second[0] - first[2], first[0] - second[2], 0)
    dy = max(second[1] - first[3], first[1] - second[3], 0)
    return (dx * dx + dy * dy) ** 0.5


class Generator:
    """Draws a cell from its placement description and schematic in a row template."""

    def __init__(self, description: str | Path, rules: RuleTable, schematic: str | Path | None = None):
        self.path = Path(description)
        try:
            with open(self.path, "rb") as handle:
                self.data = tomllib.load(handle)
        except FileNotFoundError:
            raise DescriptionError(f"{self.path}: placement description not found") from None
        except tomllib.TOMLDecodeError as error:
            raise DescriptionError(f"{self.path}: not valid TOML ({error})") from None
        self.rules = rules
        self.check_tables()
        head = self.data.get("cell", {})
        if "name" not in head or "template" not in head or "sites" not in head:
            raise DescriptionError(f"{self.path}: [cell] needs name, template and sites")
        self.name = head["name"]
        self.template = rules.template(head["template"])
        self.schematic = Path(schematic) if schematic else self.path.with_suffix(".spice")
        self.circuit = read_subcircuit(self.schematic, self.name)
        self.site = self.template["site_width"]
        self.half = self.site // 2
        self.cell = Cell(self.name, rules, head["template"],
                         width=head["sites"] * self.site, height=self.template["height"])
        self.placed: dict[str, dict] = {}
        self.diffs: list[tuple] = []
        self.npc: list[tuple[int, int, int, int]] = []
        self.taps: list[tuple] = []
        self.windows: list[tuple] = []

    def check_tables(self):
        for name, value in self.data.items():
            if name not in KEYS:
                if isinstance(value, list):
                    raise DescriptionError(f"{self.path}: unknown [[{name}]]")
                if isinstance(value, dict):
                    raise DescriptionError(f"{self.path}: unknown [{name}]")
                raise DescriptionError(f"{self.path}: unknown key '{name}'")
            if name == "cell":
                if not isinstance(value, dict):
                    raise DescriptionError(f"{self.path}: cell must be one [cell] table")
                entries = [("[cell]", value)]
            else:
                if not isinstance(value, list) or not all(isinstance(entry, dict) for entry in value):
                    raise DescriptionError(f"{self.path}: {name} must be written as [[{name}]] tables")
                entries = [(f"{name}[{index}]", entry) for index, entry in enumerate(value)]
            for where, entry in entries:
                for key in entry:
                    if key not in KEYS[name]:
                        raise DescriptionError(f"{self.path}: {where}: unknown key '{key}'")
                for key in REQUIRED.get(name, ()):
                    if key not in entry:
                        raise DescriptionError(f"{self.path}: {where}: no '{key}'")

    def check_models(self):
        # Compare the model of each finger with the kit's name for its size, because
        # Magic names every extracted finger by its own W.
        for name, device in self.circuit.devices.items():
            where = f"{self.schematic}: {name}"
            fingers = self.fingers.get(name, 1)
            if device.w % fingers:
                continue
            w, l = device.w // fingers, device.l
            size = f"W {w / 1000:g} um and L {l / 1000:g} um"
            try:
                entry = self.rules.device(device.model)
            except RuleError:
                raise DescriptionError(
                    f"{where}: model {device.model} is not a device of the rule table {self.rules.path}") from None
            try:
                expected = self.rules.device_name(entry.kind, entry.vt, w, l)
            except RuleError:
                raise DescriptionError(
                    f"{where}: model {device.model}, but the rule table has no {entry.vt} "
                    f"{entry.kind} of {size}") from None
            if expected != device.model:
                raise DescriptionError(
                    f"{where}: model {device.model}, but the rule table names a {entry.vt} "
                    f"{entry.kind} of {size} {expected}")

    def hvt(self, name: str) -> bool:
        return self.rules.device(self.circuit.devices[name.split(".")[0]].model).vt == "hvt"

    # coordinates
    def x(self, column, where: str) -> int:
        if isinstance(column, bool) or not isinstance(column, int):
            raise DescriptionError(f"{where}: column {column!r} is not a whole number of half sites")
        return column * self.half

    def y(self, value, where: str) -> int:
        return _um(value, where, self.rules.grid)

    def r(self, name: str) -> int:
        return self.rules.rule(name)

    # drawing
    def build(self) -> Cell:
        self.fingers: dict[str, int] = {}
        for chain in self.data.get("chain", []):
            for name in chain.get("items", [])[1::2]:
                if name != "-":
                    base = name.split(".")[0]
                    self.fingers[base] = self.fingers.get(base, 0) + 1
        self.check_models()
        self.draw_frame()
        for index, chain in enumerate(self.data.get("chain", [])):
            self.draw_chain(chain, f"{self.path}: chain[{index}]")
        missing = set(self.circuit.devices) - {name.split(".")[0] for name in self.placed}
        if missing:
            raise DescriptionError(f"{self.path}: devices not placed: {', '.join(sorted(missing))}")
        for index, gate in enumerate(self.data.get("gate", [])):
            self.draw_gate(gate, f"{self.path}: gate[{index}]")
        unjoined = [name for name, place in self.placed.items() if not place.get("contacted")]
        if unjoined:
            raise DescriptionError(f"{self.path}: gates with no contact: {', '.join(sorted(unjoined))}")
        for index, wire in enumerate(self.data.get("wire", [])):
            self.draw_wire(wire, f"{self.path}: wire[{index}]")
        for index, via in enumerate(self.data.get("via", [])):
            self.draw_via(via, f"{self.path}: via[{index}]")
        for index, tap in enumerate(self.data.get("tap", [])):
            self.draw_tap(tap, f"{self.path}: tap[{index}]")
        self.draw_implants()
        self.draw_labels()
        return self.cell

    def draw_frame(self):
        cell, t = self.cell, self.template
        width, height = cell.width, cell.height
        cell.add("prboundary", 0, 0, width, height)
        cell.add("areaid_sc", 0, 0, width, height)
        cell.add("nwell", -t["nwell_overhang"], t["nwell_bottom"], width + t["nwell_overhang"], t["nwell_top"], "VPB")

        # rails on met1 and li1, joined by mcon at every site
        for net, centre in (("VGND", 0), ("VPWR", height)):
            half_m1 = t["rail_met1_width"] // 2
            half_li = t["rail_li1_width"] // 2
            cell.add("met1", 0, centre - half_m1, width, centre + half_m1, net)
            cell.add("li1", 0, centre - half_li, width, centre + half_li, net)
            size = self.r("mcon_size")
            for column in range(width // self.site):
                mid = column * self.site + self.half
                cell.add("mcon", mid - size // 2, centre - size // 2, mid + size // 2, centre + size // 2, net)

    def draw_chain(self, chain: dict, where: str):
        cell, t = self.cell, self.template
        row = chain.get("row")
        if row not in ("n", "p"):
            raise DescriptionError(f"{where}: row must be 'n' or 'p'")
        items = chain.get("items", [])
        if len(items) < 3 or len(items) % 2 == 0:
            raise DescriptionError(f"{where}: items must alternate net, device, net, ... ending on a net")
        first = chain.get("first")
        if not isinstance(first, int):
            raise DescriptionError(f"{where}: 'first' must be the first contact's column in half sites")

        # devices and width
        widths = set()
        hvt = set()
        for position in range(1, len(items), 2):
            name = items[position]
            if name == "-":
                continue
            base = name.split(".")[0]
            if base not in self.circuit.devices:
                raise DescriptionError(f"{where}: {base} is not in the schematic of {self.name}")
            device = self.circuit.devices[base]
            if device.kind != ("nfet" if row == "n" else "pfet"):
                raise DescriptionError(f"{where}: {name} is a {device.kind} in the {row} row")
            left, right = items[position - 1].lstrip("~"), items[position + 1].lstrip("~")
            if {left, right} != {device.drain, device.source}:
                raise DescriptionError(
                    f"{where}: {name} joins {device.drain} and {device.source}, not {left} and {right}")
            fingers = self.fingers.get(base, 1)
            if device.w % fingers or (device.w // fingers) % self.rules.grid:
                raise DescriptionError(f"{where}: W of {base} does not split into {fingers} fingers on the grid")
            widths.add(device.w // fingers)
            hvt.add(self.hvt(base))
        if not widths:
            raise DescriptionError(f"{where}: a chain needs at least one device")
        if len(widths) != 1:
            raise DescriptionError(f"{where}: devices of one chain must share W, found {sorted(widths)}")
        if len(hvt) != 1:
            raise DescriptionError(f"{where}: hvt and standard devices share one chain")
        w = widths.pop()
        if row == "n":
            bottom, top = t["ndiff_bottom"], t["ndiff_bottom"] + w
        else:
            bottom, top = t["pdiff_top"] - w, t["pdiff_top"]

        licon = self.r("licon_size")
        end = licon // 2 + self.r("diff_enclose_licon")
        x_first = first * self.half
        x_last = (first + len(items) - 1) * self.half
        cell.add("diff", x_first - end, bottom, x_last + end, top)
        self.diffs.append((row, x_first - end, bottom, x_last + end, top, bool(hvt.pop())))

        # contacts, strips of li1 over them
        enclose = self.r("diff_enclose_licon_end")
        space = self.r("licon_space")
        usable = top - bottom - 2 * enclose
        count = max(1, (usable + space) // (licon + space))
        stack = count * licon + (count - 1) * space
        li_end = self.r("li_enclose_licon")

        # keep contacts near the rails, leaving the middle to gate contacts
        rail_clear = t["rail_li1_width"] // 2 + self.r("li_space") + li_end
        if row == "n":
            base = max(bottom + enclose, rail_clear)
        else:
            base = min(top - enclose, t["height"] - rail_clear) - stack
        if base < bottom + enclose or base + stack > top - enclose:
            raise DescriptionError(f"{where}: W = {w / 1000:g} um leaves no room for contacts")
        for position in range(0, len(items), 2):
            net = items[position]
            if net.startswith("~"):
                continue
            x = (first + position) * self.half
            for index in range(count):
                y0 = base + index * (licon + space)
                cell.add("licon", x - licon // 2, y0, x + licon // 2, y0 + licon, net)
            y0, y1 = base - li_end, base + stack + li_end
            if net == "VGND" and row == "n":
                y0 = 0
            if net == "VPWR" and row == "p":
                y1 = t["height"]
            cell.add("li1", x - licon // 2, y0, x + licon // 2, y1, net)

        # gate columns
        for position in range(1, len(items), 2):
            name = items[position]
            if name == "-":
                continue
            device = self.circuit.devices[name.split(".")[0]]
            x = (first + position) * self.half
            if name in self.placed:
                raise DescriptionError(f"{where}: {name} is placed twice")
            self.placed[name] = {"x": x, "bottom": bottom, "top": top, "row": row,
                                 "l": device.l, "net": device.gate}

    def draw_gate(self, gate: dict, where: str):
        cell = self.cell
        names = gate.get("devices", [])
        if not names:
            raise DescriptionError(f"{where}: no devices")
        places = []
        for name in names:
            if name not in self.placed:
                raise DescriptionError(f"{where}: {name} is not placed in a chain")
            places.append(self.placed[name])
        nets = {place["net"] for place in places}
        if len(nets) != 1:
            raise DescriptionError(f"{where}: joined gates must share one net")
        net = nets.pop()
        xs = sorted({place["x"] for place in places})
        x = xs[0]
        y = self.y(gate.get("y"), f"{where}.y")
        shift = self.x(gate.get("x", 0), f"{where}.x")
        licon = self.r("licon_size")
        side = self.r("poly_enclose_licon")
        end = self.r("poly_enclose_licon_end")
        cx = x + shift

        # licon, poly pad, li1 pad and npc
        cell.add("licon", cx - licon // 2, y - licon // 2, cx + licon // 2, y + licon // 2, net)
        px0 = min(cx - licon // 2 - side, xs[0] - max(p["l"] for p in places) // 2)
        px1 = max(cx + licon // 2 + side, xs[-1] + max(p["l"] for p in places) // 2)
        cell.add("poly", px0, y - licon // 2 - end, px1, y + licon // 2 + end, net)
        li_end = self.r("li_enclose_licon")
        cell.add("li1", cx - licon // 2, y - licon // 2 - li_end, cx + licon // 2, y + licon // 2 + li_end, net)
        npc = self.r("npc_enclose_polylicon")
        self.npc.append((cx - licon // 2 - npc, y - licon // 2 - npc, cx + licon // 2 + npc, y + licon // 2 + npc))

        # gate strips from each diffusion to the pad
        endcap = self.r("poly_endcap")
        for place in places:
            half = place["l"] // 2
            y0 = min(place["bottom"] - endcap, y - licon // 2 - end)
            y1 = max(place["top"] + endcap, y + licon // 2 + end)
            cell.add("poly", place["x"] - half, y0, place["x"] + half, y1, net)
            place["contacted"] = True

    def draw_wire(self, wire: dict, where: str):
        layer = wire.get("layer")
        if layer not in ("li1", "met1", "met2"):
            raise DescriptionError(f"{where}: wires are li1, met1 or met2, not {layer!r}")
        net = wire.get("net")
        if not net:
            raise DescriptionError(f"{where}: no net")
        default = self.r({"li1": "li_width", "met1": "m1_width", "met2": "m2_width"}[layer])
        width = self.y(wire["width"], f"{where}.width") if "width" in wire else default
        points = [(self.x(p[0], where), self.y(p[1], where)) for p in wire.get("points", [])]
        if len(points) < 2:
            raise DescriptionError(f"{where}: a wire needs two points")
        half = width // 2
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            if xa != xb and ya != yb:
                raise DescriptionError(f"{where}: segment ({xa}, {ya}) to ({xb}, {yb}) is not Manhattan")
            self.cell.add(layer, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half,
                          max(ya, yb) + half, net)

    def draw_via(self, via: dict, where: str):
        net = via.get("net")
        point = via.get("at")
        if not net or not point:
            raise DescriptionError(f"{where}: needs net and at")
        x, y = self.x(point[0], where), self.y(point[1], where)
        cut = via.get("cut", "mcon")
        if cut not in ("mcon", "via"):
            raise DescriptionError(f"{where}: cut is mcon or via, not {cut!r}")
        if cut == "via":
            self.draw_via1(net, x, y, via.get("along", "y"))
            return
        size = self.r("mcon_size")
        side = self.r("m1_enclose_mcon")
        end = self.r("m1_enclose_mcon_end")
        h = size // 2
        self.cell.add("mcon", x - h, y - h, x + h, y + h, net)
        self.cell.add("li1", x - h, y - h, x + h, y + h, net)
        if via.get("along", "y") == "y":
            self.cell.add("met1", x - h - side, y - h - end, x + h + side, y + h + end, net)
        else:
            self.cell.add("met1", x - h - end, y - h - side, x + h + end, y + h + side, net)

    def draw_via1(self, net: str, x: int, y: int, along: str):
        # cut and both landings
        h = self.r("via_size") // 2
        self.cell.add("via", x - h, y - h, x + h, y + h, net)
        for layer, side, end in (("met1", "m1_enclose_via", "m1_enclose_via_end"),
                                 ("met2", "m2_enclose_via", "m2_enclose_via_end")):
            side, end = self.r(side), self.r(end)
            if along == "y":
                self.cell.add(layer, x - h - side, y - h - end, x + h + side, y + h + end, net)
            else:
                self.cell.add(layer, x - h - end, y - h - side, x + h + end, y + h + side, net)

    def draw_tap(self, tap: dict, where: str):
        cell, t, grid = self.cell, self.template, self.rules.grid
        row = tap["row"]
        if row not in ("n", "p"):
            raise DescriptionError(f"{where}: row must be 'n' (a p tap on VGND) or 'p' (an n tap on VPWR), "
                                   f"not {row!r}")
        net = "VGND" if row == "n" else "VPWR"
        x = self.x(tap["at"], f"{where}.at")
        span = tap["y"]
        if not isinstance(span, list) or len(span) != 2:
            raise DescriptionError(f"{where}: y must be [bottom, top] in um, not {span!r}")
        bottom, top = self.y(span[0], f"{where}.y"), self.y(span[1], f"{where}.y")
        if top <= bottom:
            raise DescriptionError(f"{where}: y top {top / 1000:g} um is not above bottom {bottom / 1000:g} um")
        licon = self.r("licon_size")
        width = self.y(tap["width"], f"{where}.width") if "width" in tap else licon
        if width % (2 * grid):
            raise DescriptionError(f"{where}: width {width / 1000:g} um does not centre on column "
                                   f"{tap['at']} on the {grid} nm grid")
        x0, x1 = x - width // 2, x + width // 2
        box = f"tap ({x0 / 1000:g}, {bottom / 1000:g}) to ({x1 / 1000:g}, {top / 1000:g}) um"

        # room for the contact
        enclose = self.r("tap_enclose_licon")
        if width < licon:
            raise DescriptionError(f"{where}: {box} is {width / 1000:g} um wide, narrower than its "
                                   f"{licon / 1000:g} um contact ({self.rules.kit_names['licon_size']})")
        if top - bottom < licon + 2 * enclose:
            raise DescriptionError(
                f"{where}: {box} is {(top - bottom) / 1000:g} um tall, too short for its {licon / 1000:g} um "
                f"contact and {self.rules.kit_names['tap_enclose_licon']} {enclose / 1000:g} um at both ends")
        area = width * (top - bottom)
        if area < self.r("tap_area"):
            raise DescriptionError(f"{where}: {box} covers {area / 1e6:g} um2, under "
                                   f"{self.rules.kit_names['tap_area']} {self.r('tap_area') / 1e6:g} um2")

        # Keep half of difftap.3 from each side, so that any neighbour drawn to the same
        # margin stays clear of the tap.
        edge = self.r("diff_space") // 2
        if x0 < edge or x1 > cell.width - edge:
            raise DescriptionError(f"{where}: {box} comes within {edge / 1000:g} um of the cell side, half of "
                                   f"{self.rules.kit_names['diff_space']} {self.r('diff_space') / 1000:g} um")

        # nwell and the implant window that clears the row's bands
        if row == "n":
            limit = t["nwell_bottom"] - self.r("ptap_nwell_space")
            if top > limit:
                raise DescriptionError(
                    f"{where}: {box} reaches above {limit / 1000:g} um, within "
                    f"{self.rules.kit_names['ptap_nwell_space']} {self.r('ptap_nwell_space') / 1000:g} um of nwell")
            implant, enclosure = "psdm", "psdm_enclose_tap"
            low, high = -t["nsdm_bottom"], t["psdm_bottom"] - self.r("psdm_space")
        else:
            limit = t["nwell_bottom"] + self.r("nwell_enclose_ntap")
            if bottom < limit:
                raise DescriptionError(
                    f"{where}: {box} starts below {limit / 1000:g} um, so nwell reaches less than "
                    f"{self.rules.kit_names['nwell_enclose_ntap']} {self.r('nwell_enclose_ntap') / 1000:g} um past it")
            implant, enclosure = "nsdm", "nsdm_enclose_tap"
            low, high = t["nsdm_top"] + self.r("nsdm_space"), 2 * t["height"] - t["psdm_top"]
        reach = self.r(enclosure)
        if bottom - reach < low or top + reach > high:
            raise DescriptionError(
                f"{where}: {implant} must reach {self.rules.kit_names[enclosure]} {reach / 1000:g} um past the "
                f"{box}, but only {low / 1000:g} to {high / 1000:g} um clears the row's bands")

        # spacing to diffusion and other taps
        space = self.r("diff_space")
        others = [(f"{other[0]} diffusion", *other[1:5]) for other in self.diffs]
        others += [(f"tap[{other[0]}]", *other[1:5]) for other in self.taps]
        for what, ox0, oy0, ox1, oy1 in others:
            distance = separation((x0, bottom, x1, top), (ox0, oy0, ox1, oy1))
            if distance < space:
                raise DescriptionError(
                    f"{where}: {box} comes {distance / 1000:.3f} um from the {what} at "
                    f"x {ox0 / 1000:g} um, under {self.rules.kit_names['diff_space']} {space / 1000:g} um")

        # tap, contacts centred on it, li1 to the rail
        cell.add("tap", x0, bottom, x1, top, net)
        gap = self.r("licon_space")
        count = (top - bottom - 2 * enclose + gap) // (licon + gap)
        stack = count * licon + (count - 1) * gap
        base = bottom + (top - bottom - stack) // 2 // grid * grid
        for index in range(count):
            y0 = base + index * (licon + gap)
            cell.add("licon", x - licon // 2, y0, x + licon // 2, y0 + licon, net)
        li_end = self.r("li_enclose_licon")
        if row == "n":
            cell.add("li1", x - licon // 2, 0, x + licon // 2, base + stack + li_end, net)
        else:
            cell.add("li1", x - licon // 2, base - li_end, x + licon // 2, t["height"], net)
        self.taps.append((len(self.taps), x0, bottom, x1, top))
        self.windows.append((implant, x0 - reach, low, x1 + reach, high, row, where))

    def tap_windows(self) -> list[tuple[str, int, int, int, int]]:
        """Implant windows over the taps, run out to the cell side or joined where a band piece would be too narrow."""
        width = self.cell.width
        found = []
        for implant, band in (("psdm", "nsdm"), ("nsdm", "psdm")):
            least = self.r(f"{band}_width")
            spans: list[list] = []
            for _, x0, low, x1, high, row, where in sorted(w for w in self.windows if w[0] == implant):
                x0 = 0 if x0 < least else x0
                x1 = width if width - x1 < least else x1
                if spans and x0 - spans[-1][1] < least:
                    spans[-1][1] = max(spans[-1][1], x1)
                else:
                    spans.append([x0, x1, low, high, row, where])

            # check the chains of the row against the opposite implant
            space = self.r("implant_opposite_space")
            for x0, x1, low, high, row, where in spans:
                for chain_row, dx0, dy0, dx1, dy1, _ in self.diffs:
                    if chain_row != row:
                        continue
                    distance = separation((x0, low, x1, high), (dx0, dy0, dx1, dy1))
                    if distance < space:
                        raise DescriptionError(
                            f"{where}: {implant} over the tap comes {distance / 1000:.3f} um from "
                            f"the {row} diffusion at x {dx0 / 1000:g} um, under "
                            f"{self.rules.kit_names['implant_opposite_space']} {space / 1000:g} um")
                found.append((implant, x0, low, x1, high))
        return found

    def draw_implants(self):
        cell, t = self.cell, self.template
        width = cell.width
        windows = self.tap_windows()

        # Cut each band where a tap takes the opposite implant, keeping the strip past the
        # row edge that merges with the flipped row's band.
        for band, bottom, top in (("nsdm", t["nsdm_bottom"], t["nsdm_top"]),
                                  ("psdm", t["psdm_bottom"], t["psdm_top"])):
            start = 0
            for implant, x0, low, x1, high in sorted(w for w in windows if w[0] != band):
                if x0 > start:
                    cell.add(band, start, bottom, x0, top)
                if band == "nsdm":
                    cell.add(band, x0, bottom, x1, low)
                else:
                    cell.add(band, x0, high, x1, top)
                start = x1
            if start < width:
                cell.add(band, start, bottom, width, top)

        # implants over the taps
        for implant, x0, low, x1, high in windows:
            cell.add(implant, x0, low, x1, high)

        # hvtp across the cell when every p chain is hvt, as in sky130_fd_sc_hd
        p_chains = [entry for entry in self.diffs if entry[0] == "p"]
        if p_chains and all(entry[5] for entry in p_chains):
            cell.add("hvtp", 0, t["hvtp_bottom"], width, t["hvtp_top"])
            p_chains = []

        # otherwise islands over the hvt gates
        if p_chains:
            for x0, y0, x1, y1 in self.hvtp_islands():
                cell.add("hvtp", x0, y0, x1, y1)

        # npc as one band across the cell, so no two pads leave a gap under npc.2
        boxes = self.npc
        if boxes:
            y0 = min(box[1] for box in boxes)
            y1 = max(box[3] for box in boxes)
            gap = max(self.r("npc_gate_space"), self.r("difflicon_npc_space"))
            for row, dx0, dy0, dx1, dy1, _ in self.diffs:
                if dy0 - gap < y1 and y0 < dy1 + gap:
                    raise DescriptionError(
                        f"{self.path}: npc band {y0 / 1000:g} to {y1 / 1000:g} um comes within "
                        f"{gap / 1000:g} um of the {row} diffusion at x {dx0 / 1000:g} um")
            cell.add("npc", 0, y0, width, y1)

    def hvtp_islands(self) -> list[tuple[int, int, int, int]]:
        t = self.template
        width = self.cell.width
        margin = self.r("hvtp_enclose_gate")
        space = self.r("hvtp_space")
        gates = {name: (place["x"] - place["l"] // 2, place["bottom"], place["x"] + place["l"] // 2, place["top"])
                 for name, place in self.placed.items() if place["row"] == "p"}

        # grow each hvt gate as Magic grows scpfethvt, and join those closer than hvtp.2
        grown = sorted((x0 - margin, y0 - margin, x1 + margin, y1 + margin)
                       for name, (x0, y0, x1, y1) in gates.items() if self.hvt(name))
        islands: list[list[int]] = []
        for box in grown:
            if islands and box[0] - islands[-1][2] < space:
                last = islands[-1]
                last[:] = [last[0], min(last[1], box[1]), max(last[2], box[2]), max(last[3], box[3])]
            else:
                islands.append(list(box))

        # Run an island out to the cell edge when it ends closer than hvtp.2, because the
        # neighbour and the flipped row above may carry hvtp up to that edge.
        for island in islands:
            if island[0] < space:
                island[0] = min(island[0], 0)
            if width - island[2] < space:
                island[2] = max(island[2], width)
            if t["height"] - island[3] < space:
                island[3] = max(island[3], t["hvtp_top"])

        # check width, area and the standard-Vt gates
        least_width, least_area = self.r("hvtp_width"), self.r("hvtp_area")
        clearance = self.r("hvtp_gate_space")
        for x0, y0, x1, y1 in islands:
            where = f"{self.path}: hvtp island ({x0 / 1000:g}, {y0 / 1000:g}) to ({x1 / 1000:g}, {y1 / 1000:g}) um"
            narrow = min(x1 - x0, y1 - y0)
            if narrow < least_width:
                raise DescriptionError(f"{where} is {narrow / 1000:g} um wide, under "
                                       f"{self.rules.kit_names['hvtp_width']} {least_width / 1000:g} um")
            area = (x1 - x0) * (y1 - y0)
            if area < least_area:
                raise DescriptionError(f"{where} covers {area / 1e6:g} um2, under "
                                       f"{self.rules.kit_names['hvtp_area']} {least_area / 1e6:g} um2")
            for name, (gx0, gy0, gx1, gy1) in gates.items():
                if self.hvt(name):
                    continue
                distance = separation((x0, y0, x1, y1), (gx0, gy0, gx1, gy1))
                if distance < clearance:
                    raise DescriptionError(
                        f"{where} comes {distance / 1000:.3f} um from the standard-Vt "
                        f"gate of {name}, under {self.rules.kit_names['hvtp_gate_space']} {clearance / 1000:g} um")
        return [tuple(island) for island in islands]

    def draw_labels(self):
        cell, t = self.cell, self.template
        width, height = cell.width, cell.height
        ports = self.circuit.ports
        pins: dict[str, dict] = {}
        first: dict[str, int] = {}
        for index, pin in enumerate(self.data.get("pin", [])):
            name = pin["name"]
            if name in pins:
                raise DescriptionError(f"{self.path}: pin[{first[name]}] and pin[{index}] both name {name}")
            pins[name], first[name] = pin, index
        for name in ports:
            if name in POWER:
                continue
            if name not in pins:
                raise DescriptionError(f"{self.path}: port {name} has no [[pin]]")
        for name, pin in pins.items():
            if name not in ports:
                raise DescriptionError(f"{self.path}: pin {name} is not a port of the schematic")
            where = f"{self.path}: pin {name}"
            x, y = self.x(pin["at"][0], where), self.y(pin["at"][1], where)
            layer = self.template.word("pin_layer")
            shapes = [r for r in cell.on(layer) if r.net == name and r.contains(x, y)]
            if not shapes:
                raise DescriptionError(f"{where}: no {layer} of net {name} at ({x / 1000:g}, {y / 1000:g})")
            shape = shapes[0]
            cell.add(f"{layer}_pin", shape.x0, shape.y0, shape.x1, shape.y1)
            cell.label(f"{layer}_label", x, y, name, pin=True)
            direction, use = pin.get("direction", "input"), pin.get("use", "signal")
            if direction not in ("input", "output"):
                raise DescriptionError(f"{where}: direction is input or output, not {direction!r}")
            if use not in ("signal", "clock"):
                raise DescriptionError(f"{where}: use is signal or clock, not {use!r}")
            cell.ports.append(Port(name, direction, use))
        for label in self.data.get("label", []):
            where = f"{self.path}: label {label.get('name')}"
            x, y = self.x(label["at"][0], where), self.y(label["at"][1], where)
            layer = label.get("layer", "li1")
            if not [r for r in cell.on(layer) if r.net == label["name"] and r.contains(x, y)]:
                raise DescriptionError(f"{where}: no {layer} of that net there")
            cell.label(f"{layer}_label", x, y, label["name"])

        # supplies as in the kit's cells
        mid = self.half
        for net, centre in (("VGND", 0), ("VPWR", height)):
            half = t["rail_met1_width"] // 2
            cell.add("met1_pin", 0, centre - half, width, centre + half)
            cell.label("met1_label", mid, centre, net, pin=True)
            cell.ports.append(Port(net, "inout", POWER[net][0]))
        cell.label("nwell_label", mid, height, "VPB", pin=True)
        cell.add("nwell_pin", mid - 85, height - 85, mid + 85, height + 85)
        cell.ports.append(Port("VPB", "inout", "power"))
        cell.label("pwell_label", mid, 0, "VNB", pin=True)
        cell.add("pwell_pin", mid - 85, -85, mid + 85, 85)
        cell.ports.append(Port("VNB", "inout", "ground"))
        order = {name: index for index, name in enumerate(ports)}
        cell.ports.sort(key=lambda port: order.get(port.name, len(order)))


def generate(description: str | Path, rules: RuleTable | None = None) -> Cell:
    rules = rules or RuleTable()
    try:
        return Generator(description, rules).build()
    except (RuleError, GeometryError, SpiceError) as error:
        raise DescriptionError(f"{description}: {error}") from None
