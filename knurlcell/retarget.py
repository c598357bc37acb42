# Retargeter

from __future__ import annotations

import bisect
import time
from dataclasses import dataclass, field

import klayout.db as db

from .geometry import Cell, Label, Port
from .graph import Bounds, Graph, InfeasibleError
from .rules import RuleTable


class RetargetError(ValueError):
    def __init__(self, text: str, problems: list[str] | None = None):
        super().__init__(text)
        self.problems = problems or [text]


# Layers by role
SOLID = {"diff", "tap", "poly", "licon", "li1", "mcon", "met1", "via", "met2"}
BACKGROUND = {"nwell", "nsdm", "psdm", "hvtp", "npc", "areaid_sc", "prboundary", "boundary"}
PINS = {"li1_pin": "li1", "met1_pin": "met1"}
MARKERS = {"nwell_pin", "pwell_pin"}
CONDUCTORS = ("poly", "li1", "met1", "met2")
CONTACTS = {"licon", "mcon", "via"}

# Overlapping shapes of these layer pairs are joined, so they keep their overlap
JOINS = {frozenset(pair) for pair in [
    ("licon", "li1"), ("licon", "diff"), ("licon", "tap"), ("licon", "poly"),
    ("mcon", "li1"), ("mcon", "met1"), ("via", "met1"), ("via", "met2"),
    ("poly", "diff"), ("diff", "tap"), ("li1_pin", "li1"), ("met1_pin", "met1")]}

# Separate shapes of these layer pairs must not come to overlap, rule or no rule
APART = {frozenset(pair) for pair in [
    ("licon", "li1"), ("licon", "diff"), ("licon", "tap"), ("licon", "poly"),
    ("mcon", "li1"), ("mcon", "met1"), ("via", "met1"), ("via", "met2"),
    ("poly", "diff"), ("poly", "tap"), ("diff", "tap"), ("nsdm", "psdm"),
    ("nwell", "diff"), ("nwell", "tap"), ("nsdm", "diff"), ("psdm", "diff"),
    ("nsdm", "tap"), ("psdm", "tap"), ("hvtp", "poly"), ("hvtp", "diff"),
    ("npc", "poly"), ("npc", "licon")]}

# Template values that hold band and row edges in y
TEMPLATE_EDGES = {("nwell", 0): "nwell_bottom", ("nwell", 1): "nwell_top",
                  ("nsdm", 0): "nsdm_bottom", ("nsdm", 1): "nsdm_top",
                  ("psdm", 0): "psdm_bottom", ("psdm", 1): "psdm_top",
                  ("hvtp", 0): "hvtp_bottom", ("hvtp", 1): "hvtp_top",
                  ("diff", 0): "ndiff_bottom", ("diff", 1): "pdiff_top"}

AXES = ("x", "y")
ROUNDS = 8                     # fixed-point rounds of the twin sizes
WIDEN = 8                      # sites that the x graph may add to the mapped width
HORIZON = 2000                 # nm past the largest spacing that the sweep looks along the axis


