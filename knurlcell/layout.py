# GDS cell reader

from __future__ import annotations

from pathlib import Path

import gdstk
import klayout.db as db

from .files import gds_problem
from .geometry import Cell, GeometryError, Label, Rect
from .rules import RuleError, RuleTable



class LayoutError(ValueError):
    pass


def _um(nm: float) -> str:
    return f"{nm / 1000:.6f}".rstrip("0").rstrip(".")


def _point(x: float, y: float) -> str:
    return f"({_um(x)}, {_um(y)}) um"


class Reader:
    def __init__(self, path: Path, cell_name: str, rules: RuleTable):
        self.path = path
        self.cell_name = cell_name
        self.rules = rules
        self.by_gds = {layer.gds: layer.name for layer in rules.layers.values()}

    def fail(self, text: str):
        raise LayoutError(f"{self.path}: cell {self.cell_name}, {text}")

    def named(self, name: str) -> str:
        if name not in self.rules.layers:
            return name
        number, datatype = self.rules.layers[name].gds
        return f"{name} ({number}/{datatype})"

    def layer_name(self, number: int, datatype: int, what: str, x: float, y: float) -> str:
        name = self.by_gds.get((number, datatype))
        if name is None:
            self.fail(f"layer {number}/{datatype}: {what} at {_point(x, y)} is on a layer "
                      f"that the rule table {self.rules.path} does not list")
        return name

    def whole(self, value: float) -> int | None:
        nm = round(value)
        if abs(value - nm) > 1e-6 or nm % self.rules.grid:
            return None
        return nm

    def points(self, polygon, name: str) -> list[tuple[int, int]]:
        found = []
        for x, y in polygon.points:
            nx, ny = self.whole(x), self.whole(y)
            if nx is None or ny is None:
                self.fail(f"layer {name} ({polygon.layer}/{polygon.datatype}): vertex {_point(x, y)} "
                          f"is off the {self.rules.grid} nm grid")
            found.append((nx, ny))
        return found

    def rects(self, polygon) -> tuple[str, list[tuple[int, int, int, int]]]:
        x, y = polygon.points[0]
        name = self.layer_name(polygon.layer, polygon.datatype, "polygon", x, y)
        corners = self.points(polygon, name)

        # reject slanted edges
        for index, (xa, ya) in enumerate(corners):
            xb, yb = corners[(index + 1) % len(corners)]
            if xa != xb and ya != yb:
                self.fail(f"layer {name} ({polygon.layer}/{polygon.datatype}): edge from "
                          f"{_point(xa, ya)} to {_point(xb, yb)} is not Manhattan")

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
                self.fail(f"layer {self.named(name)}: polygon at {_point(*corners[0])} gives a slab "
                          f"{_point(box.left, box.bottom)} to {_point(box.right, box.top)} that is not a rectangle")
            slabs.append((box.left, box.bottom, box.right, box.top))
        if not slabs:
            self.fail(f"layer {self.named(name)}: polygon at {_point(*corners[0])} has no area")
        return name, stack(slabs)

    def read(self, template: str) -> Cell:
        try:
            self.rules.template(template)
        except RuleError as error:
            raise LayoutError(f"{self.path}: cell {self.cell_name}: {error}") from None
        top = self.open_cell()
        cell = Cell(self.cell_name, self.rules, template)

        # read shapes, cutting polygons into rectangles
        pins: list[tuple[str, list[Rect]]] = []
        for polygon in top.get_polygons(apply_repetitions=True, include_paths=True, depth=None):
            name, boxes = self.rects(polygon)
            drawn = []
            for x0, y0, x1, y1 in boxes:
                try:
                    drawn.append(cell.add(name, x0, y0, x1, y1))
                except GeometryError as error:
                    raise LayoutError(f"{self.path}: {error}") from None
            if name.endswith("_pin"):
                pins.append((name, drawn))

        # read labels and mark those on pin shapes
        for text in top.get_labels(apply_repetitions=True, depth=None):
            x, y = text.origin
            name = self.layer_name(text.layer, text.texttype, f"label '{text.text}'", x, y)
            if not name.endswith("_label"):
                self.fail(f"layer {name} ({text.layer}/{text.texttype}): label '{text.text}' at "
                          f"{_point(x, y)} is not on a label layer")
            nx, ny = self.whole(x), self.whole(y)
            if nx is None or ny is None:
                self.fail(f"layer {name} ({text.layer}/{text.texttype}): label '{text.text}' at "
                          f"{_point(x, y)} is off the {self.rules.grid} nm grid")
            base = name.removesuffix("_label")
            pin = any(rect.contains(nx, ny) for rect in cell.on(f"{base}_pin"))
            cell.labels.append(Label(name, nx, ny, text.text, pin))

        # Check pins per drawn polygon, because a cut pin polygon has slabs away from its label.
        for name, drawn in pins:
            base = name.removesuffix("_pin")
            marked = [label for label in cell.labels if label.layer == f"{base}_label"
                      and any(rect.contains(label.x, label.y) for rect in drawn)]
            if not marked:
                first = drawn[0]
                self.fail(f"layer {self.named(name)}: pin shape without a label at "
                          f"{_point(first.x0, first.y0)} to {_point(first.x1, first.y1)}")

        self.frame(cell)
        return cell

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
        bounds = cell.on("prboundary")
        if not bounds:
            self.fail(f"layer {self.named('prboundary')}: no prboundary rectangle, so the cell has no size")
        if len(bounds) > 1:
            places = ", ".join(f"{_point(rect.x0, rect.y0)} to {_point(rect.x1, rect.y1)}" for rect in bounds)
            self.fail(f"layer {self.named('prboundary')}: {len(bounds)} rectangles ({places}), expected one")
        bound = bounds[0]
        if (bound.x0, bound.y0) != (0, 0):
            self.fail(f"layer {self.named('prboundary')}: lower-left corner at {_point(bound.x0, bound.y0)}, "
                      f"expected the origin")
        cell.width, cell.height = bound.x1, bound.y1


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


def read_gds(path, cell_name: str, rules: RuleTable, template: str) -> Cell:
    """One cell of a GDS file, flattened, as rectangles and labels of the rule table's layers."""
    return Reader(Path(path), cell_name, rules).read(template)
