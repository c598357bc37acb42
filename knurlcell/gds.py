# GDS views

from __future__ import annotations

from pathlib import Path

import gdstk

from .files import write_whole
from .geometry import Cell


def to_library(cells: list[Cell]) -> gdstk.Library:
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    for cell in cells:
        top = library.new_cell(cell.name)
        for rect in cell.rects:
            layer, datatype = cell.rules.layer(rect.layer).gds
            top.add(gdstk.rectangle((rect.x0 / 1000, rect.y0 / 1000), (rect.x1 / 1000, rect.y1 / 1000),
                                    layer=layer, datatype=datatype))
        for label in cell.labels:
            layer, texttype = cell.rules.layer(label.layer).gds
            top.add(gdstk.Label(label.text, (label.x / 1000, label.y / 1000),
                                layer=layer, texttype=texttype))
    return library


def write_gds(cell: Cell, path: str | Path) -> Path:
    library = to_library([cell])
    return write_whole(path, lambda partial: library.write_gds(str(partial)))
