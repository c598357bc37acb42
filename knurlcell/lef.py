# LEF abstracts

from __future__ import annotations

from pathlib import Path

from .files import write_whole
from .geometry import Cell

METALS = ("li1", "met1", "met2")
SUPPLY_LAYER = {"VPWR": "met1", "VGND": "met1"}
BODY = {"VPB": "nwell_pin", "VNB": "pwell_pin"}
BODY_LAYER = {"VPB": "nwell", "VNB": "pwell"}


def _um(value: int) -> str:
    return f"{value / 1000:.3f}".rstrip("0").rstrip(".") if value % 1000 else str(value // 1000)


def _rect(rect) -> str:
    return f"RECT {_um(rect.x0)} {_um(rect.y0)} {_um(rect.x1)} {_um(rect.y1)} ;"


def lef_text(cell: Cell) -> str:
    template = cell.rules.template(cell.template)
    lines = [
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        f"MACRO {cell.name}",
        "  CLASS CORE ;",
        f"  FOREIGN {cell.name} ;",
        "  ORIGIN 0 0 ;",
        f"  SIZE {_um(cell.width)} BY {_um(cell.height)} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {template.word('site')} ;",
    ]
    pinned: set[tuple] = set()
    for port in cell.ports:
        direction = {"input": "INPUT", "output": "OUTPUT"}.get(port.direction, "INOUT")
        use = {"power": "POWER", "ground": "GROUND"}.get(port.use, "SIGNAL")
        lines += [f"  PIN {port.name}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if port.name in SUPPLY_LAYER:
            lines.append("    SHAPE ABUTMENT ;")
        lines += ["    PORT"]
        if port.name in BODY:
            shapes = [r for r in cell.rects if r.layer == BODY[port.name]]
            layers = {BODY_LAYER[port.name]: shapes}
        elif port.name in SUPPLY_LAYER:
            layer = SUPPLY_LAYER[port.name]
            layers = {layer: [r for r in cell.rects if r.layer == layer and r.net == port.name]}
        else:
            layers = {layer: [r for r in cell.rects if r.layer == layer and r.net == port.name]
                      for layer in METALS}
        for layer, shapes in layers.items():
            if not shapes:
                continue
            lines.append(f"      LAYER {layer} ;")
            for rect in sorted(shapes, key=lambda r: (r.x0, r.y0, r.x1, r.y1)):
                lines.append(f"        {_rect(rect)}")
                pinned.add(rect)
        lines += ["    END", f"  END {port.name}"]

    # everything else on the routing layers is an obstruction
    lines.append("  OBS")
    for layer in METALS:
        shapes = [r for r in cell.rects if r.layer == layer and r not in pinned]
        if not shapes:
            continue
        lines.append(f"    LAYER {layer} ;")
        for rect in sorted(shapes, key=lambda r: (r.x0, r.y0, r.x1, r.y1)):
            lines.append(f"      {_rect(rect)}")
    lines += ["  END", f"END {cell.name}", "END LIBRARY", ""]
    return "\n".join(lines)


def write_lef(cell: Cell, path: str | Path) -> Path:
    text = lef_text(cell)
    return write_whole(path, lambda partial: partial.write_text(text))
