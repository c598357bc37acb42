# Magic layout view

from __future__ import annotations

from pathlib import Path

import klayout.db as db

from .files import write_whole
from .geometry import Cell
from .lef import macro_class

UNIT = 5                                # nm per .mag unit under magscale 1 2
LABEL_SIZE = 170                        # pin label box, as in the kit's cells

# Paint types in the order Magic writes them
PAINT_ORDER = ["nwell", "pwell", "scnfet", "scpfet", "scpfethvt",
               "ndiff", "pdiff", "ndiffc", "pdiffc", "psubdiff", "nsubdiff",
               "psubdiffcont", "nsubdiffcont", "poly", "polycont",
               "locali", "viali", "metal1", "via1", "metal2"]

# Generated layers, carried as mask hints
MASK_HINTS = {"nsdm": "NSDM", "psdm": "PSDM", "hvtp": "HVTP", "npc": "NPC"}

# Layers with no paint of their own
UNPAINTED = {"prboundary", "boundary", "text", "areaid_sc", "nwell_label", "nwell_pin", "pwell_label", "pwell_pin",
             "li1_label", "li1_pin", "met1_label", "met1_pin"}

DRAWN = {"nwell", "diff", "tap", "poly", "licon", "li1", "mcon", "met1", "via", "met2"}

DIRECTIONS = {"input": "input", "output": "output", "inout": "bidirectional"}


class MagicError(ValueError):
    pass


def region(cell: Cell, layer: str) -> db.Region:
    shapes = db.Region()
    for rect in cell.on(layer):
        shapes.insert(db.Box(rect.x0, rect.y0, rect.x1, rect.y1))
    return shapes.merged()


def boxes(shapes: db.Region) -> list[db.Box]:
    found = []
    for polygon in shapes.merged().decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
        if not polygon.is_box():
            raise MagicError(f"shape {polygon} is not Manhattan")
        found.append(polygon.bbox())
    return sorted(found, key=lambda box: (box.bottom, box.left, box.top, box.right))


def units(value: int, where: str) -> int:
    if value % UNIT:
        raise MagicError(f"{where}: {value} nm is off the {UNIT} nm Magic grid")
    return value // UNIT


def box_units(box: db.Box, where: str) -> str:
    return " ".join(str(units(v, where)) for v in (box.left, box.bottom, box.right, box.top))


def paint(cell: Cell) -> dict[str, db.Region]:
    """Magic paint for each type, as merged regions in nm."""
    # Check layers. The kit's markers and outline have no paint, and the GDS alone carries them.
    unknown = {rect.layer for rect in cell.rects if cell.rules.carried(rect.layer) is None} \
        - DRAWN - UNPAINTED - set(MASK_HINTS)
    if unknown:
        raise MagicError(f"cell {cell.name}: no Magic paint for layers {', '.join(sorted(unknown))}")

    # read drawn layers
    nwell = region(cell, "nwell")
    diff = region(cell, "diff")
    tap = region(cell, "tap")
    poly = region(cell, "poly")
    licon = region(cell, "licon")
    nsdm = region(cell, "nsdm")
    psdm = region(cell, "psdm")
    hvtp = region(cell, "hvtp")

    # mark p+ areas
    ptype = psdm | (nwell - nsdm)

    # split gates by type
    gate = poly & diff
    pgate = gate & ptype
    result = {
        "scnfet": gate - ptype,
        "scpfethvt": pgate & hvtp,
        "scpfet": pgate - hvtp,
    }

    # sort contacts by layer under cut
    diff_contact = (licon & diff) - gate
    tap_contact = licon & tap
    poly_contact = (licon & poly) - diff - tap
    stray = licon - diff_contact - tap_contact - poly_contact
    if not stray.is_empty():
        box = stray.bbox()
        raise MagicError(f"cell {cell.name}: licon at ({box.left / 1000:g}, {box.bottom / 1000:g}) "
                         f"lies on no diff, tap or poly, or on a gate")
    result["pdiffc"] = diff_contact & ptype
    result["ndiffc"] = diff_contact - ptype
    result["psubdiffcont"] = tap_contact & ptype
    result["nsubdiffcont"] = tap_contact - ptype
    result["polycont"] = poly_contact

    # cut source, drain and tap
    rest = diff - gate - diff_contact
    result["pdiff"] = rest & ptype
    result["ndiff"] = rest - ptype
    rest = tap - tap_contact
    result["psubdiff"] = rest & ptype
    result["nsubdiff"] = rest - ptype
    result["poly"] = poly - gate - poly_contact

    # cut wiring around contacts
    viali = region(cell, "mcon")

    # Grow each via cut to its met1 landing, because Magic draws via1 as the landing
    # and writes the 0.15 cut from it.
    via1 = region(cell, "via").sized(cell.rules.rule("m1_enclose_via"))
    result["viali"] = viali
    result["via1"] = via1
    result["locali"] = region(cell, "li1") - viali - licon
    result["metal1"] = region(cell, "met1") - viali - via1
    result["metal2"] = region(cell, "met2") - via1

    # Draw pwell over the n implant inside the cell outline and under the VNB pin, as the
    # kit's cells do, so that the n devices take VNB as their body, and over a p tap's
    # implant below the nwell, so that the tap sits in the well it ties.
    outline = db.Region(db.Box(0, 0, cell.width, cell.height))
    result["nwell"] = nwell
    result["pwell"] = ((nsdm & outline) - nwell) | region(cell, "pwell_pin") | ((psdm & outline) - nwell)
    return result


