# Retargeter test cases

import argparse
import datetime
import sys
from dataclasses import replace
from pathlib import Path

import gdstk

# import the package from this checkout even when it is not installed
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from knurlcell.gds import to_library  # noqa: E402
from knurlcell.geometry import Cell, Port  # noqa: E402
from knurlcell.lef import write_lef  # noqa: E402
from knurlcell.rules import RuleTable  # noqa: E402
from knurlcell.trace import trace  # noqa: E402

STAMP = datetime.datetime(2024, 1, 1)
SITE = 460
HEIGHT = 2720

# li1 pairs of the gap cells: one side by side in x, one stacked in the n row
GAP_SIDE = (300, 1300, 470, 1700)
GAP_STACK = (1000, 300, 1170, 470)

# chain stacked up from the VGND rail in the n row, nm
CHAIN = {
    "first": (400, 270, 570, 440),
    "second": (400, 620, 570, 790),
    "third": (400, 965, 570, 1295),
    "licon": (400, 1045, 570, 1215),
    "poly": (350, 965, 620, 1295),
}
CHAIN_DIFF = (1100, 235, 1500, 1300)

# twin nets: an outer and an inner strip joined by a bar, drawn on the left and mirrored
TWIN_WIDTH = 6 * SITE
TWIN_OUTER = (300, 1200, 470, 1900)
TWIN_BAR = (300, 1200, 1150, 1370)
TWIN_INNER = (980, 1200, 1150, 1900)
TWIN_EXTRA = (640, 1620, 810, 1900)

# kit outline, name text and a poly.short marker over a lone poly strip
MARKER_LAYER = "poly.short 66/15"
MARKED_POLY = (385, 1100, 535, 1600)
MARKER = (345, 1040, 595, 1630)

# a second li1_pin square on the A strip of the inverter, apart from the labelled one
PIN_STRIP = (1525, 700, 1695, 1525)
PIN_LABELLED = (1525, 1195, 1695, 1525)
PIN_SPARE = (1525, 700, 1695, 870)

# two series nfets in the n row and the unlabelled node between them
SERIES_DIFF = (565, 235, 1735, 655)
SERIES_GATES = ((845, 105, 995, 785), (1305, 105, 1455, 785))
SERIES_NODE = (1065, 335, 1235, 505)
SERIES_STRAP = (1065, 255, 1235, 585)


def mirror(box, width=TWIN_WIDTH):
    x0, y0, x1, y1 = box
    return (width - x1, y0, width - x0, y1)


