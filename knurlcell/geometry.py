# Geometry core

from __future__ import annotations

from dataclasses import dataclass, field

from .rules import RuleError, RuleTable


class GeometryError(ValueError):
    pass


@dataclass(frozen=True)
class Rect:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int
    net: str | None = None

    @property
    def width(self) -> int:
        return self.x1 - self.x0

    @property
    def height(self) -> int:
        return self.y1 - self.y0

    def contains(self, x: int, y: int) -> bool:
        return self.x0 <= x <= self.x1 and self.y0 <= y <= self.y1

    def touches(self, other: "Rect") -> bool:
        return (self.x0 <= other.x1 and other.x0 <= self.x1
                and self.y0 <= other.y1 and other.y0 <= self.y1)


@dataclass(frozen=True)
class Label:
    layer: str
    x: int
    y: int
    text: str
    pin: bool = False


@dataclass
class Port:
    name: str
    direction: str
    use: str = "signal"


@dataclass
class Cell:
    name: str
    rules: RuleTable
    template: str
    width: int = 0
    height: int = 0
    rects: list[Rect] = field(default_factory=list)
    labels: list[Label] = field(default_factory=list)
    ports: list[Port] = field(default_factory=list)

    def _check(self, layer: str, values: dict[str, int]):
        try:
            self.rules.layer(layer)
        except RuleError as error:
            raise GeometryError(f"cell {self.name}: {error}") from None
        grid = self.rules.grid
        for name, value in values.items():
            if not isinstance(value, int):
                raise GeometryError(f"cell {self.name}, layer {layer}: {name}={value!r} is not whole nm")
            if value % grid:
                raise GeometryError(
                    f"cell {self.name}, layer {layer}: {name}={value} nm "
                    f"({value / 1000:g} um) is off the {grid} nm grid")

    def add(self, layer: str, x0: int, y0: int, x1: int, y1: int, net: str | None = None) -> Rect:
        self._check(layer, {"x0": x0, "y0": y0, "x1": x1, "y1": y1})
        if x1 <= x0 or y1 <= y0:
            raise GeometryError(
                f"cell {self.name}, layer {layer}: empty rectangle "
                f"({x0 / 1000:g}, {y0 / 1000:g}) ({x1 / 1000:g}, {y1 / 1000:g})")
        rect = Rect(layer, x0, y0, x1, y1, net)
        self.rects.append(rect)
        return rect

    def label(self, layer: str, x: int, y: int, text: str, pin: bool = False) -> Label:
        self._check(layer, {"x": x, "y": y})
        label = Label(layer, x, y, text, pin)
        self.labels.append(label)
        return label

    def on(self, layer: str) -> list[Rect]:
        return [rect for rect in self.rects if rect.layer == layer]

    def nets(self) -> set[str]:
        return {rect.net for rect in self.rects if rect.net}

    def bbox(self) -> tuple[int, int, int, int]:
        if not self.rects:
            raise GeometryError(f"cell {self.name}: no shapes")
        return (min(r.x0 for r in self.rects), min(r.y0 for r in self.rects),
                max(r.x1 for r in self.rects), max(r.y1 for r in self.rects))
