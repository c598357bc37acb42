# GDS cell reader

from __future__ import annotations

from collections import Counter
from pathlib import Path

import gdstk
import klayout.db as db

from .files import gds_problem
from .geometry import Cell, GeometryError, Label, Rect
from .rules import RuleError, RuleTable
from .trace import region



class LayoutError(ValueError):
    """Every problem of one cell, or the one reason that its file cannot be read."""

    def __init__(self, text: str, problems: list[str] | None = None):
        super().__init__(text)
        self.problems = problems or [text]


# Layers that may hold the cell outline: the kit's GDS uses 236/0, Magic writes 235/4
OUTLINES = ("prboundary", "boundary")

# The drawing under each pin purpose, where there is one
PIN_BASES = {"li1_pin": "li1", "met1_pin": "met1", "nwell_pin": "nwell", "pwell_pin": "pwell"}


def _um(nm: float) -> str:
    return f"{nm / 1000:.6f}".rstrip("0").rstrip(".")


def _point(x: float, y: float) -> str:
    return f"({_um(x)}, {_um(y)}) um"


def _box(box) -> str:
    return f"{_point(box[0], box[1])} to {_point(box[2], box[3])}"


class Reader:
    def __init__(self, path: Path, cell_name: str, rules: RuleTable,
                 lef_shapes: dict[str, list[tuple[str, int, int, int, int]]] | None = None):
        self.path = path
        self.cell_name = cell_name
        self.rules = rules
        self.lef_shapes = lef_shapes or {}
        self.problems: list[str] = []

    def problem(self, text: str):
        self.problems.append(text)

    def named(self, name: str) -> str:
        number, datatype = self.rules.layer(name).gds
        return name if name.endswith(f" {number}/{datatype}") else f"{name} ({number}/{datatype})"

    def layer_name(self, number: int, datatype: int, what: str, x: float, y: float) -> str | None:
        layer = self.rules.layer_by_gds((number, datatype))
        if layer is None:
            self.problem(f"layer {number}/{datatype}: {what} at {_point(x, y)} is on a layer that neither "
                         f"the rule table {self.rules.path} nor the kit's layer map lists")
            return None
        return layer.name

    def whole(self, value: float) -> int | None:
        nm = round(value)
        if abs(value - nm) > 1e-6 or nm % self.rules.grid:
            return None
        return nm

    def points(self, polygon, name: str) -> list[tuple[int, int]] | None:
        found = []
        for x, y in polygon.points:
            nx, ny = self.whole(x), self.whole(y)
            if nx is None or ny is None:
                self.problem(f"layer {self.named(name)}: vertex {_point(x, y)} is off the {self.rules.grid} nm grid")
                return None
            found.append((nx, ny))
        return found

    def rects(self, polygon) -> tuple[str, list[tuple[int, int, int, int]]] | None:
        x, y = polygon.points[0]
        name = self.layer_name(polygon.layer, polygon.datatype, "polygon", x, y)
        corners = self.points(polygon, name) if name else None
        if corners is None:
            return None

        # reject slanted edges
        for index, (xa, ya) in enumerate(corners):
            xb, yb = corners[(index + 1) % len(corners)]
            if xa != xb and ya != yb:
                self.problem(f"layer {self.named(name)}: edge from {_point(xa, ya)} to {_point(xb, yb)} "
                             f"is not Manhattan")
                return None

        # keep a drawn rectangle exactly as it is
        xs = sorted({x for x, _ in corners})
        ys = sorted({y for _, y in corners})
        if len(corners) == 4 and len(xs) == 2 and len(ys) == 2:
            return name, [(xs[0], ys[0], xs[1], ys[1])]

        # cut anything else into horizontal slabs
        shape = db.Region(db.Polygon([db.Point(x, y) for x, y in corners]))
        slabs = []
        for piece in shape.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
            box = piece.bbox()
            if not piece.is_box():
                self.problem(f"layer {self.named(name)}: polygon at {_point(*corners[0])} gives a slab "
                             f"{_point(box.left, box.bottom)} to {_point(box.right, box.top)} that is not a rectangle")
                return None
            slabs.append((box.left, box.bottom, box.right, box.top))
        if not slabs:
            self.problem(f"layer {self.named(name)}: polygon at {_point(*corners[0])} has no area")
            return None
        return name, stack(slabs)

    def read(self, template: str) -> Cell:
        try:
            self.rules.template(template)
        except RuleError as error:
            raise LayoutError(f"{self.path}: cell {self.cell_name}: {error}") from None
        top = self.open_cell()
        cell = Cell(self.cell_name, self.rules, template)

        # read shapes, cutting polygons into rectangles
        # Take the outline from the top cell alone, because a placed cell carries one too.
        outlines = {self.rules.layer(layer).gds for layer in OUTLINES}
        own = Counter(outline_key(polygon) for polygon in top.get_polygons(apply_repetitions=True, depth=0)
                      if (polygon.layer, polygon.datatype) in outlines)
        pins: list[tuple[str, list[int]]] = []
        for polygon in top.get_polygons(apply_repetitions=True, include_paths=True, depth=None):
            if (polygon.layer, polygon.datatype) in outlines:
                if not own[outline_key(polygon)]:
                    continue
                own[outline_key(polygon)] -= 1
            found = self.rects(polygon)
            if found is None:
                continue
            name, boxes = found
            first = len(cell.rects)
            for x0, y0, x1, y1 in boxes:
                try:
                    cell.add(name, x0, y0, x1, y1)
                except GeometryError as error:
                    self.problem(str(error))
            if name in PIN_BASES:
                pins.append((name, list(range(first, len(cell.rects)))))

        # Read labels. Those on a label purpose name nets, and mark pins where they sit on
        # a pin shape; text on any other layer is carried with the shapes.
        for text in top.get_labels(apply_repetitions=True, depth=None):
            x, y = text.origin
            name = self.layer_name(text.layer, text.texttype, f"label '{text.text}'", x, y)
            if name is None:
                continue
            nx, ny = self.whole(x), self.whole(y)
            if nx is None or ny is None:
                self.problem(f"layer {self.named(name)}: label '{text.text}' at {_point(x, y)} "
                             f"is off the {self.rules.grid} nm grid")
                continue
            pin = False
            if name.endswith("_label"):
                base = name.removesuffix("_label")
                pin = any(rect.contains(nx, ny) for rect in cell.on(f"{base}_pin"))
            cell.labels.append(Label(name, nx, ny, text.text, pin))

        # Check pins per drawn polygon, because a cut pin polygon has slabs away from its label.
        for name, indices in pins:
            drawn = [cell.rects[index] for index in indices]
            base = name.removesuffix("_pin")
            if any(label.layer == f"{base}_label" and rect.contains(label.x, label.y)
                   for label in cell.labels for rect in drawn):
                continue
            owner = self.pin_owner(cell, name, drawn)
            if owner:
                for index in indices:
                    rect = cell.rects[index]
                    cell.rects[index] = Rect(rect.layer, rect.x0, rect.y0, rect.x1, rect.y1, owner)

        self.frame(cell)
        if self.problems:
            head = f"{self.path}: cell {self.cell_name}"
            raise LayoutError(f"{head}, " + f"; {head}, ".join(self.problems),
                              [f"{head}, {text}" for text in self.problems])
        return cell

    def pin_owner(self, cell: Cell, name: str, drawn: list[Rect]) -> str | None:
        """The port of a pin square with no label of its own.

        It is the port whose pin label sits on a drawn shape that the square touches, or
        else the one whose LEF port covers the square.
        """
        base = PIN_BASES[name]
        square = region(drawn)
        touched = list(region(cell.on(base)).interacting(square).each())
        named = sorted({label.text for label in cell.labels
                        if label.pin and label.layer == f"{name.removesuffix('_pin')}_label"
                        and any(shape.inside(db.Point(label.x, label.y)) for shape in touched)})
        box = square.bbox()
        place = _box((box.left, box.bottom, box.right, box.top))
        if len(named) == 1:
            return named[0]
        if len(named) > 1:
            self.problem(f"layer {self.named(name)}: pin shape without a label at {place} touches "
                         f"{base} that carries the pins {', '.join(named)}")
            return None
        covering = sorted({port for port, shapes in self.lef_shapes.items() for layer, *rect in shapes
                           if layer == base and rect[0] <= box.left and rect[1] <= box.bottom
                           and box.right <= rect[2] and box.top <= rect[3]})
        if len(covering) == 1:
            return covering[0]
        if covering:
            self.problem(f"layer {self.named(name)}: pin shape without a label at {place} lies under the "
                         f"LEF ports {', '.join(covering)}")
        else:
            self.problem(f"layer {self.named(name)}: pin shape without a label at {place}: no pin label "
                         f"sits on the {base} it touches and no LEF port covers it")
        return None

    def open_cell(self):
        problem = gds_problem(self.path)
        if problem:
            raise LayoutError(f"{self.path}: cell {self.cell_name}: {problem}")
        try:
            library = gdstk.read_gds(str(self.path), unit=1e-9)
        except OSError as error:
            raise LayoutError(f"{self.path}: cell {self.cell_name}: unreadable GDS ({error})") from None
        cells = {cell.name: cell for cell in library.cells}
        if self.cell_name not in cells:
            found = ", ".join(sorted(cells)) or "none"
            raise LayoutError(f"{self.path}: no cell {self.cell_name} (cells: {found})")
        return cells[self.cell_name]

    def frame(self, cell: Cell):
        bounds = sorted({(rect.x0, rect.y0, rect.x1, rect.y1) for layer in OUTLINES for rect in cell.on(layer)})
        names = " or ".join(self.named(layer) for layer in OUTLINES)
        if not bounds:
            self.problem(f"layer {names}: no outline rectangle, so the cell has no size")
            return
        if len(bounds) > 1:
            places = ", ".join(_box(bound) for bound in bounds)
            self.problem(f"layer {names}: {len(bounds)} outline rectangles ({places}), expected one")
            return
        bound = bounds[0]
        if (bound[0], bound[1]) != (0, 0):
            self.problem(f"layer {names}: lower-left corner at {_point(bound[0], bound[1])}, expected the origin")
            return
        cell.width, cell.height = bound[2], bound[3]


def outline_key(polygon) -> tuple:
    return (polygon.layer, polygon.datatype, tuple(map(tuple, polygon.points.round(3).tolist())))


def stack(slabs: list[tuple[int, int, int, int]]) -> list[tuple[int, int, int, int]]:
    """Join slabs of equal x extent that meet, bottom to top."""
    joined: list[list[int]] = []
    for x0, y0, x1, y1 in sorted(slabs, key=lambda box: (box[0], box[2], box[1])):
        last = joined[-1] if joined else None
        if last and last[0] == x0 and last[2] == x1 and last[3] == y0:
            last[3] = y1
        else:
            joined.append([x0, y0, x1, y1])
    return [tuple(box) for box in sorted(joined, key=lambda box: (box[1], box[0]))]


def read_gds(path, cell_name: str, rules: RuleTable, template: str,
             lef_shapes: dict[str, list[tuple[str, int, int, int, int]]] | None = None) -> Cell:
    """One cell of a GDS file, flattened, as rectangles and labels of the rule table's and the kit's layers.

    lef_shapes, the port rectangles of the cell's LEF by port, give unlabelled pin squares their port.
    """
    return Reader(Path(path), cell_name, rules, lef_shapes).read(template)
