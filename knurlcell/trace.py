# Net and device tracer

from __future__ import annotations

from collections import Counter
from dataclasses import dataclass, field, replace

import klayout.db as db

from .geometry import Cell, Rect
from .rules import RuleError

WIRES = ("poly", "li1", "met1", "met2", "tap")
CUTS = {"licon": ("li1", "poly", "diff", "tap"), "mcon": ("li1", "met1"), "via": ("met1", "met2")}
CONDUCTING = set(WIRES) | set(CUTS) | {"diff"}


class TraceError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    kind: str
    vt: str
    w: int
    l: int
    gate: str
    source: str
    drain: str
    model: str
    x: int
    y: int
    poly: int
    diff: int
    diffs: frozenset = frozenset()

    def key(self) -> tuple:
        return (self.kind, self.vt, self.w, self.l, self.gate, self.source, self.drain, self.model)

    def text(self, show=str) -> str:
        return (f"{self.model} gate {show(self.gate)}, {show(self.source)}/{show(self.drain)}, "
                f"W {_um(self.w)} L {_um(self.l)} um at {_point(self.x, self.y)}")


@dataclass
class Traced:
    nets: list[str | None]
    devices: list[Device]
    net_names: set[str]
    keys: dict[str, tuple] = field(default_factory=dict)
    places: dict[str, str] = field(default_factory=dict)


def _um(nm: float) -> str:
    return f"{nm / 1000:.6f}".rstrip("0").rstrip(".")


def _point(x: float, y: float) -> str:
    return f"({_um(x)}, {_um(y)})"


def _box(rect) -> str:
    return f"{_point(rect[0], rect[1])} to {_point(rect[2], rect[3])} um"


class Nets:
    """Union-find over shape indices."""

    def __init__(self, count: int):
        self.parent = list(range(count))

    def find(self, node: int) -> int:
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def join(self, first: int, second: int):
        first, second = self.find(first), self.find(second)
        if first != second:
            self.parent[max(first, second)] = min(first, second)


def meeting(first: list[tuple[int, Rect]], second: list[tuple[int, Rect]], touch: bool):
    """Index pairs of rectangles that overlap, or also touch, swept along x."""
    events = sorted([(rect.x0, 0, index, rect) for index, rect in first]
                    + [(rect.x0, 1, index, rect) for index, rect in second], key=lambda item: item[:3])
    open_lists: tuple[list, list] = ([], [])
    for x0, side, index, rect in events:
        others = open_lists[1 - side]
        others[:] = [item for item in others if item[1].x1 > x0 or (touch and item[1].x1 == x0)]
        for other_index, other in others:
            if touch:
                hit = rect.y0 <= other.y1 and other.y0 <= rect.y1
            else:
                hit = rect.y0 < other.y1 and other.y0 < rect.y1 and rect.x0 < other.x1
            if hit:
                yield (index, other_index) if side == 0 else (other_index, index)
        open_lists[side].append((index, rect))


def region(rects) -> db.Region:
    shapes = db.Region()
    for rect in rects:
        shapes.insert(db.Box(rect.x0, rect.y0, rect.x1, rect.y1))
    return shapes.merged()