class Bins:
    """Shapes binned by x, to find those that may overlap a box."""

    STEP = 1000

    def __init__(self):
        self.items: list = []
        self.bins: dict[int, list[int]] = {}

    def add(self, item, box) -> None:
        number = len(self.items)
        self.items.append(item)
        for column in range(box[0] // self.STEP, box[2] // self.STEP + 1):
            self.bins.setdefault(column, []).append(number)

    def all(self) -> list:
        return list(self.items)

    def near(self, box) -> list:
        found: set[int] = set()
        for column in range(box[0] // self.STEP, box[2] // self.STEP + 1):
            found.update(self.bins.get(column, ()))
        return [self.items[number] for number in sorted(found)]


@dataclass
class Item:
    """A rectangle of the graphs: a drawn shape, or a derived one made of drawn edges."""
    name: str                  # layer, or derived shape
    box: tuple[int, int, int, int]
    edges: tuple[int, int, int, int]   # drawn shape index giving x0, y0, x1, y1
    index: int | None = None   # drawn shape index, None when derived


@dataclass
class Result:
    cell: Cell
    nodes: int
    edges: int
    seconds: float
    twins: list[tuple[str, str, bool]] = field(default_factory=list)
    lengths: dict[str, int] = field(default_factory=dict)
    packed: dict[str, int] = field(default_factory=dict)


def _um(value: int) -> str:
    return f"{value / 1000:g}"


def _span(box, axis):
    return box[axis], box[axis + 2]


class Retargeter:
    def __init__(self, source: Cell, nets: list[str | None], rules: RuleTable, template: str,
                 ports: list[Port]):
        self.source = source
        self.nets = nets
        self.rules = rules
        self.old = rules.template(source.template)
        self.new = rules.template(template)
        self.template = template
        self.ports = ports
        self.grid = rules.grid
        self.rects = source.rects
        self.boxes = [(r.x0, r.y0, r.x1, r.y1) for r in self.rects]
        self.size = (source.width, source.height)
        # Shapes on layers without a role here, such as the kit's markers, are carried
        self.carried = {index for index, rect in enumerate(self.rects)
                        if rect.layer not in SOLID | BACKGROUND | set(PINS) | MARKERS}
        for index in self.carried:
            layer = self.rects[index].layer
            if layer != "text" and rules.carried(layer) is None:
                raise RetargetError(f"cell {source.name}: layer {layer} of shape "
                                    f"{self.where(index)} has no place in the retargeter")
        self.items = self.make_items()
        self.by_name: dict[str, Bins] = {}
        for item in self.items:
            self.by_name.setdefault(item.name, Bins()).add(item, item.box)
        self.enclosers: dict[tuple, Item | None] = {}
        self.mates: dict[int, list[tuple[int, int]]] = {}
        self.spacing, self.enclosure, self.widths, self.sizes = self.rule_index()
        self.reach = max([value for value, _ in self.spacing.values()] + [0])

        # a pin keeps room for a contact on each side of its track
        self.margin = self.sizes.get("mcon", (0, ""))[0] // 2 // self.grid * self.grid

    def where(self, index: int) -> str:
        x0, y0, x1, y1 = self.boxes[index]
        return f"{self.rects[index].layer} ({_um(x0)}, {_um(y0)}) ({_um(x1)}, {_um(y1)})"

    # shapes and derived shapes
    def make_items(self) -> list[Item]:
        kept = SOLID | (BACKGROUND - {"areaid_sc", "prboundary", "boundary"}) | set(PINS)
        items = [Item(rect.layer, self.boxes[index], (index,) * 4, index)
                 for index, rect in enumerate(self.rects) if rect.layer in kept]
        by_layer: dict[str, Bins] = {}
        for index, rect in enumerate(self.rects):
            by_layer.setdefault(rect.layer, Bins()).add(index, self.boxes[index])

        # Intersect the layers of each derived shape, taking every edge from the first
        # layer of the list that sets it.
        for name, parts in self.rules.shapes.items():
            pieces = [((None,) * 4, None)]
            for part in parts:
                grown = []
                shapes = by_layer.get(part, Bins())
                for edges, box in pieces:
                    for index in (shapes.all() if box is None else shapes.near(box)):
                        other = self.boxes[index]
                        if box is None:
                            grown.append(((index,) * 4, other))
                            continue
                        cut = (max(box[0], other[0]), max(box[1], other[1]),
                               min(box[2], other[2]), min(box[3], other[3]))
                        if cut[0] >= cut[2] or cut[1] >= cut[3]:
                            continue
                        owner = tuple(edges[side] if box[side] == cut[side] else index for side in range(4))
                        grown.append((owner, cut))
                pieces = grown
            items += [Item(name, box, edges) for edges, box in pieces]
        return items

    def rule_index(self):
        spacing: dict[tuple[str, str], tuple[int, str]] = {}
        enclosure: dict[tuple[str, str], dict[str, tuple[int, str]]] = {}
        widths: dict[str, tuple[int, str]] = {}
        sizes: dict[str, tuple[int, str]] = {}
        for name, entry in self.rules.entries.items():
            value = self.rules.rules[name]
            label = f"{entry.kit} {entry.kind} {_um(value)} um"
            if entry.kind == "spacing":
                for key in (tuple(entry.layers), tuple(reversed(entry.layers))):
                    if key not in spacing or spacing[key][0] < value:
                        spacing[key] = (value, label)
            elif entry.kind in ("enclosure", "extension"):
                sides = enclosure.setdefault(tuple(entry.layers), {})
                if entry.sides not in sides or sides[entry.sides][0] < value:
                    sides[entry.sides] = (value, label)
            elif entry.kind == "width" and len(entry.layers) == 1 and entry.layers[0] in self.rules.layers:
                layer = entry.layers[0]
                if layer not in widths or widths[layer][0] < value:
                    widths[layer] = (value, label)
            elif entry.kind == "size":
                sizes[entry.layers[0]] = (value, label)
        return spacing, enclosure, widths, sizes

    # graph of one axis
    def node(self, graph: Graph, index: int, axis: int, side: int) -> int:
        return graph.node(f"{self.rects[index].layer}#{index}.{AXES[axis]}{side}")

    def build(self, axis: int, other: list[tuple[int, int]], extra: list[tuple] = ()) -> Graph:
        """Constraints along axis; other holds each drawn shape's span across it now."""
        graph = Graph(f"cell {self.source.name}, {AXES[axis]} graph")
        low_end = graph.node("left" if axis == 0 else "bottom")
        high_end = graph.node("right" if axis == 0 else "top")
        extent = self.size[axis]
        for index in range(len(self.rects)):
            self.node(graph, index, axis, 0)
            self.node(graph, index, axis, 1)

        for index, rect in enumerate(self.rects):
            self.shape_edges(graph, index, axis, low_end, high_end, extent)
        self.pair_edges(graph, axis, other)
        for source, target, distance, why in extra:
            graph.edge(graph.index[source], graph.index[target], distance, why)
        return graph

    def shape_edges(self, graph, index, axis, low_end, high_end, extent):
        if index in self.carried:
            self.carry_edges(graph, index, axis, low_end, high_end, extent)
            return
        rect, box = self.rects[index], self.boxes[index]
        lo, hi = _span(box, axis)
        first, last = self.node(graph, index, axis, 0), self.node(graph, index, axis, 1)
        what = self.where(index)

        # ties to the cell sides, held at their old offset
        layer = PINS.get(rect.layer, rect.layer)
        tied = [False, False]
        for side, node, value in ((0, first, lo), (1, last, hi)):
            low_side = value <= 0 or (side == 1 and lo < 0 < hi < extent)
            high_side = value >= extent or (side == 0 and 0 < lo < extent < hi)
            if low_side:
                graph.equal(low_end, node, value, f"{what} keeps its place at the {('left', 'bottom')[axis]} side")
                tied[side] = True
            elif high_side:
                graph.equal(high_end, node, value - extent,
                            f"{what} keeps its place at the {('right', 'top')[axis]} side")
                tied[side] = True
        if rect.layer in MARKERS and not all(tied):
            for side, node, value in ((0, first, lo), (1, last, hi)):
                graph.equal(low_end, node, value, f"{what} keeps its place")
            tied = [True, True]

        # template bands and rows in y
        if axis == 1:
            for side, node, value in ((0, first, lo), (1, last, hi)):
                key = TEMPLATE_EDGES.get((rect.layer, side))
                if key and not tied[side] and key in self.old.nm and value == self.old[key]:
                    graph.equal(low_end, node, self.new[key],
                                f"template {self.template} {key} {_um(self.new[key])} um, {what}")
                    tied[side] = True

        # size, except for shapes that run from side to side
        if rect.layer in self.sizes:
            value, label = self.sizes[rect.layer]
            graph.equal(first, last, value, f"{label}, {what}")
        elif not all(tied):
            least, label = hi - lo, f"drawn size of {what}"
            if layer in self.widths and self.widths[layer][0] > least:
                least, label = self.widths[layer][0], f"{self.widths[layer][1]}, {what}"
            graph.edge(first, last, least, label)
        elif layer in self.widths:
            graph.edge(first, last, self.widths[layer][0], f"{self.widths[layer][1]}, {what}")

        # In x, every edge keeps its offset from its half-site column as the columns move
        # to the target pitch, so the cell starts out legal, mirrored and on its tracks.
        # Edges left of the middle may move right of that place and edges right of it may
        # move left, so whatever must give way does so toward the middle on both sides,
        # and mirrored halves stay mirrored. Shapes on a rail keep their column exactly,
        # so that rows above and below meet them.
        if axis == 0:
            middle = self.size[0]
            right = self.column_map(self.size[0], 1)
            on_rail = box[1] < 0 < box[3] or box[1] < self.size[1] < box[3]
            for side, node, value in ((0, first, lo), (1, last, hi)):
                if tied[side]:
                    continue
                place = self.column_map(value, side)
                if on_rail:
                    graph.equal(low_end, node, place, f"{what} keeps its column on the rail")
                elif 2 * value <= middle:
                    graph.edge(low_end, node, place, f"{what} keeps its column or moves toward the middle")
                else:
                    graph.edge(node, high_end, right - place, f"{what} keeps its column or moves toward the middle")

        # Keep half the layer's spacing to each cell side, or what the source kept if
        # that was less, so that abutted cells stay apart.
        half = self.half_space(layer)
        if not tied[0]:
            graph.edge(low_end, first, min(lo, half), f"{what} clear of the {('left', 'bottom')[axis]} side")
        if not tied[1]:
            graph.edge(last, high_end, min(extent - hi, half), f"{what} clear of the {('right', 'top')[axis]} side")
        if tied[0] and not tied[1]:
            graph.edge(last, high_end, min(extent - hi, 0), f"{what} inside the cell")
        if tied[1] and not tied[0]:
            graph.edge(low_end, first, min(lo, 0), f"{what} inside the cell")

    def carry_edges(self, graph, index, axis, low_end, high_end, extent):
        """Tie each edge of a carried shape to the same edge of a shape that it marks.

        The edge keeps its offset from the nearest such edge, so a marker moves and
        stretches with what it marks. A shape that marks nothing keeps its offset from
        the cell side nearer to it.
        """
        box, what = self.boxes[index], self.where(index)
        marked = [other for other, rect in enumerate(self.rects)
                  if other not in self.carried and rect.layer not in BACKGROUND and self.touching(index, other)]
        for side in (0, 1):
            value = box[axis + 2 * side]
            node = self.node(graph, index, axis, side)
            if marked:
                other = min(marked, key=lambda m: (abs(self.boxes[m][axis + 2 * side] - value), m))
                graph.equal(self.node(graph, other, axis, side), node, value - self.boxes[other][axis + 2 * side],
                            f"{what} moves with {self.where(other)}")
            elif 2 * value <= extent:
                graph.equal(low_end, node, value, f"{what} keeps its place from the {('left', 'bottom')[axis]} side")
            else:
                graph.equal(high_end, node, value - extent,
                            f"{what} keeps its place from the {('right', 'top')[axis]} side")

    def column_map(self, value: int, side: int) -> int:
        """The x of an edge on the target's half-site columns, at its offset from the nearest one.

        An edge midway between two columns goes with the column inside its shape, so a
        mirrored shape maps to the mirror image.
        """
        old, new = self.old["site_width"] // 2, self.new["site_width"] // 2
        column, rest = divmod(value, old)
        if 2 * rest > old or (2 * rest == old and side == 0):
            column += 1
        return value + (new - old) * column

    def half_space(self, layer: str) -> int:
        if (layer, layer) not in self.spacing:
            return 0
        value = self.spacing[(layer, layer)][0]
        return -(-value // (2 * self.grid)) * self.grid

    def pair_edges(self, graph: Graph, axis: int, other: list[tuple[int, int]]):
        """Edges for every pair of shapes that can see each other.

        Shapes are binned on a grid, along the axis by their source place and across it
        by their place now, so a pair is looked at only when it lies within the horizon
        along the axis and within the largest spacing across it.
        """
        cross = 1 - axis
        reach = self.reach
        items = self.items
        spans = [(other[item.edges[cross]][0], other[item.edges[cross + 2]][1]) for item in items]
        along_step, cross_step = reach + HORIZON, max(reach, self.grid)

        def cells(number):
            lo, hi = items[number].box[axis], items[number].box[axis + 2]
            c_lo, c_hi = spans[number]
            return [(i, j) for i in range(lo // along_step, hi // along_step + 1)
                    for j in range(c_lo // cross_step, c_hi // cross_step + 1)]

        bins: dict[tuple[int, int], list[int]] = {}
        for number in range(len(items)):
            for key in cells(number):
                bins.setdefault(key, []).append(number)
        for number, item in enumerate(items):
            lo, hi = item.box[axis], item.box[axis + 2]
            c_lo, c_hi = spans[number]
            seen: set[int] = set()
            for i in range((lo - along_step) // along_step, (hi + along_step) // along_step + 1):
                for j in range((c_lo - cross_step) // cross_step, (c_hi + cross_step) // cross_step + 1):
                    for held in bins.get((i, j), ()):
                        if held <= number or held in seen:
                            continue
                        seen.add(held)
                        other_item = items[held]
                        gap = max(other_item.box[axis] - hi, lo - other_item.box[axis + 2])
                        if gap < along_step and spans[held][0] < c_hi + reach and c_lo < spans[held][1] + reach:
                            self.pair(graph, axis, item, other_item, spans[number], spans[held])

    def pair(self, graph, axis, first: Item, second: Item, first_span, second_span):
        cross = 1 - axis
        gap = max(first_span[0] - second_span[1], second_span[0] - first_span[1])
        a_lo, a_hi = _span(first.box, axis)
        b_lo, b_hi = _span(second.box, axis)
        drawn = first.index is not None and second.index is not None

        # joined drawn shapes keep their joint
        if drawn and self.touching(first.index, second.index):
            pair = frozenset((first.name, second.name))
            if first.name == second.name or pair in JOINS:
                self.joint(graph, axis, first, second)
                return

        # enclosure and extension
        if gap < 0:
            for outer, inner in ((first, second), (second, first)):
                o_lo, o_hi = _span(outer.box, axis)
                i_lo, i_hi = _span(inner.box, axis)
                # a derived shape cut by this very shape is not enclosed by it on this axis
                if outer.index is not None and outer.index in (inner.edges[axis], inner.edges[axis + 2]):
                    continue
                need = self.need(outer, inner, axis)
                if need and o_lo <= i_lo and i_hi <= o_hi:
                    self.enclose(graph, axis, outer, inner, need)

        # derived shapes keep no spacing to a shape they are made of
        if set(first.edges) & set(second.edges) and not drawn:
            if self.overlapping(first.box, second.box, axis):
                return

        # spacing, or order alone where overlap would join what is apart
        if a_hi <= b_lo:
            left, right = first, second
        elif b_hi <= a_lo:
            left, right = second, first
        else:
            return
        if drawn and self.overlapping(first.box, second.box, cross) and self.touching(first.index, second.index):
            return
        rule = self.spacing.get((left.name, right.name))
        if rule and gap < rule[0]:
            value, label = rule
            # Two pieces of one net closer than the rule are bridged by a third piece, so
            # they keep at least the gap they were drawn with.
            if drawn and left.name == right.name and self.nets[left.index] \
                    and self.nets[left.index] == self.nets[right.index]:
                value = min(value, self.boxes[right.index][axis] - self.boxes[left.index][axis + 2])
            graph.edge(self.item_node(graph, left, axis, 1), self.item_node(graph, right, axis, 0), value,
                       f"{label}, {self.describe(left)} to {self.describe(right)}")
        elif drawn and gap <= 0 and frozenset((left.name, right.name)) in APART \
                and not (self.nets[left.index] and self.nets[left.index] == self.nets[right.index]):
            graph.edge(self.item_node(graph, left, axis, 1), self.item_node(graph, right, axis, 0), 0,
                       f"{self.describe(left)} stays apart from {self.describe(right)}")

    def need(self, outer: Item, inner: Item, axis: int) -> tuple[int, str] | None:
        """Enclosure of inner by outer along the axis that the rule table asks for.

        A rule of every side holds on both axes. A rule of two opposite sides holds on
        the axis where the source encloses more, or on both where it encloses alike.
        """
        rules = self.enclosure.get((outer.name, inner.name))
        if not rules or self.encloser(outer.name, inner) is not outer:
            return None
        around = self.around(outer, inner)
        value, labels = 0, []
        for sides, (rule_value, label) in sorted(rules.items()):
            if sides == "every" or around[axis] >= around[1 - axis]:
                if rule_value > value:
                    value = rule_value
                labels.append(label)
        return (value, " and ".join(labels)) if labels else None

    def enclose(self, graph, axis, outer: Item, inner: Item, need: tuple[int, str]) -> None:
        value, label = need
        why = f"{label}, {self.describe(outer)} around {self.describe(inner)}"
        graph.edge(self.item_node(graph, outer, axis, 0), self.item_node(graph, inner, axis, 0), value, why)
        graph.edge(self.item_node(graph, inner, axis, 1), self.item_node(graph, outer, axis, 1), value, why)

    @staticmethod
    def around(outer: Item, inner: Item) -> list[int]:
        found = []
        for axis in (0, 1):
            o_lo, o_hi = _span(outer.box, axis)
            i_lo, i_hi = _span(inner.box, axis)
            found.append(min(i_lo - o_lo, o_hi - i_hi))
        return found

    def encloser(self, layer: str, inner: Item) -> Item | None:
        """The shape of a layer that encloses another best, by its larger pair of sides.

        Where several shapes of one layer cover a contact together, the rule binds the
        one that holds it, and the others only keep it covered.
        """
        key = (layer, inner.name, inner.box)
        if key not in self.enclosers:
            best, score = None, None
            shapes = self.by_name.get(layer)
            for item in (shapes.near(inner.box) if shapes else ()):
                around = self.around(item, inner)
                if min(around) < 0:
                    continue
                rank = (max(around), min(around))
                if score is None or rank > score:
                    best, score = item, rank
            self.enclosers[key] = best
        return self.enclosers[key]

    @staticmethod
    def inside(first: Item, second: Item, axis: int) -> int | None:
        """Which of the two lies within the other along the axis (1 for second, 0 for first)."""
        a_lo, a_hi = _span(first.box, axis)
        b_lo, b_hi = _span(second.box, axis)
        if (a_lo, a_hi) == (b_lo, b_hi):
            if second.name in CONTACTS:
                return 1
            return 0 if first.name in CONTACTS else None
        if a_lo <= b_lo and b_hi <= a_hi:
            return 1
        if b_lo <= a_lo and a_hi <= b_hi:
            return 0
        return None

    def touching(self, first: int, second: int) -> bool:
        a, b = self.boxes[first], self.boxes[second]
        return a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]

    @staticmethod
    def overlapping(a, b, axis) -> bool:
        return a[axis] < b[axis + 2] and b[axis] < a[axis + 2]

    def describe(self, item: Item) -> str:
        x0, y0, x1, y1 = item.box
        return f"{item.name} ({_um(x0)}, {_um(y0)}) ({_um(x1)}, {_um(y1)})"

    def item_node(self, graph, item: Item, axis: int, side: int) -> int:
        return self.node(graph, item.edges[axis + 2 * side], axis, side)

    def joint(self, graph, axis, first: Item, second: Item):
        """Joined shapes keep coincident edges together and never lose order or overlap."""
        a_lo, a_hi = _span(first.box, axis)
        b_lo, b_hi = _span(second.box, axis)
        nodes = {(0, 0): a_lo, (0, 1): a_hi, (1, 0): b_lo, (1, 1): b_hi}
        items = (first, second)
        same = first.name == second.name or PINS.get(first.name) == second.name or PINS.get(second.name) == first.name
        least_overlap = self.widths.get(PINS.get(first.name, first.name), (0, ""))[0] if same else 0
        text = f"{self.describe(first)} joined to {self.describe(second)}"

        # a contact and the shape around it keep the enclosure that the table asks for
        inner = None if same else self.inside(first, second, axis)
        need = self.need(items[1 - inner], items[inner], axis) if inner is not None else None
        if need is not None:
            self.enclose(graph, axis, items[1 - inner], items[inner], need)
            return

        for (p_item, p_side), (q_item, q_side) in (((0, 0), (1, 0)), ((0, 1), (1, 1)),
                                                   ((0, 0), (1, 1)), ((1, 0), (0, 1))):
            p_value, q_value = nodes[(p_item, p_side)], nodes[(q_item, q_side)]
            p = self.item_node(graph, items[p_item], axis, p_side)
            q = self.item_node(graph, items[q_item], axis, q_side)
            if p_value == q_value:
                # A contact may sit back from a flush edge of the shape around it; shapes
                # of one layer keep flush edges flush, so no notch opens.
                if inner is not None and p_side == q_side and {first.name, second.name} & CONTACTS:
                    a = self.item_node(graph, items[1 - inner], axis, p_side)
                    b = self.item_node(graph, items[inner], axis, p_side)
                    graph.edge(a, b, 0, text) if p_side == 0 else graph.edge(b, a, 0, text)
                else:
                    graph.equal(p, q, 0, text)
                continue
            if p_value > q_value:
                p, q, p_value, q_value = q, p, q_value, p_value
            limit = 0 if p_side == q_side else least_overlap
            graph.edge(p, q, min(q_value - p_value, limit), text)

    # placing one axis
    def place(self, axis: int, other, pins, extra) -> tuple[list[int], Graph]:
        graph = self.build(axis, other, extra)
        low_end, high_end = (graph.index["left"], graph.index["right"]) if axis == 0 else \
            (graph.index["bottom"], graph.index["top"])
        if axis == 0:
            # the mapped width, and one more site at a time while the middle cannot hold it
            graph.longest(low_end)
            site = self.new["site_width"]
            width = -(-self.column_map(self.size[0], 1) // site) * site
            for _ in range(WIDEN):
                try:
                    bounds = Bounds(graph, low_end, high_end, width)
                    bounds.fix(low_end, 0, "origin")
                    bounds.fix(high_end, width, f"cell width {_um(width)} um in {width // site} sites")
                    self.snap_pins_x(graph, bounds, pins)
                    break
                except InfeasibleError as error:
                    width += site
                    last = error
            else:
                raise RetargetError(f"cell {self.source.name}: no width up to {_um(width - site)} um holds the "
                                    f"x graph ({last})")
            self.fill(graph, bounds, axis)
        else:
            height = self.new["height"]
            bounds = Bounds(graph, low_end, high_end, height)
            bounds.fix(low_end, 0, "origin")
            bounds.fix(high_end, height, f"cell height {_um(height)} um")
            self.fill_y(graph, bounds, pins)
        return bounds.low, graph

    def fill(self, graph, bounds, axis):
        # left half low, right half high, shapes across the middle and backgrounds tight
        middle = self.size[0]
        solid = [index for index, rect in enumerate(self.rects)
                 if rect.layer not in BACKGROUND and index not in self.carried]
        left = [index for index in solid if 2 * self.boxes[index][2] <= middle]
        right = [index for index in solid if 2 * self.boxes[index][0] > middle]
        for index in sorted(left, key=lambda i: (self.boxes[i][0], i)):
            self.keep_low(graph, bounds, index, axis, "placed on its column")
        for index in sorted(right, key=lambda i: (-self.boxes[i][2], i)):
            self.keep_high(graph, bounds, index, axis, "placed on its column")
        self.tighten(graph, bounds, axis)

    # Twins along y are placed as one: every choice reads the bounds of both shapes and
    # fixes both, so matching edges keep the offset they were drawn with.
    def group(self, index: int, axis: int) -> list[tuple[int, int]]:
        return [(index, 0)] + (self.mates.get(index, []) if axis == 1 else [])

    def low(self, graph, bounds, index, axis, side) -> int:
        return max(bounds.low[self.node(graph, other, axis, side)] - offset
                   for other, offset in self.group(index, axis))

    def high(self, graph, bounds, index, axis, side) -> int:
        return min(bounds.high[self.node(graph, other, axis, side)] - offset
                   for other, offset in self.group(index, axis))

    def fixed(self, graph, bounds, index, axis, side) -> bool:
        return all(bounds.fixed(self.node(graph, other, axis, side)) for other, _ in self.group(index, axis))

    def put(self, graph, bounds, index, axis, side, value, why):
        for other, offset in self.group(index, axis):
            node = self.node(graph, other, axis, side)
            if not bounds.fixed(node) or bounds.low[node] != value + offset:
                bounds.fix(node, value + offset, why)

    def keep_low(self, graph, bounds, index, axis, why):
        size = self.boxes[index][axis + 2] - self.boxes[index][axis]
        if not self.fixed(graph, bounds, index, axis, 0):
            value = min(max(self.low(graph, bounds, index, axis, 0), self.low(graph, bounds, index, axis, 1) - size),
                        self.high(graph, bounds, index, axis, 0))
            self.put(graph, bounds, index, axis, 0, value, f"{self.where(index)} {why}")
        if not self.fixed(graph, bounds, index, axis, 1):
            self.put(graph, bounds, index, axis, 1, self.low(graph, bounds, index, axis, 1), f"{self.where(index)} {why}")

    def keep_high(self, graph, bounds, index, axis, why):
        size = self.boxes[index][axis + 2] - self.boxes[index][axis]
        if not self.fixed(graph, bounds, index, axis, 1):
            value = max(min(self.high(graph, bounds, index, axis, 1), self.high(graph, bounds, index, axis, 0) + size),
                        self.low(graph, bounds, index, axis, 1))
            self.put(graph, bounds, index, axis, 1, value, f"{self.where(index)} {why}")
        if not self.fixed(graph, bounds, index, axis, 0):
            self.put(graph, bounds, index, axis, 0, self.high(graph, bounds, index, axis, 0), f"{self.where(index)} {why}")

    def tighten(self, graph, bounds, axis):
        for index, rect in enumerate(self.rects):
            for side in (0, 1):
                if not self.fixed(graph, bounds, index, axis, side):
                    value = self.high(graph, bounds, index, axis, side) if side == 0 else \
                        self.low(graph, bounds, index, axis, side)
                    self.put(graph, bounds, index, axis, side, value, f"{self.where(index)} drawn tight")

    def snap_pins_x(self, graph, bounds, pins):
        """Put a vertical track through each pin, with room for a contact on each side.

        The pin takes the track nearest its column, or on a tie the one nearer the middle
        of the cell, and grows toward it, so mirrored pins stay mirrored.
        """
        pitch, offset = self.new["vtrack_pitch"], self.new["vtrack_offset"]
        margin = self.margin
        middle = bounds.low[graph.index["right"]] // 2
        # left half from the left, right half from the right
        width = self.size[0]
        order = sorted((pin for pin in pins if self.boxes[pin[0]][0] + self.boxes[pin[0]][2] <= width),
                       key=lambda pin: self.boxes[pin[0]][0])
        order += sorted((pin for pin in pins if pin not in order), key=lambda pin: -self.boxes[pin[0]][2])
        for index, label in order:
            first, last = self.node(graph, index, 0, 0), self.node(graph, index, 0, 1)
            start = min(max(self.placed_x(index, 0, bounds, graph), bounds.low[first]), bounds.high[first])
            end = min(max(self.placed_x(index, 1, bounds, graph), bounds.low[last]), bounds.high[last])
            centre = (start + end) // 2
            tracks = self.tracks(bounds.low[first] + margin, bounds.high[last] - margin, pitch, offset)
            if not tracks:
                raise InfeasibleError(f"cell {self.source.name}: pin {label.text} on {self.where(index)} cannot "
                                      f"reach a vertical track between {_um(bounds.low[first])} and "
                                      f"{_um(bounds.high[last])} um", [])
            track = min(tracks, key=lambda t: (abs(t - centre), abs(t - middle)))
            bounds.fix(first, min(start, track - margin), f"pin {label.text} across the track at x {_um(track)} um")
            bounds.fix(last, max(end, bounds.low[last], track + margin), f"pin {label.text} width")

    def placed_x(self, index, side, bounds, graph) -> int:
        """Where the column map puts an edge, measured from the side it keeps to."""
        value = self.boxes[index][2 * side]
        place = self.column_map(value, side)
        if 2 * value <= self.size[0]:
            return place
        return bounds.low[graph.index["right"]] - (self.column_map(self.size[0], 1) - place)

    def fill_y(self, graph, bounds, pins):
        # n row low, p row high, what lies between centred
        n_top = max((box[3] for box, rect in zip(self.boxes, self.rects)
                     if rect.layer == "diff" and box[3] <= self.old["nwell_bottom"]), default=0)
        p_bottom = min((box[1] for box, rect in zip(self.boxes, self.rects)
                        if rect.layer == "diff" and box[1] >= self.old["nwell_bottom"]), default=self.size[1])
        solid = [index for index, rect in enumerate(self.rects)
                 if rect.layer not in BACKGROUND and index not in self.carried]
        low = [index for index in solid if self.boxes[index][3] <= n_top]
        high = [index for index in solid if self.boxes[index][1] >= p_bottom]

        # Put short pins on a horizontal track first, as near as they may come to where
        # their group would put them. A pin at least a pitch tall holds a track anyway.
        pitch, offset = self.new["htrack_pitch"], self.new["htrack_offset"]
        for index, label in sorted(pins, key=lambda pin: self.boxes[pin[0]][1]):
            if self.boxes[index][3] - self.boxes[index][1] >= pitch:
                continue
            place = "low" if index in low else "high" if index in high else "middle"
            self.snap_pin_y(graph, bounds, index, label, place, pitch, offset)

        for index in sorted(low, key=lambda i: self.boxes[i][1]):
            self.keep_low(graph, bounds, index, 1, "kept with the n row")
        for index in sorted(high, key=lambda i: -self.boxes[i][3]):
            self.keep_high(graph, bounds, index, 1, "kept with the p row")

        # edges of longer shapes that lie in a row go with it
        for index in solid:
            y0, y1 = self.boxes[index][1], self.boxes[index][3]
            if y0 <= n_top < y1 and not self.fixed(graph, bounds, index, 1, 0):
                self.put(graph, bounds, index, 1, 0, self.low(graph, bounds, index, 1, 0),
                         f"{self.where(index)} foot kept with the n row")
            if y0 < p_bottom <= y1 and not self.fixed(graph, bounds, index, 1, 1):
                self.put(graph, bounds, index, 1, 1, self.high(graph, bounds, index, 1, 1),
                         f"{self.where(index)} head kept with the p row")

        # the rest of the middle centred
        middle = [index for index in solid
                  if n_top < self.boxes[index][1] and self.boxes[index][3] < p_bottom]
        for index in sorted(middle, key=lambda i: self.boxes[i][1]):
            self.centre(graph, bounds, index)
        self.tighten(graph, bounds, 1)

    def snap_pin_y(self, graph, bounds, index, label, place, pitch, offset):
        """Place a pin so that a track crosses it with room for a contact on each side."""
        height = self.boxes[index][3] - self.boxes[index][1]
        margin = self.margin
        lowest, highest = self.low(graph, bounds, index, 1, 0), self.high(graph, bounds, index, 1, 0)
        if place == "low":
            want = lowest
        elif place == "high":
            want = highest
        else:
            want = (lowest + self.high(graph, bounds, index, 1, 1) - height) // 2 // self.grid * self.grid
        choices = []
        for track in self.tracks(lowest + margin, highest + height - margin, pitch, offset):
            low, high = max(lowest, track + margin - height), min(highest, track - margin)
            if low <= high:
                value = min(max(want, low), high)
                choices.append((abs(value - want), value, track))
        if not choices:
            raise RetargetError(f"cell {self.source.name}: pin {label.text} on {self.where(index)} cannot reach "
                                f"a horizontal track between {_um(lowest)} and {_um(highest + height)} um")
        _, value, track = min(choices)
        self.put(graph, bounds, index, 1, 0, value, f"pin {label.text} across the track at y {_um(track)} um")
        self.put(graph, bounds, index, 1, 1, max(self.low(graph, bounds, index, 1, 1), value + height),
                 f"pin {label.text} height")

    def centre(self, graph, bounds, index):
        height = self.boxes[index][3] - self.boxes[index][1]
        if not self.fixed(graph, bounds, index, 1, 0):
            lowest, highest = self.low(graph, bounds, index, 1, 0), self.high(graph, bounds, index, 1, 0)
            middle = (lowest + self.high(graph, bounds, index, 1, 1) - height) / 2
            value = min(max(self.round_away(graph, bounds, self.node(graph, index, 1, 0), middle), lowest), highest)
            self.put(graph, bounds, index, 1, 0, value, f"{self.where(index)} centred")
        if not self.fixed(graph, bounds, index, 1, 1):
            self.put(graph, bounds, index, 1, 1, self.low(graph, bounds, index, 1, 1), f"{self.where(index)} centred")

    def round_away(self, graph, bounds, first, value: float) -> int:
        """Round to the grid away from the neighbour that sets the spacing (DR10)."""
        down = int(value // self.grid) * self.grid
        if down == value:
            return down
        below = [graph.edges[n] for n in graph.incoming[first]
                 if bounds.low[graph.edges[n].source] + graph.edges[n].distance == bounds.low[first]]
        spacing_below = any(" spacing " in edge.why for edge in below)
        return down + self.grid if spacing_below else down

    @staticmethod
    def tracks(lo: int, hi: int, pitch: int, offset: int) -> list[int]:
        """Tracks from lo to hi, both included."""
        return [offset + k * pitch for k in range(-(-(lo - offset) // pitch), (hi - offset) // pitch + 1)]

    # twins
    def twins(self) -> list[tuple[str, str, list[tuple[int, int]], bool]]:
        """Net pairs drawn as mirror images, with their mirrored shapes and whether all pair."""
        # Outputs and inner nets pair up; inputs are left out, so input rails are not held alike.
        width = self.size[0]
        inputs = {port.name for port in self.ports if port.direction == "input"}
        by_net: dict[str, dict[tuple, int]] = {}
        for index, rect in enumerate(self.rects):
            net = self.nets[index]
            if net and rect.layer in CONDUCTORS and net not in ("VPWR", "VGND", "VPB", "VNB") \
                    and not net.startswith("net_") and net not in inputs:
                by_net.setdefault(net, {})[(rect.layer,) + self.boxes[index]] = index
        owner = {key: net for net, shapes in by_net.items() for key in shapes}

        # each net's partner is the other net that its mirror image lands on most
        partner: dict[str, str] = {}
        for net, shapes in by_net.items():
            counts: dict[str, int] = {}
            for layer, x0, y0, x1, y1 in shapes:
                other = owner.get((layer, width - x1, y0, width - x0, y1))
                if other and other != net:
                    counts[other] = counts.get(other, 0) + 1
            if counts:
                partner[net] = max(sorted(counts), key=lambda other: counts[other])
        found = []
        for net, other in sorted(partner.items()):
            if partner.get(other) != net:
                continue
            shapes, other_shapes = by_net[net], by_net[other]
            if min(box[1] for box in shapes) > min(box[1] for box in other_shapes):
                continue
            pairs = []
            for (layer, x0, y0, x1, y1), index in sorted(shapes.items()):
                twin = other_shapes.get((layer, width - x1, y0, width - x0, y1))
                if twin is not None:
                    pairs.append((index, twin))
            whole = len(pairs) == len(shapes) == len(other_shapes)
            found.append((net, other, pairs, whole))
        for net in sorted(by_net):
            mate = net[:-2] + "_F"
            if net.endswith("_T") and mate in by_net and not any(t == net and f == mate for t, f, _, _ in found):
                raise RetargetError(
                    f"cell {self.source.name}: no shape of {net} is drawn as the mirror image of one of {mate}, "
                    f"so the two cannot be paired")
        return found

    def twin_edges(self, twins, positions, held: dict) -> list[tuple]:
        """Least sizes and overlaps in x that hold twin shapes alike, from the last solve.

        Twins drawn as mirror images have their edges in reverse order, so a fixed offset
        between matching edges would tie shapes on both sides of the mirror axis together
        and close positive cycles. Both shapes get the larger of their two sizes as a least
        size instead, which is a difference of two coordinates.
        """
        extra = []
        for net, other, pairs, _ in twins:
            for first, second in pairs:
                why = f"twin of {net} {self.where(first)} in {other} {self.where(second)}"
                size = max(positions[first][1] - positions[first][0], positions[second][1] - positions[second][0],
                           held.get(first, 0), held.get(second, 0))
                held[first] = held[second] = size
                extra += [(f"{self.rects[index].layer}#{index}.x0", f"{self.rects[index].layer}#{index}.x1", size, why)
                          for index in (first, second)]
            extra += self.twin_overlaps(net, other, pairs, positions, held)
        return extra

    def twin_overlaps(self, net, other, pairs, positions, held) -> list[tuple]:
        """Joined twin shapes get the larger of their two overlaps in x as a least overlap,
        so that both nets merge to the same outline."""
        extra = []
        for number, (a, a_twin) in enumerate(pairs):
            for b, b_twin in pairs[number + 1:]:
                if self.rects[a].layer != self.rects[b].layer or not self.touching(a, b):
                    continue
                ends = []
                for one, two in ((a, b), (a_twin, b_twin)):
                    start = one if self.boxes[one][0] >= self.boxes[two][0] else two
                    stop = one if self.boxes[one][2] <= self.boxes[two][2] else two
                    ends.append((start, stop))
                key = ("overlap", a, b)
                now = [positions[stop][1] - positions[start][0] for start, stop in ends]
                least = max(now + [held.get(key, 0)])
                held[key] = least
                why = f"twin overlap of {net} {self.where(a)} and {self.where(b)} in {other}"
                for start, stop in ends:
                    extra.append((f"{self.rects[start].layer}#{start}.x0", f"{self.rects[stop].layer}#{stop}.x1",
                                  least, why))
        return extra

    # whole run
    def run(self) -> Result:
        start = time.monotonic()
        pins = self.pins = self.pin_shapes()
        twins = self.twins()
        self.mates = {}
        for _, _, pairs, _ in twins:
            for first, second in pairs:
                offset = self.boxes[second][1] - self.boxes[first][1]
                self.mates.setdefault(first, []).append((second, offset))
                self.mates.setdefault(second, []).append((first, -offset))
        y_now = [(box[1], box[3]) for box in self.boxes]

        # x first, across the source rows, then y across the new columns
        x_now, x_values, x_graph = self.balance(0, y_now, pins, twins)
        y_then, y_values, y_graph = self.balance(1, x_now, pins, twins)

        # Pairs further apart than the horizon got no edge, which is safe only while no
        # such pair has come within the largest spacing.
        for axis, now in ((0, x_now), (1, y_then)):
            self.check_horizon(axis, now)

        width = x_values[x_graph.index["right"]]
        cell = self.emit(x_now, y_then, width)
        # Twins paired in whole must end equal. Shapes of a pair drawn unalike are held
        # equal one by one, and the lengths of such pairs are only reported.
        lengths = {}
        for net, other, _, whole in twins:
            lengths[net], lengths[other] = wire_length(cell, net), wire_length(cell, other)
            if whole and lengths[net] != lengths[other]:
                raise RetargetError(
                    f"cell {self.source.name}: after balancing, {net} has {_um(lengths[net])} um of wire "
                    f"and {other} {_um(lengths[other])} um")
        # spacing rules that the solve packed to their value
        packed: dict[str, int] = {}
        for graph, values in ((x_graph, x_values), (y_graph, y_values)):
            for edge in graph.edges:
                kit = edge.why.split(" ", 1)[0]
                if " spacing " in edge.why.split(",")[0] and values[edge.target] - values[edge.source] == edge.distance:
                    packed[kit] = packed.get(kit, 0) + 1
        return Result(cell, len(x_graph) + len(y_graph), len(x_graph.edges) + len(y_graph.edges),
                      time.monotonic() - start, [(t, f, whole) for t, f, _, whole in twins], lengths, packed)

    def check_horizon(self, axis, now):
        ends = sorted((self.boxes[index][axis + 2], now[index][1]) for index in range(len(self.rects)))
        reached, highest = [], None
        for _, value in ends:
            highest = value if highest is None else max(highest, value)
            reached.append(highest)
        sources = [end for end, _ in ends]
        for index in range(len(self.rects)):
            limit = self.boxes[index][axis] - self.reach - HORIZON
            count = bisect.bisect_right(sources, limit)
            if count and reached[count - 1] > now[index][0] - self.reach:
                raise RetargetError(
                    f"cell {self.source.name}: a shape that ended more than {_um(self.reach + HORIZON)} um before "
                    f"{self.where(index)} in {AXES[axis]} has come within {_um(self.reach)} um of it, past the "
                    f"horizon of the constraint graph")

    def balance(self, axis, other, pins, twins):
        """Solve, give twins their common sizes, and solve again until no size grows."""
        if axis == 1:
            values, graph = self.place(axis, other, pins, [])
            return self.positions(graph, values, axis), values, graph
        held: dict[int, int] = {}
        extra: list[tuple] = []
        for _ in range(ROUNDS):
            values, graph = self.place(axis, other, pins, extra)
            now = self.positions(graph, values, axis)
            more = self.twin_edges(twins, now, held)
            if more == extra:
                return now, values, graph
            extra = more
        raise RetargetError(f"cell {self.source.name}: twin sizes still grow after {ROUNDS} {AXES[axis]} solves")

    def positions(self, graph, values, axis):
        return [(values[self.node(graph, index, axis, 0)], values[self.node(graph, index, axis, 1)])
                for index in range(len(self.rects))]

    def pin_shapes(self) -> list[tuple[int, Label]]:
        pins = []
        for label in self.source.labels:
            if not label.pin or label.layer not in ("li1_label", "met1_label"):
                continue
            if label.text in ("VPWR", "VGND"):
                continue
            base = label.layer.removesuffix("_label")
            marked = [index for index, rect in enumerate(self.rects)
                      if rect.layer == f"{base}_pin" and rect.contains(label.x, label.y)]
            under = [index for index, rect in enumerate(self.rects)
                     if rect.layer == base and rect.contains(label.x, label.y)]
            if not under:
                raise RetargetError(f"cell {self.source.name}: pin {label.text} has no {base} shape under "
                                    f"({_um(label.x)}, {_um(label.y)})")

            # A pin drawn as the whole wire moves with the wire, and a pin square, as the
            # kit draws them, moves on its own within the wire.
            same = [index for index in under if any(self.boxes[index] == self.boxes[pin] for pin in marked)]
            if same:
                pins.append((same[0], label))
            elif marked:
                pins.append((min(marked, key=lambda i: (self.area(i), i)), label))
            else:
                pins.append((max(under, key=lambda i: (self.area(i), -i)), label))
        return pins

    def area(self, index: int) -> int:
        x0, y0, x1, y1 = self.boxes[index]
        return (x1 - x0) * (y1 - y0)

    def emit(self, x_now, y_now, width) -> Cell:
        cell = Cell(self.source.name, self.rules, self.template, width=width, height=self.new["height"])
        for index, rect in enumerate(self.rects):
            (x0, x1), (y0, y1) = x_now[index], y_now[index]
            cell.add(rect.layer, x0, y0, x1, y1, self.nets[index] if self.nets[index] is not None else rect.net)

        # labels ride on the shape under them; pins sit on a track crossing
        pins = {id(label): index for index, label in self.pins}
        for label in self.source.labels:
            if label.layer.endswith("_label"):
                base = label.layer.removesuffix("_label")
                base = {"nwell": "nwell_pin", "pwell": "pwell_pin"}.get(base, base)
                under = [index for index, rect in enumerate(self.rects)
                         if rect.layer == base and rect.contains(label.x, label.y)]
                if not under:
                    raise RetargetError(f"cell {self.source.name}: label {label.text} has no {base} shape under it")
            else:
                # free text rides on the shape under it, or keeps its place in the outline
                under = [index for index, rect in enumerate(self.rects) if rect.contains(label.x, label.y)
                         and rect.layer not in BACKGROUND]
                if not under:
                    cell.label(label.layer, *self.outline_point(label.x, label.y, width), label.text, label.pin)
                    continue
            index = pins.get(id(label), min(under, key=lambda i: (self.area(i), i)))
            (x0, x1), (y0, y1) = x_now[index], y_now[index]
            box = self.boxes[index]
            x = min(max(label.x - box[0] + x0, x0), x1)
            y = min(max(label.y - box[1] + y0, y0), y1)
            if id(label) in pins:
                across = self.tracks(x0 + self.margin, x1 - self.margin, self.new["vtrack_pitch"],
                                     self.new["vtrack_offset"])
                along = self.tracks(y0 + self.margin, y1 - self.margin, self.new["htrack_pitch"],
                                    self.new["htrack_offset"])
                if not across or not along:
                    raise RetargetError(f"cell {self.source.name}: pin {label.text} missed its track crossing")
                x = min(across, key=lambda t: (abs(t - x), t))
                y = min(along, key=lambda t: (abs(t - y), t))
            if rect_is_rail(label, self.source):
                y = 0 if label.y == 0 else cell.height
            cell.label(label.layer, x, y, label.text, label.pin)
        cell.ports = [Port(port.name, port.direction, port.use) for port in self.ports]
        return cell

    def outline_point(self, x: int, y: int, width: int) -> tuple[int, int]:
        """A point at the same share of the outline, on the grid."""
        def scale(value, old, new):
            return round(value * new / old / self.grid) * self.grid if old else value
        return scale(x, self.size[0], width), scale(y, self.size[1], self.new["height"])


def rect_is_rail(label: Label, source: Cell) -> bool:
    return label.y in (0, source.height) and label.text in ("VPWR", "VGND", "VPB", "VNB")


def wire_length(cell: Cell, net: str, nets: list[str | None] | None = None) -> int:
    """Half the perimeter of the net's merged shapes on each routing layer, summed, in nm."""
    total = 0
    for layer in CONDUCTORS:
        shapes = db.Region()
        for index, rect in enumerate(cell.rects):
            if rect.layer == layer and (nets[index] if nets else rect.net) == net:
                shapes.insert(db.Box(rect.x0, rect.y0, rect.x1, rect.y1))
        total += shapes.merged().perimeter() // 2
    return total


def retarget(source: Cell, nets: list[str | None], rules: RuleTable, template: str,
             ports: list[Port]) -> Result:
    try:
        return Retargeter(source, nets, rules, template, ports).run()
    except InfeasibleError as error:
        raise RetargetError(str(error)) from None
