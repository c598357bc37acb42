# LEF abstracts

from __future__ import annotations

from pathlib import Path

import klayout.db as db

from .files import write_whole
from .geometry import Cell, Rect
from .rules import RuleError, RuleTable

METALS = ("li1", "met1", "met2")
DIRECTIONS = {"input": "INPUT", "output": "OUTPUT"}
USES = {"power": "POWER", "ground": "GROUND", "clock": "CLOCK"}
SUPPLIES = ("power", "ground")
KIT_SITES = ("unithd", "unithddbl")


class LefError(ValueError):
    pass


def _um(value: int) -> str:
    return f"{value / 1000:.3f}".rstrip("0").rstrip(".") if value % 1000 else str(value // 1000)


def _rect(rect) -> str:
    return f"RECT {_um(rect.x0)} {_um(rect.y0)} {_um(rect.x1)} {_um(rect.y1)} ;"


def _area(value: int) -> str:
    return f"{value / 1_000_000:.6f}"


def _corners(rect: Rect) -> str:
    return f"({rect.x0 / 1000:g}, {rect.y0 / 1000:g}) ({rect.x1 / 1000:g}, {rect.y1 / 1000:g})"


def _region(rects) -> db.Region:
    shapes = db.Region()
    for rect in rects:
        shapes.insert(db.Box(rect.x0, rect.y0, rect.x1, rect.y1))
    return shapes.merged()


def _boxes(shapes: db.Region, layer: str) -> list[Rect]:
    found = []
    for polygon in shapes.merged().decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
        if not polygon.is_box():
            raise LefError(f"{layer} shape {polygon} is not Manhattan")
        box = polygon.bbox()
        found.append(Rect(layer, box.left, box.bottom, box.right, box.top))
    return found


def pin_shapes(cell: Cell) -> dict[str, dict[str, list[Rect]]]:
    """Pin-purpose shapes under each pin label, grown through touching shapes, by port and LEF layer."""
    found: dict[str, dict[str, list[Rect]]] = {}
    owner: dict[Rect, str] = {}
    for label in cell.labels:
        if not label.pin:
            continue
        where = f"cell {cell.name}, pin {label.text}"
        if not label.layer.endswith("_label"):
            raise LefError(f"{where}: label layer {label.layer} has no pin purpose")
        layer = label.layer.removesuffix("_label")
        candidates = cell.on(f"{layer}_pin")
        shapes = [rect for rect in candidates if rect.contains(label.x, label.y)]
        if not shapes:
            raise LefError(f"{where}: no {layer}_pin shape under the label at "
                           f"({label.x / 1000:g}, {label.y / 1000:g})")

        # grow through touching pin shapes
        grown = True
        while grown:
            more = [rect for rect in candidates
                    if rect not in shapes and any(rect.touches(shape) for shape in shapes)]
            shapes += more
            grown = bool(more)

        for rect in shapes:
            other = owner.setdefault(rect, label.text)
            if other != label.text:
                raise LefError(f"cell {cell.name}: {rect.layer} shape {_corners(rect)} "
                               f"is under pins {other} and {label.text}")
        found.setdefault(label.text, {}).setdefault(layer, [])
        found[label.text][layer] += [rect for rect in shapes if rect not in found[label.text][layer]]

    # Take a pin square with no label of its own into the port that the reader gave it,
    # and refuse any other.
    ports = {port.name for port in cell.ports}
    for rect in cell.rects:
        if not rect.layer.endswith("_pin") or rect in owner:
            continue
        if rect.net not in ports:
            raise LefError(f"cell {cell.name}: {rect.layer} shape {_corners(rect)} has no pin label")
        layer = rect.layer.removesuffix("_pin")
        shapes = found.setdefault(rect.net, {}).setdefault(layer, [])
        if rect not in shapes:
            shapes.append(rect)
    return found


def antenna_areas(cell: Cell, net: str) -> tuple[int, int]:
    """Gate area and source/drain diffusion area of a net, in nm2."""
    diff = _region(cell.on("diff"))
    gates = _region(rect for rect in cell.on("poly") if rect.net == net) & diff

    # keep the islands that a contact of the net lands on
    islands = diff - _region(cell.on("poly"))
    contacts = _region(rect for rect in cell.on("licon") if rect.net == net)
    drains = islands.overlapping(contacts)
    return gates.area(), drains.area()


def antenna_lines(cell: Cell, port) -> list[str]:
    if port.use in SUPPLIES:
        return []
    gate, drain = antenna_areas(cell, port.name)
    where = f"cell {cell.name}, pin {port.name}"
    # An antenna diode's input reaches diffusion alone, which is what it must report.
    if port.direction == "input" and not gate and not drain:
        raise LefError(f"{where}: input drives no gate and reaches no diffusion, so it has no antenna area")
    if port.direction == "output" and not drain:
        raise LefError(f"{where}: output reaches no diffusion, so it has no ANTENNADIFFAREA")
    lines = []
    if gate:
        lines.append(f"    ANTENNAGATEAREA {_area(gate)} ;")
    if drain:
        lines.append(f"    ANTENNADIFFAREA {_area(drain)} ;")
    return lines


def macro_class(cell: Cell) -> str:
    # A cell of supply ports and taps alone is a well tap, as the kit's tapvpwrvgnd_1 is.
    if cell.on("tap") and all(port.use in SUPPLIES for port in cell.ports):
        return "CORE WELLTAP"
    return "CORE"


def lef_text(cell: Cell) -> str:
    template = cell.rules.template(cell.template)
    lines = [
        "# Generated by knurlcell from the layout (make lef). Do not edit.",
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        f"MACRO {cell.name}",
        f"  CLASS {macro_class(cell)} ;",
        f"  FOREIGN {cell.name} ;",
        "  ORIGIN 0 0 ;",
        f"  SIZE {_um(cell.width)} BY {_um(cell.height)} ;",
        "  SYMMETRY X Y R90 ;",
        f"  SITE {template.word('site')} ;",
    ]

    # write pins from their labelled shapes
    pins = pin_shapes(cell)
    for name in pins:
        if name not in {port.name for port in cell.ports}:
            raise LefError(f"cell {cell.name}: pin label {name} is not a port")
    for port in cell.ports:
        if port.name not in pins:
            raise LefError(f"cell {cell.name}, pin {port.name}: no labelled pin shape")
        lines += [f"  PIN {port.name}",
                  f"    DIRECTION {DIRECTIONS.get(port.direction, 'INOUT')} ;",
                  f"    USE {USES.get(port.use, 'SIGNAL')} ;"]
        if port.use in SUPPLIES and "met1" in pins[port.name]:
            lines.append("    SHAPE ABUTMENT ;")
        lines += antenna_lines(cell, port)
        lines.append("    PORT")
        for layer, shapes in pins[port.name].items():
            lines.append(f"      LAYER {layer} ;")
            for rect in sorted(shapes, key=lambda r: (r.x0, r.y0, r.x1, r.y1)):
                lines.append(f"        {_rect(rect)}")
        lines += ["    END", f"  END {port.name}"]

    # Write the remaining metal as OBS, cut back from the pin shapes so that no obstruction
    # covers a pin on its own layer.
    lines.append("  OBS")
    for layer in METALS:
        ported = _region(rect for shapes in pins.values() for rect in shapes.get(layer, []))
        shapes = set()
        for rect in cell.on(layer):
            piece = _region([rect])
            if (piece & ported).is_empty():
                shapes.add((rect.x0, rect.y0, rect.x1, rect.y1))
            else:
                shapes.update((box.x0, box.y0, box.x1, box.y1) for box in _boxes(piece - ported, layer))
        if not shapes:
            continue
        lines.append(f"    LAYER {layer} ;")
        for x0, y0, x1, y1 in sorted(shapes):
            lines.append(f"      {_rect(Rect(layer, x0, y0, x1, y1))}")
    lines += ["  END", f"END {cell.name}", "END LIBRARY", ""]
    return "\n".join(lines)


def write_lef(cell: Cell, path: str | Path) -> Path:
    text = lef_text(cell)
    return write_whole(path, lambda partial: partial.write_text(text))


def site_lef_text(rules: RuleTable, template_name: str) -> str:
    try:
        template = rules.template(template_name)
        site = template.word("site")
        size = f"{_um(template['site_width'])} BY {_um(template['height'])}"
    except RuleError as error:
        reason = str(error).removeprefix(f"{rules.path}: ")
        raise LefError(f"{rules.path}: no site for template {template_name}: {reason}") from None

    # The kit's technology LEF already defines its sites, and a second SITE of one name
    # would be read over it.
    if site in KIT_SITES:
        raise LefError(f"{rules.path}: template {template_name} uses the kit's site {site}, "
                       "which the kit's technology LEF defines")
    lines = [
        "# Generated by knurlcell from the rule table (make lef). Do not edit.",
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        f"SITE {site}",
        "  CLASS CORE ;",
        "  SYMMETRY Y ;",
        f"  SIZE {size} ;",
        f"END {site}",
        "END LIBRARY",
        "",
    ]
    return "\n".join(lines)


def write_site_lef(rules: RuleTable, template_name: str, path: str | Path) -> Path:
    text = site_lef_text(rules, template_name)
    return write_whole(path, lambda partial: partial.write_text(text))
