# GDS reader and tracer test cases

import argparse
import datetime
import math
import random
import sys
from pathlib import Path

import gdstk

# import the package from this checkout even when it is not installed
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from knurlcell.rules import RuleTable  # noqa: E402

SEED = 333
STAMP = datetime.datetime(2024, 1, 1)

# one transistor and its contacts in um, with the gate running up through the diffusion
DIFF = (0.2, 0.3, 1.18, 0.72)
POLY = (0.615, 0.17, 0.765, 0.85)
PAD = (0.5, 0.85, 0.88, 1.2)
CONTACTS = {"left": (0.27, 0.43, 0.44, 0.6), "right": (0.94, 0.43, 1.11, 0.6), "gate": (0.605, 0.94, 0.775, 1.11)}
STRIPS = {"left": (0.27, 0.35, 0.44, 0.68), "right": (0.94, 0.35, 1.11, 0.68), "gate": (0.605, 0.9, 0.775, 1.15)}
MARKS = {"left": (0.355, 0.515), "right": (1.025, 0.515), "gate": (0.69, 1.025)}
WIDTH, HEIGHT = 1.38, 2.72


class Case:
    def __init__(self, rules: RuleTable, name: str, precision: float = 1e-9):
        self.rules = rules
        self.library = gdstk.Library(unit=1e-6, precision=precision)
        self.top = self.library.new_cell(name.upper())
        self.name = name

    def box(self, layer: str, x0, y0, x1, y1, cell=None):
        number, datatype = self.rules.layer(layer).gds
        (cell or self.top).add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))

    def shape(self, layer: str, points, cell=None):
        number, datatype = self.rules.layer(layer).gds
        (cell or self.top).add(gdstk.Polygon(points, layer=number, datatype=datatype))

    def text(self, layer: str, text: str, x, y, cell=None):
        number, texttype = self.rules.layer(layer).gds
        (cell or self.top).add(gdstk.Label(text, (x, y), layer=number, texttype=texttype))

    def frame(self, width=WIDTH, height=HEIGHT, x=0.0, outline="prboundary"):
        self.box(outline, x, 0, x + width, height)
        self.box("areaid_sc", x, 0, x + width, height)

    def fet(self, kind="nfet", w=0.42, hvt=False, nets=("VGND", "A", "Y"), cell=None):
        """A transistor of width w with a contact and a labelled li1 strip on each terminal."""
        x0, y0, x1, _ = DIFF
        self.box("diff", x0, y0, x1, round(y0 + w, 4), cell)
        self.box("poly", *POLY, cell)
        self.box("poly", *PAD, cell)
        for place in CONTACTS:
            self.box("licon", *CONTACTS[place], cell)
            self.box("li1", *STRIPS[place], cell)
        for place, net in zip(("left", "gate", "right"), nets):
            if net:
                self.text("li1_label", net, *MARKS[place], cell)
        if kind == "nfet":
            self.box("nsdm", 0, 0, WIDTH, 1.0, cell)
        else:
            self.box("nwell", 0, 0, WIDTH, 1.3, cell)
            self.box("psdm", 0, 0, WIDTH, 1.0, cell)
        if hvt:
            self.box("hvtp", 0, 0, WIDTH, 1.0, cell)

    def write(self, folder: Path) -> Path:
        path = folder / f"{self.name}.gds"
        self.library.write_gds(path, timestamp=STAMP)
        return path


def labelled_pin(drawn: Case, net: str, x0, x1):
    """An li1 strip from 0.2 to 1.0 um with a labelled pin square on its lower part."""
    drawn.box("li1", x0, 0.2, x1, 1.0)
    drawn.box("li1_pin", x0, 0.2, x1, 0.5)
    drawn.text("li1_label", net, round(x0 + 0.085, 3), 0.35)