def frame(rules: RuleTable, name: str, sites: int, outline: str = "prboundary") -> Cell:
    """Outline, areaid.sc and both rails, drawn as the generator draws them."""
    template = rules.template("drp272")
    width = sites * SITE
    cell = Cell(name, rules, "drp272", width=width, height=HEIGHT)
    cell.add(outline, 0, 0, width, HEIGHT)
    cell.add("areaid_sc", 0, 0, width, HEIGHT)
    met1, li1, mcon = template["rail_met1_width"] // 2, template["rail_li1_width"] // 2, rules.rule("mcon_size") // 2
    for net, centre in (("VGND", 0), ("VPWR", HEIGHT)):
        cell.add("met1", 0, centre - met1, width, centre + met1)
        cell.add("li1", 0, centre - li1, width, centre + li1)
        for column in range(sites):
            middle = column * SITE + SITE // 2
            cell.add("mcon", middle - mcon, centre - mcon, middle + mcon, centre + mcon)
        cell.add("met1_pin", 0, centre - met1, width, centre + met1)
        cell.label("met1_label", SITE // 2, centre, net, pin=True)
    cell.ports = [Port("VPWR", "inout", "power"), Port("VGND", "inout", "ground")]
    return cell


def gap_cell(rules: RuleTable, name: str, gap: int) -> Cell:
    # mark the top of the n row with an n diffusion
    cell = frame(rules, name, 5)
    cell.add("diff", 1500, 235, 1900, 1000)

    # draw one pair side by side, one stacked in the n row
    x0, y0, x1, y1 = GAP_SIDE
    cell.add("li1", x0, y0, x1, y1)
    cell.add("li1", x1 + gap, y0, x1 + gap + (x1 - x0), y1)
    x0, y0, x1, y1 = GAP_STACK
    cell.add("li1", x0, y0, x1, y1)
    cell.add("li1", x0, y1 + gap, x1, y1 + gap + (y1 - y0))
    return cell


def chain_cell(rules: RuleTable) -> Cell:
    cell = frame(rules, "RT_CHAIN", 4)
    cell.add("diff", *CHAIN_DIFF)
    for name in ("first", "second", "third", "licon", "poly"):
        cell.add("li1" if name in ("first", "second", "third") else name, *CHAIN[name])
    return cell


def cycle_cell(rules: RuleTable) -> Cell:
    """Contacted n and p diffusion with an li1 bar between their straps."""
    cell = frame(rules, "RT_CYCLE", 2)
    for bottom in (235, 2065):
        cell.add("diff", 200, bottom, 720, bottom + 420)
    cell.add("licon", 375, 335, 545, 505)
    cell.add("li1", 375, 255, 545, 585)
    cell.add("licon", 375, 2215, 545, 2385)
    cell.add("li1", 375, 2135, 545, 2465)
    cell.add("li1", 375, 1275, 545, 1445)
    return cell


def twin_cell(rules: RuleTable, name: str, extra: str | None) -> Cell:
    """Y_T drawn as a U on the left, Y_F as its mirror image, and an extra li1 strip in one U."""
    cell = frame(rules, name, TWIN_WIDTH // SITE)
    for net, place in (("Y_T", lambda box: box), ("Y_F", mirror)):
        for box in (TWIN_OUTER, TWIN_BAR, TWIN_INNER):
            cell.add("li1", *place(box))
        x0, y0, _, y1 = place(TWIN_BAR)
        cell.label("li1_label", x0 + 85, (y0 + y1) // 2, net)
    if extra == "T":
        cell.add("li1", *TWIN_EXTRA)
    elif extra == "F":
        cell.add("li1", *mirror(TWIN_EXTRA))
    return cell


def stretch_cell(rules: RuleTable, name: str = "RT_STRETCH") -> Cell:
    """An inverter with shapes in the n row, the p row and between them, its pins on tracks."""
    cell = frame(rules, name, 5)
    width = cell.width

    # draw wells, implants and the npc band
    cell.add("nwell", -190, 1305, width + 190, 2910)
    cell.add("nsdm", 0, -190, width, 1015)
    cell.add("psdm", 0, 1355, width, 2910)
    cell.add("npc", 0, 1175, width, 1545)

    # draw diffusion, gate and diffusion contacts
    cell.add("diff", 565, 235, 1275, 655)
    cell.add("diff", 565, 2065, 1275, 2485)
    cell.add("poly", 845, 105, 995, 2615)

    # Put the strap contacts at licon.5c from the diffusion ends and the output contacts
    # where their strip keeps li.3 from the rails, so that both rows are drawn packed.
    cell.add("licon", 605, 295, 775, 465)
    cell.add("licon", 1065, 335, 1235, 505)
    cell.add("licon", 605, 2255, 775, 2425)
    cell.add("licon", 1065, 2215, 1235, 2385)

    # draw rail straps, output strip and gate contact
    cell.add("li1", 605, 0, 775, 545)
    cell.add("li1", 605, 2175, 775, HEIGHT)
    cell.add("li1", 1065, 255, 1235, 2465)
    cell.add("poly", 845, 1195, 1745, 1525)
    cell.add("licon", 1525, 1275, 1695, 1445)
    cell.add("li1", 1525, 1195, 1695, 1525)

    # land met1 on the output and add a spare li1 bar
    cell.add("mcon", 1065, 1650, 1235, 1820)
    cell.add("met1", 1035, 1590, 1265, 1880)
    cell.add("li1", 1525, 700, 1695, 1000)

    # mark the pins, each centred on a vertical track
    cell.add("li1_pin", 1525, 1195, 1695, 1525)
    cell.label("li1_label", 1610, 1360, "A", pin=True)
    cell.add("li1_pin", 1065, 255, 1235, 2465)
    cell.label("li1_label", 1150, 1360, "Y", pin=True)
    cell.ports = [Port("A", "input"), Port("Y", "output")] + cell.ports
    return cell


def marked_cell(rules: RuleTable) -> Cell:
    """Drawn as the kit draws: outline on 236/0, the cell name as text, a marker over poly."""
    cell = frame(rules, "RT_MARKED", 3, outline="boundary")
    cell.label("text", 0, 0, "RT_NAME")
    cell.add("poly", *MARKED_POLY)
    cell.add(MARKER_LAYER, *MARKER)
    return cell


def pin_square_cell(rules: RuleTable) -> Cell:
    """The inverter with a longer A strip that carries a second, unlabelled pin square."""
    cell = stretch_cell(rules, "RT_PIN_SQUARES")

    # swap the A strip and the spare bar for one long strip
    cell.rects = [rect for rect in cell.rects if rect.layer != "li1"
                  or (rect.x0, rect.y0, rect.x1, rect.y1) not in (PIN_LABELLED, (1525, 700, 1695, 1000))]
    cell.add("li1", *PIN_STRIP)

    # The square gets its port here, as the reader gives it, so that the source LEF has it.
    cell.add("li1_pin", *PIN_SPARE, net="A")
    return cell


def series_cell(rules: RuleTable) -> Cell:
    """Two nfets in series from VGND to Y, the node between them contacted and strapped but unlabelled."""
    cell = frame(rules, "RT_SERIES", 5)
    width = cell.width
    cell.add("nsdm", 0, -190, width, 1015)
    cell.add("diff", *SERIES_DIFF)
    for gate in SERIES_GATES:
        cell.add("poly", *gate)

    # contact the rail end, the middle node and the output
    cell.add("licon", 605, 295, 775, 465)
    cell.add("li1", 605, 0, 775, 545)
    cell.add("licon", *SERIES_NODE)
    cell.add("li1", *SERIES_STRAP)
    cell.add("licon", 1525, 335, 1695, 505)
    cell.add("li1", 1525, 255, 1695, 1000)
    cell.label("li1_label", 1610, 800, "Y")
    return cell


def plain_cell(rules: RuleTable, name: str) -> Cell:
    cell = frame(rules, name, 2)
    cell.add("li1", 400, 1000, 570, 1300)
    return cell


def build(rules: RuleTable) -> list[tuple[Cell, list]]:
    """Every case as a cell and the raw GDS shapes that break it, if any."""
    def layer(name: str) -> dict:
        number, datatype = rules.layer(name).gds
        return {"layer": number, "datatype": datatype}

    cases = [
        (gap_cell(rules, "RT_GAP_EXACT", 170), []),
        (gap_cell(rules, "RT_GAP_CLOSE", 165), []),
        (chain_cell(rules), []),
        (cycle_cell(rules), []),
        (twin_cell(rules, "RT_TWINS", None), []),
        (twin_cell(rules, "RT_TWINS_T", "T"), []),
        (twin_cell(rules, "RT_TWINS_F", "F"), []),
        (stretch_cell(rules), []),
        (marked_cell(rules), []),
        (pin_square_cell(rules), []),
        (series_cell(rules), []),
    ]

    # break a plain cell in one way each
    cases.append((plain_cell(rules, "RT_OFFGRID"),
                  [gdstk.rectangle((0.402, 0.4), (0.57, 0.7), **layer("li1"))]))
    cases.append((plain_cell(rules, "RT_SLANTED"),
                  [gdstk.Polygon([(0.3, 0.4), (0.7, 0.4), (0.5, 0.8)], **layer("met1"))]))
    cases.append((plain_cell(rules, "RT_UNKNOWN_LAYER"),
                  [gdstk.rectangle((0.3, 0.4), (0.6, 0.7), layer=99, datatype=99)]))
    cases.append((plain_cell(rules, "RT_PIN_UNLABELLED"),
                  [gdstk.rectangle((0.4, 1.0), (0.57, 1.3), **layer("li1_pin"))]))
    cases.append((plain_cell(rules, "RT_THREE_FAULTS"),
                  [gdstk.rectangle((0.402, 0.4), (0.57, 0.7), **layer("li1")),
                   gdstk.rectangle((0.3, 1.6), (0.6, 1.9), layer=99, datatype=99),
                   gdstk.Polygon([(0.3, 2.0), (0.7, 2.0), (0.5, 2.3)], **layer("met1"))]))
    return cases


def write(cell: Cell, extra: list, folder: Path) -> list[Path]:
    """GDS and LEF of one case, as a source library folder lays them out."""
    # Name the nets from the labels, because the LEF antenna areas need them. Shapes on no
    # traced net keep what they were drawn with, which gives a pin square its port.
    traced = trace(cell)
    cell.rects = [replace(rect, net=net if net is not None else rect.net)
                  for rect, net in zip(cell.rects, traced.nets)]
    library = to_library([cell])
    top = library.cells[0]
    for shape in extra:
        top.add(shape)
    gds = folder / "gds" / f"{cell.name}.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(gds, timestamp=STAMP)
    return [gds, write_lef(cell, folder / "lef" / f"{cell.name}.lef")]


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Write the retargeter test cases as a drp272 source library")
    parser.add_argument("out", help="output folder, which gets gds/ and lef/")
    parser.add_argument("--rules", default=None, help="rule table for the layer numbers")
    args = parser.parse_args(argv)
    rules = RuleTable(args.rules) if args.rules else RuleTable()
    folder = Path(args.out)

    # write every case
    for cell, extra in build(rules):
        for path in write(cell, extra, folder):
            print(f"make_retarget_cases: wrote {path.parent.name}/{path.name} ({path.stat().st_size} bytes)",
                  flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