class Tracer:
    def __init__(self, cell: Cell):
        self.cell = cell
        self.rects = cell.rects
        self.where = f"cell {cell.name}"

    def fail(self, text: str):
        raise TraceError(f"{self.where}: {text}")

    def on(self, layer: str) -> list[tuple[int, Rect]]:
        return [(index, rect) for index, rect in enumerate(self.shapes) if rect.layer == layer]

    def run(self) -> Traced:
        count = len(self.rects)

        # Cut the diffusion at every gate and append the pieces to the shapes. The drawn diff
        # rectangles are renamed, so that they join nothing, because one carries several nets.
        diff = region(self.cell.on("diff"))
        poly = region(self.cell.on("poly"))
        self.pieces = []
        for piece in (diff - poly).decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
            box = piece.bbox()
            self.pieces.append(Rect("diff", box.left, box.bottom, box.right, box.top))
        self.shapes = [Rect("diff_drawn", *corners(rect)) if rect.layer == "diff" else rect
                       for rect in self.rects] + self.pieces
        nets = Nets(len(self.shapes))

        # join touching shapes of one layer
        for layer in WIRES + ("diff",):
            shapes = self.on(layer)
            for first, second in meeting(shapes, shapes, touch=True):
                if first != second:
                    nets.join(first, second)

        # join through contacts that overlap
        for cut, layers in CUTS.items():
            cuts = self.on(cut)
            for layer in layers:
                for first, second in meeting(cuts, self.on(layer), touch=False):
                    nets.join(first, second)

        names = self.name(nets)
        self.by_shape = [names[nets.find(index)] if rect.layer in CONDUCTING else None
                         for index, rect in enumerate(self.shapes)]

        devices = self.devices()
        keys, places = self.identities(nets, names, count)
        return Traced(self.by_shape[:count], devices, set(names.values()) | self.well_names, keys, places)

    def identities(self, nets: Nets, names: dict[int, str], count: int) -> tuple[dict[str, tuple], dict[str, str]]:
        """Each net as the set of drawn shapes that it holds, which a move leaves alone.

        A net of diffusion alone, between two gates, holds no drawn shape of its own, so it
        is known by the drawn diffusion that it lies in and the poly of the gates beside it.
        """
        drawn: dict[int, list[int]] = {}
        for index in range(count):
            if self.shapes[index].layer in CONDUCTING:
                drawn.setdefault(nets.find(index), []).append(index)
        pieces: dict[int, list[Rect]] = {}
        for offset, piece in enumerate(self.pieces):
            pieces.setdefault(nets.find(count + offset), []).append(piece)
        diffs = [(index, rect) for index, rect in enumerate(self.rects) if rect.layer == "diff"]
        polys = [(index, rect) for index, rect in enumerate(self.rects) if rect.layer == "poly"]

        keys, places = {}, {}
        for root, name in names.items():
            if root in drawn:
                keys[name] = ("shapes", frozenset(drawn[root]))
                first = min(drawn[root], key=lambda index: corners(self.shapes[index]) + (index,))
                rect = self.shapes[first]
                places[name] = f"{rect.layer} {_box(corners(rect))}"
            elif root in pieces:
                found = pieces[root]
                inside = frozenset(index for _, index in meeting([(-1, rect) for rect in found], diffs, touch=False))
                beside = frozenset(index for _, index in meeting([(-1, rect) for rect in found], polys, touch=True))
                keys[name] = ("diffusion", inside, beside)
                first = min(corners(rect) for rect in found)
                places[name] = f"diffusion {_box(first)}"
        return keys, places

    def name(self, nets: Nets) -> dict[int, str]:
        """Net names by root, from the labels or from the lower-left corner of the first shape."""
        found: dict[int, tuple[str, tuple[int, int]]] = {}
        self.well_names = set()
        for label in self.cell.labels:
            if not label.layer.endswith("_label"):
                continue
            base = label.layer.removesuffix("_label")
            if base not in WIRES:
                self.well_names.add(label.text)
                continue
            under = [index for index, rect in self.on(base) if rect.contains(label.x, label.y)]
            if not under:
                self.fail(f"label {label.text} at {_point(label.x, label.y)} um on {label.layer} "
                          f"lies on no {base} shape")
            root = nets.find(under[0])
            if root in found and found[root][0] != label.text:
                other, (x, y) = found[root]
                self.fail(f"short between {other} and {label.text}: labels at {_point(x, y)} um "
                          f"and {_point(label.x, label.y)} um are on one net")
            found.setdefault(root, (label.text, (label.x, label.y)))

        # refuse one name on two nets
        roots: dict[str, tuple[int, tuple[int, int]]] = {}
        for root, (text, place) in found.items():
            if text in roots and roots[text][0] != root:
                self.fail(f"open on {text}: labels at {_point(*roots[text][1])} um and "
                          f"{_point(*place)} um are on two unconnected nets")
            roots.setdefault(text, (root, place))

        # name the rest from their first shape
        names = {root: text for root, (text, _) in found.items()}
        members: dict[int, list[Rect]] = {}
        for index, rect in enumerate(self.shapes):
            if rect.layer in CONDUCTING:
                members.setdefault(nets.find(index), []).append(rect)
        taken = set(names.values())
        unnamed = sorted((min(corners(rect) + (rect.layer,) for rect in shapes), root)
                         for root, shapes in members.items() if root not in names)
        for first, root in unnamed:
            name = f"net_{first[0]}_{first[1]}"
            suffix = 2
            while name in taken:
                name = f"net_{first[0]}_{first[1]}_{suffix}"
                suffix += 1
            names[root] = name
            taken.add(name)
        return names

    def devices(self) -> list[Device]:
        cell = self.cell
        diff = region(cell.on("diff"))
        poly = region(cell.on("poly"))
        implants = {layer: region(cell.on(layer)) for layer in ("nsdm", "psdm", "nwell", "hvtp")}
        pieces = [(len(self.rects) + index, rect) for index, rect in enumerate(self.pieces)]
        polys, diffs = self.on("poly"), [(index, rect) for index, rect in enumerate(self.rects)
                                         if rect.layer == "diff"]
        found = []
        for gate in (poly & diff).each():
            box = gate.bbox()
            place = (box.left, box.bottom, box.right, box.top)
            where = f"gate {_box(place)}"
            if not gate.is_box():
                self.fail(f"{where}: poly over diff is not a rectangle")
            x0, y0, x1, y1 = place

            # find the diffusion net on each side
            strips = {"left": (x0 - 1, y0, x0, y1), "right": (x1, y0, x1 + 1, y1),
                      "bottom": (x0, y0 - 1, x1, y0), "top": (x0, y1, x1, y1 + 1)}
            sides = {}
            for side, strip in strips.items():
                probe = [(-1, Rect("diff", *strip))]
                touched = {self.by_shape[index] for _, index in meeting(probe, pieces, touch=False)}
                if len(touched) > 1:
                    self.fail(f"{where}: the {side} side reaches the diffusion nets {', '.join(sorted(touched))}")
                if touched:
                    sides[side] = touched.pop()
            if set(sides) == {"left", "right"}:
                w, l, ends = y1 - y0, x1 - x0, (sides["left"], sides["right"])
            elif set(sides) == {"bottom", "top"}:
                w, l, ends = x1 - x0, y1 - y0, (sides["bottom"], sides["top"])
            elif len(sides) > 2 or set(sides) in ({"left", "top"}, {"left", "bottom"},
                                                  {"right", "top"}, {"right", "bottom"}):
                self.fail(f"{where}: poly does not cross the diffusion fully "
                          f"(diffusion on the {', '.join(sorted(sides))} sides)")
            else:
                reached = f"only the {', '.join(sides)} side" if sides else "no side"
                self.fail(f"{where}: {reached} reaches a diffusion piece")

            # take kind and threshold from the implants over the gate
            shape = db.Region(db.Box(*place))
            n_implant = self.covers(implants["nsdm"], shape, "nsdm", where)
            p_implant = self.covers(implants["psdm"], shape, "psdm", where)
            if n_implant and p_implant:
                self.fail(f"{where}: under both nsdm and psdm")
            if n_implant or p_implant:
                kind = "pfet" if p_implant else "nfet"
            else:
                kind = "pfet" if self.covers(implants["nwell"], shape, "nwell", where) else "nfet"
            vt = "hvt" if self.covers(implants["hvtp"], shape, "hvtp", where) else "standard"
            try:
                model = cell.rules.device_name(kind, vt, w, l)
            except RuleError as error:
                self.fail(f"{where}: {error}")

            # pick the poly and diff with the widest overlap
            poly_index = self.widest(polys, place)
            diff_index = self.widest(diffs, place)
            gate_net = self.by_shape[poly_index]
            source, drain = sorted(ends)
            found.append(Device(kind, vt, w, l, gate_net, source, drain, model,
                                (x0 + x1) // 2, (y0 + y1) // 2, poly_index, diff_index,
                                frozenset(self.overlapping(diffs, place))))
        return sorted(found, key=lambda device: (device.y, device.x))

    def covers(self, shapes: db.Region, gate: db.Region, layer: str, where: str) -> bool:
        inside = gate & shapes
        if inside.is_empty():
            return False
        if not (gate - shapes).is_empty():
            self.fail(f"{where}: only partly under {layer}")
        return True

    @staticmethod
    def overlapping(shapes: list[tuple[int, Rect]], place: tuple[int, int, int, int]) -> list[int]:
        x0, y0, x1, y1 = place
        return [index for index, rect in shapes if rect.x0 < x1 and x0 < rect.x1 and rect.y0 < y1 and y0 < rect.y1]

    def widest(self, shapes: list[tuple[int, Rect]], place: tuple[int, int, int, int]) -> int:
        x0, y0, x1, y1 = place
        best = None
        for index, rect in shapes:
            dx = min(x1, rect.x1) - max(x0, rect.x0)
            dy = min(y1, rect.y1) - max(y0, rect.y0)
            if dx > 0 and dy > 0 and (best is None or dx * dy > best[0]):
                best = (dx * dy, index)
        return best[1]