def build(rules: RuleTable) -> tuple[list[Case], dict[str, bytes]]:
    cases = []

    def case(name: str, precision: float = 1e-9) -> Case:
        cases.append(Case(rules, name, precision))
        return cases[-1]

    # draw one cell of every shape kind the reader handles
    good = case("layout_good")
    good.frame(width=2.76)
    good.box("li1", 0.2, 0.2, 0.37, 1.0)
    good.box("li1", 0.2, 0.8, 0.9, 0.97)
    good.box("li1_pin", 0.2, 0.2, 0.37, 1.0)
    good.text("li1_label", "A", 0.285, 0.5)
    good.text("li1_label", "NODE", 0.6, 0.885)
    good.shape("met1", [(1.0, 0.2), (1.6, 0.2), (1.6, 0.5), (1.3, 0.5), (1.3, 1.4), (1.0, 1.4)])
    good.shape("met2", [(1.8, 0.2), (2.6, 0.2), (2.6, 1.2), (2.4, 1.2), (2.4, 0.5),
                        (2.0, 0.5), (2.0, 1.2), (1.8, 1.2), (1.8, 0.7)])
    number, datatype = rules.layer("li1").gds
    good.top.add(gdstk.FlexPath([(0.2, 2.0), (2.2, 2.0)], 0.14, layer=number, datatype=datatype))
    good.box("met1_pin", 0.0, 2.48, 2.76, 2.96)
    good.text("met1_label", "VPWR", 0.23, 2.72)
    good.box("nwell_pin", 0.145, 2.635, 0.315, 2.805)
    good.text("nwell_label", "VPB", 0.23, 2.72)
    leaf = good.library.new_cell("LAYOUT_LEAF")
    good.box("poly", 0.0, 0.0, 0.15, 0.5, cell=leaf)
    good.top.add(gdstk.Reference(leaf, origin=(2.0, 1.5), rotation=math.pi / 2))

    # break one rule of the reader in each case
    offgrid = case("layout_offgrid")
    offgrid.frame()
    offgrid.box("li1", 0.102, 0.2, 0.5, 0.6)
    finer = case("layout_offgrid_fine", precision=1e-10)
    finer.frame()
    finer.box("li1", 0.2, 0.2, 0.5, 0.6005)
    slanted = case("layout_slanted")
    slanted.frame()
    slanted.shape("met1", [(0.2, 0.2), (0.8, 0.2), (0.5, 0.9)])
    unknown = case("layout_unknown_layer")
    unknown.frame()
    unknown.top.add(gdstk.rectangle((0.3, 0.4), (0.6, 0.8), layer=99, datatype=99))
    label_unknown = case("layout_label_unknown")
    label_unknown.frame()
    label_unknown.top.add(gdstk.Label("A", (0.3, 0.4), layer=99, texttype=99))
    label_offgrid = case("layout_label_offgrid")
    label_offgrid.frame()
    label_offgrid.box("li1", 0.2, 0.2, 0.37, 1.0)
    label_offgrid.text("li1_label", "A", 0.284, 0.5)
    bare_pin = case("layout_pin_unlabelled")
    bare_pin.frame()
    bare_pin.box("li1", 0.2, 0.2, 0.37, 1.0)
    bare_pin.box("li1_pin", 0.2, 0.2, 0.37, 1.0)
    bare_pin.text("met1_label", "A", 0.285, 0.5)
    no_frame = case("layout_no_boundary")
    no_frame.box("li1", 0.2, 0.2, 0.37, 1.0)
    offset = case("layout_boundary_offset")
    offset.frame(x=0.46)
    two = case("layout_two_boundaries")
    two.frame()
    two.box("prboundary", 0, 0, 0.46, HEIGHT)

    # break three rules in one cell
    many = case("layout_many_problems")
    many.frame()
    many.top.add(gdstk.rectangle((0.3, 0.4), (0.6, 0.8), layer=99, datatype=99))
    many.box("li1", 0.102, 1.2, 0.5, 1.6)
    many.box("li1", 0.8, 1.5, 0.97, 2.0)
    many.box("li1_pin", 0.8, 1.5, 0.97, 2.0)

    # draw the outline on either layer, or on both
    for name, outline in (("layout_outline_magic", "prboundary"), ("layout_outline_kit", "boundary")):
        single = case(name)
        single.frame(outline=outline)
        single.box("li1", 0.2, 0.2, 0.37, 1.0)
    nested = case("layout_outline_nested")
    nested.frame(width=2.76, outline="boundary")
    part = nested.library.new_cell("LAYOUT_OUTLINE_PART")
    nested.box("boundary", 0, 0, WIDTH, HEIGHT, cell=part)
    nested.top.add(gdstk.Reference(part, origin=(WIDTH, 0)))
    both = case("layout_outline_both")
    both.frame()
    both.box("boundary", 0, 0, WIDTH, HEIGHT)
    wider_kit = case("layout_outline_wider_kit")
    wider_kit.frame()
    wider_kit.box("boundary", 0, 0, 1.84, HEIGHT)
    wider_magic = case("layout_outline_wider_magic")
    wider_magic.frame(width=1.84)
    wider_magic.box("boundary", 0, 0, WIDTH, HEIGHT)

    # carry text and markers that name no net
    label_drawing = case("layout_label_drawing")
    label_drawing.frame()
    label_drawing.box("li1", 0.2, 0.2, 0.37, 1.0)
    label_drawing.text("li1", "A", 0.285, 0.5)
    carried = case("layout_carried")
    carried.frame()
    carried.text("text", "LAYOUT_CARRIED", 0, 0)
    carried.box("poly", 0.6, 1.2, 0.75, 1.6)
    carried.box("poly.short 66/15", 0.6, 1.3, 0.75, 1.5)

    # Give pin squares without a label their port. In each pair the li1 strips that join
    # the pins meet edge to edge in the first case and stand one grid step apart in the second.
    for suffix, gap in (("", 0.0), ("_gap", 0.005)):
        by_label = case(f"layout_pin_by_label{suffix}")
        by_label.frame()
        labelled_pin(by_label, "A", 0.2, 0.37)
        by_label.box("li1", 0.37 + gap, 0.8, 0.9, 0.97)
        by_label.box("li1_pin", 0.7, 0.8, 0.9, 0.97)
        two_labels = case(f"layout_pin_two_labels{suffix}")
        two_labels.frame()
        labelled_pin(two_labels, "A", 0.2, 0.37)
        two_labels.box("li1", 0.37, 0.8, 0.9, 0.97)
        two_labels.box("li1_pin", 0.7, 0.8, 0.9, 0.97)
        labelled_pin(two_labels, "B", 0.9 + gap, 1.07)
    bent = case("layout_pin_bent")
    bent.frame()
    labelled_pin(bent, "A", 0.2, 0.37)
    bent.box("li1", 0.37, 0.8, 0.9, 0.97)
    bent.box("li1", 0.73, 0.97, 0.9, 1.4)
    bent.shape("li1_pin", [(0.6, 0.8), (0.9, 0.8), (0.9, 1.4), (0.73, 1.4), (0.73, 0.97), (0.6, 0.97)])
    by_lef = case("layout_pin_lef")
    by_lef.frame()
    by_lef.box("li1", 0.5, 1.2, 0.67, 2.0)
    by_lef.box("li1_pin", 0.5, 1.5, 0.67, 1.8)
    wells = case("layout_pin_wells")
    wells.frame()
    wells.box("nwell", -0.19, 1.305, 1.57, 2.91)
    wells.box("nwell_pin", 0.145, 2.635, 0.315, 2.805)
    wells.box("met1", 0.0, 2.48, 1.38, 2.96)
    wells.box("met1_pin", 0.0, 2.48, 1.38, 2.96)
    wells.box("pwell_pin", 0.145, -0.085, 0.315, 0.085)

    # transistors for the tracer
    fet = case("trace_nfet")
    fet.frame()
    fet.fet()
    short = case("trace_short")
    short.frame()
    short.fet()
    short.text("li1_label", "Z", 1.025, 0.4)
    opened = case("trace_open")
    opened.frame()
    opened.fet(nets=("VGND", "A", "VGND"))
    unlabelled = case("trace_unlabelled")
    unlabelled.frame()
    unlabelled.fet(nets=("VGND", "A", None))
    narrow = case("trace_narrow_pfet")
    narrow.frame()
    narrow.fet(kind="pfet", w=0.36, nets=("VPWR", "A", "Y"))
    special = case("trace_special_nfet")
    special.frame()
    special.fet(w=0.36)
    keeper = case("trace_hvt_pfet")
    keeper.frame()
    keeper.fet(kind="pfet", hvt=True, nets=("VPWR", "A", "Y"))
    turned = case("trace_turned")
    turned.frame(width=HEIGHT, height=WIDTH)
    device = turned.library.new_cell("TRACE_FET")
    turned.fet(cell=device)
    turned.top.add(gdstk.Reference(device, origin=(HEIGHT, 0.0), rotation=math.pi / 2))
    partial = case("trace_partial_gate")
    partial.frame()
    partial.box("diff", *DIFF)
    partial.box("nsdm", 0, 0, WIDTH, 1.0)
    partial.box("poly", 0.615, 0.5, 0.765, 0.85)
    one_side = case("trace_one_side")
    one_side.frame()
    one_side.box("diff", *DIFF)
    one_side.box("nsdm", 0, 0, WIDTH, 1.0)
    one_side.box("poly", 1.03, 0.17, 1.3, 0.85)

    # write random bytes, bare and behind a GDS HEADER record
    generator = random.Random(SEED)
    noise = bytes(generator.randrange(256) for _ in range(512))
    raw = {"layout_garbled.gds": noise, "layout_garbled_body.gds": b"\x00\x06\x00\x02\x02\x58" + noise}
    return cases, raw


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Write the GDS reader and tracer test cases")
    parser.add_argument("out", help="output folder")
    parser.add_argument("--rules", default=None, help="rule table for the layer numbers")
    args = parser.parse_args(argv)
    rules = RuleTable(args.rules) if args.rules else RuleTable()
    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)

    # write every case
    cases, raw = build(rules)
    written = [case.write(folder) for case in cases]
    for name, data in raw.items():
        (folder / name).write_bytes(data)
        written.append(folder / name)

    # cut a good case short
    whole = (folder / "layout_good.gds").read_bytes()
    (folder / "layout_truncated.gds").write_bytes(whole[:len(whole) // 2])
    written.append(folder / "layout_truncated.gds")
    for path in written:
        print(f"make_layout_cases: wrote {path.name} ({path.stat().st_size} bytes)", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