def slide(centre: int, low: int, high: int) -> tuple[int, int]:
    if high - low <= LABEL_SIZE:
        return low, high
    start = min(max(centre - LABEL_SIZE // 2, low), high - LABEL_SIZE)
    return start, start + LABEL_SIZE


def pin_box(cell: Cell, label) -> db.Box:
    """A label-sized box at the label, moved inside the pin shape under it."""
    half = LABEL_SIZE // 2
    pin_layer = label.layer.replace("_label", "_pin")
    for rect in cell.on(pin_layer):
        if rect.contains(label.x, label.y):
            x0, x1 = slide(label.x, rect.x0, rect.x1)
            y0, y1 = slide(label.y, rect.y0, rect.y1)
            return db.Box(x0, y0, x1, y1)
    return db.Box(label.x - half, label.y - half, label.x + half, label.y + half)


def label_lines(cell: Cell) -> list[str]:
    lines = []
    numbers = {port.name: index + 1 for index, port in enumerate(cell.ports)}
    ports = {port.name: port for port in cell.ports}
    pins = [label for label in cell.labels if label.pin]
    named = {label.text for label in pins}
    missing = [name for name in numbers if name not in named]
    if missing:
        raise MagicError(f"cell {cell.name}: ports without a pin label: {', '.join(missing)}")

    # write pins in port order
    for label in sorted(pins, key=lambda label: numbers.get(label.text, len(numbers) + 1)):
        if label.text not in ports:
            raise MagicError(f"cell {cell.name}: pin label {label.text} is not a port")
        port = ports[label.text]
        kind = cell.rules.layer(label.layer).magic
        where = f"cell {cell.name}, pin {label.text}"
        direction = DIRECTIONS.get(port.direction)
        if direction is None:
            raise MagicError(f"{where}: unknown direction {port.direction!r}")
        lines.append(f"flabel {kind} s {box_units(pin_box(cell, label), where)} 0 FreeSans 200 0 0 0 {label.text}")
        lines.append(f"port {numbers[label.text]} nsew {port.use} {direction}")

    # write internal net names
    for label in cell.labels:
        if label.pin or not label.layer.endswith("_label"):
            continue
        kind = cell.rules.layer(label.layer).magic
        where = f"cell {cell.name}, label {label.text}"
        x, y = units(label.x, where), units(label.y, where)
        lines.append(f"rlabel {kind} s {x} {y} {x} {y} 0 {label.text}")
    return lines


def property_lines(cell: Cell) -> list[str]:
    where = f"cell {cell.name}"
    template = cell.rules.template(cell.template)
    lines = [f"string FIXED_BBOX 0 0 {units(cell.width, where)} {units(cell.height, where)}",
             f"string LEFclass {macro_class(cell)}",
             f"string LEFsite {template.word('site')}",
             "string LEFsymmetry X Y"]
    for layer, hint in MASK_HINTS.items():
        shapes = boxes(region(cell, layer))
        if shapes:
            values = " ".join(box_units(box, f"{where}, {layer}") for box in shapes)
            lines.append(f"string MASKHINTS_{hint} {values}")

    # Magic writes areaid.sc only over cells that hold transistors, so a tap cell carries it as a hint.
    if cell.on("areaid_sc") and not cell.on("poly"):
        values = " ".join(box_units(box, f"{where}, areaid_sc") for box in boxes(region(cell, "areaid_sc")))
        lines.append(f"string MASKHINTS_STDCELL {values}")
    return lines


def mag_text(cell: Cell) -> str:
    lines = ["magic", "tech sky130A", "magscale 1 2", "timestamp 0"]
    types = paint(cell)
    for kind in PAINT_ORDER:
        shapes = boxes(types[kind])
        if not shapes:
            continue
        lines.append(f"<< {kind} >>")
        lines.extend(f"rect {box_units(box, f'cell {cell.name}, {kind}')}" for box in shapes)
    lines.append("<< labels >>")
    lines.extend(label_lines(cell))
    lines.append("<< properties >>")
    lines.extend(property_lines(cell))
    lines.append("<< end >>")
    return "\n".join(lines) + "\n"


def write_mag(cell: Cell, path: str | Path) -> Path:
    path = Path(path)
    if path.stem != cell.name:
        raise MagicError(f"{path}: Magic names a cell after its file, so it must be {cell.name}.mag")
    text = mag_text(cell)
    return write_whole(path, lambda partial: partial.write_text(text))