def corners(rect: Rect) -> tuple[int, int, int, int]:
    return rect.x0, rect.y0, rect.x1, rect.y1


def trace(cell: Cell) -> Traced:
    """Nets of every conductor and contact, and one device per gate finger."""
    return Tracer(cell).run()


def compare_devices(source: list[Device], target: list[Device]) -> list[str]:
    """One line per device that differs, pairing a changed device with its nearest partner."""
    missing = Counter(device.key() for device in source)
    extra = Counter(device.key() for device in target)
    missing, extra = missing - extra, extra - missing
    lost = pick(source, missing)
    added = pick(target, extra)

    # pair devices of one kind that share at least four of vt, W, L and the terminals
    fields = ("vt", "w", "l", "gate", "source", "drain")
    candidates = []
    for first, old in enumerate(lost):
        for second, new in enumerate(added):
            if old.kind != new.kind:
                continue
            same = sum(getattr(old, name) == getattr(new, name) for name in fields)
            if same >= 4:
                candidates.append((-same, first, second))
    paired_old, paired_new, lines = set(), set(), []
    for _, first, second in sorted(candidates):
        if first in paired_old or second in paired_new:
            continue
        paired_old.add(first)
        paired_new.add(second)
        lines.append(f"changed {lost[first].text()}: {changes(lost[first], added[second])}")
    lines += [f"missing from the target: {device.text()}"
              for index, device in enumerate(lost) if index not in paired_old]
    lines += [f"extra in the target: {device.text()}"
              for index, device in enumerate(added) if index not in paired_new]
    return lines


