# GDS views

from __future__ import annotations

from pathlib import Path

import gdstk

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
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    # Write beside and rename, so a failed run leaves no half file
    partial = path.with_suffix(path.suffix + ".part")
    to_library([cell]).write_gds(str(partial))
    partial.replace(path)
    return path