def pick(devices: list[Device], counts: Counter) -> list[Device]:
    left = Counter(counts)
    chosen = []
    for device in sorted(devices, key=lambda device: device.key() + (device.x, device.y)):
        if left[device.key()] > 0:
            left[device.key()] -= 1
            chosen.append(device)
    return chosen


def changes(old: Device, new: Device, show=str) -> str:
    words = []
    for name, label in (("vt", "vt"), ("w", "W"), ("l", "L"), ("gate", "gate"), ("source", "source"),
                        ("drain", "drain"), ("model", "model")):
        before, after = getattr(old, name), getattr(new, name)
        if before != after:
            if name in ("w", "l"):
                before, after = f"{_um(before)} um", f"{_um(after)} um"
            elif name in ("gate", "source", "drain"):
                before, after = show(before), show(after)
            words.append(f"{label} {before} in the source, {after} in the target")
    return ", ".join(words)


def compare_result(source: Traced, target: Traced) -> list[str]:
    """Opens, joins and device changes of a moved cell, one line each.

    Both cells hold the same drawn shapes in the same order, so each target net is known
    by the source shapes that it holds, whatever it is called.
    """
    if len(source.nets) != len(target.nets):
        return [f"the target has {len(target.nets)} drawn shapes and the source {len(source.nets)}, "
                f"so their nets cannot be compared"]
    lines = []
    by_key = {key: name for name, key in source.keys.items()}
    mapped: dict[str, str] = {}

    # opens: one source net over several target nets
    pieces: dict[str, list[str]] = {}
    owners: dict[int, str] = {}
    for name, key in source.keys.items():
        if key[0] == "shapes":
            for index in key[1]:
                owners[index] = name
    for name, key in target.keys.items():
        if key in by_key:
            mapped[name] = by_key[key]
        if key[0] == "shapes":
            held = sorted({owners[index] for index in key[1] if index in owners})
            for source_name in held:
                pieces.setdefault(source_name, []).append(name)
            if len(held) > 1:
                lines.append(f"joined: {' and '.join(describe(source, net) for net in held)} are one net in "
                             f"the target, at {target.places[name]}")
            elif held:
                mapped.setdefault(name, held[0])
    for source_name, parts in sorted(pieces.items()):
        if len(parts) > 1:
            places = ", ".join(target.places[part] for part in sorted(parts, key=target.places.get))
            lines.append(f"opened: {describe(source, source_name)} is {len(parts)} nets in the target, "
                         f"at {places}")
    for name, key in sorted(source.keys.items()):
        if key[0] == "diffusion" and name not in mapped.values():
            lines.append(f"opened or joined: {describe(source, name)} is no net of its own in the target")

    # Pair devices by the drawn diffusion under the gate and the gate's net, in order
    # along the diffusion. The poly shape is no key, because a gate that grows can come
    # to lie mostly on another rectangle of its polygon.
    def ranked(devices, names):
        groups: dict[tuple, list[Device]] = {}
        for device in devices:
            groups.setdefault((tuple(sorted(device.diffs)), names(device.gate)), []).append(device)
        return {key: sorted(group, key=lambda d: (d.x, d.y)) for key, group in groups.items()}

    old = ranked(source.devices, lambda net: net)
    new = ranked(target.devices, lambda net: mapped.get(net, "?"))
    for key in sorted(set(old) | set(new)):
        before, after = old.get(key, []), new.get(key, [])
        for first, second in zip(before, after):
            # keep a terminal that is still on its source net in its place
            ends = [mapped.get(net, "?") for net in (second.source, second.drain)]
            if ends[0] == first.drain or ends[1] == first.source:
                ends.reverse()
            moved = replace(second, gate=mapped.get(second.gate, "?"), source=ends[0], drain=ends[1])
            if moved.key() != first.key():
                lines.append(f"changed {first.text(shown)}: {changes(first, moved, shown)}, at "
                             f"{_point(second.x, second.y)} um in the target")
        lines += [f"missing from the target: {device.text(shown)}" for device in before[len(after):]]
        lines += [f"extra in the target: {device.text(shown)}" for device in after[len(before):]]
    return lines


def shown(name: str) -> str:
    """A net as a message names it: by its label, or as unlabelled."""
    return "unlabelled" if name.startswith("net_") else name


def describe(traced: Traced, name: str) -> str:
    if name.startswith("net_"):
        return f"the unlabelled net of {traced.places.get(name, name)}"
    return f"net {name}"
