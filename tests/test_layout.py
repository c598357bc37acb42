# GDS reader and LEF port reader tests

import random
import subprocess
import sys
from pathlib import Path

import gdstk
import klayout.db as db
import pytest

from knurlcell.gds import write_gds
from knurlcell.generator import generate
from knurlcell.geometry import Label, Port, Rect
from knurlcell.layout import LayoutError, read_gds
from knurlcell.lef import write_lef
from knurlcell.lefread import LefReadError, read_macro, read_ports
from knurlcell.rules import DEFAULT_TABLE
from knurlcell.trace import trace

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
MAKER = CASES / "make_layout_cases.py"
AND2 = ROOT / "cells" / "DRP_AND2_1.toml"
AND2_LEF = ROOT / "lef" / "drp272" / "DRP_AND2_1.lef"
PIN_LEF = CASES / "reader_pins.lef"

OUTLINE = "prboundary (235/4) or boundary (236/0)"
OFF_MAP = (f"neither the rule table {DEFAULT_TABLE} nor the kit's layer map lists",)
NO_OWNER = ("pin shape without a label", "no pin label sits on the li1 it touches and no LEF port covers it")

# case: layer and place that the error must name, and its words
BROKEN = {
    "offgrid": ("li1 (67/20)", "(0.102, 0.2) um", "off the 5 nm grid"),
    "offgrid_fine": ("li1 (67/20)", "(0.5, 0.6005) um", "off the 5 nm grid"),
    "slanted": ("met1 (68/20)", "(0.8, 0.2) um to (0.5, 0.9) um", "not Manhattan"),
    "unknown_layer": ("layer 99/99", "polygon at (0.3, 0.4) um", *OFF_MAP),
    "label_unknown": ("layer 99/99", "label 'A' at (0.3, 0.4) um", *OFF_MAP),
    "label_offgrid": ("li1_label (67/5)", "label 'A' at (0.284, 0.5) um", "off the 5 nm grid"),
    "pin_unlabelled": ("li1_pin (67/16)", "(0.2, 0.2) um to (0.37, 1) um", *NO_OWNER),
    "pin_by_label_gap": ("li1_pin (67/16)", "(0.7, 0.8) um to (0.9, 0.97) um", *NO_OWNER),
    "pin_two_labels": ("li1_pin (67/16)", "(0.7, 0.8) um to (0.9, 0.97) um", "pin shape without a label",
                       "touches li1 that carries the pins A, B"),
    "pin_lef": ("li1_pin (67/16)", "(0.5, 1.5) um to (0.67, 1.8) um", *NO_OWNER),
    "no_boundary": (OUTLINE, "", "no outline rectangle"),
    "boundary_offset": (OUTLINE, "(0.46, 0) um", "expected the origin"),
    "two_boundaries": (OUTLINE, "(0, 0) um to (0.46, 2.72) um", "(0, 0) um to (1.38, 2.72) um",
                       "2 outline rectangles"),
    "outline_wider_kit": (OUTLINE, "(0, 0) um to (1.38, 2.72) um", "(0, 0) um to (1.84, 2.72) um",
                          "2 outline rectangles"),
    "outline_wider_magic": (OUTLINE, "(0, 0) um to (1.38, 2.72) um", "(0, 0) um to (1.84, 2.72) um",
                            "2 outline rectangles"),
}

# cases that read, each checked by a test of its own
READABLE = {"good", "label_drawing", "carried", "outline_magic", "outline_kit", "outline_both", "outline_nested",
            "pin_by_label", "pin_two_labels_gap", "pin_bent", "pin_wells", "many_problems"}

# case: words of an error about the whole file
UNREADABLE = {
    "missing": "no such file",
    "garbled": "not a GDS file",
    "garbled_body": "unreadable GDS",
    "truncated": "unreadable GDS",
}


def say(text: str):
    print(f"layout: {text}", flush=True)


@pytest.fixture(scope="module")
def written(layout_cases) -> Path:
    return layout_cases


def case(folder: Path, name: str) -> tuple[Path, str]:
    return folder / f"layout_{name}.gds", f"LAYOUT_{name.upper()}"


def shapes(rects) -> db.Region:
    found = db.Region()
    for rect in rects:
        found.insert(db.Box(rect.x0, rect.y0, rect.x1, rect.y1))
    return found


def drawn(path: Path, cell_name: str, number: int, datatype: int) -> db.Region:
    """The polygons of one layer as gdstk reads them, before any cutting."""
    library = gdstk.read_gds(str(path), unit=1e-9)
    top = next(cell for cell in library.cells if cell.name == cell_name)
    found = db.Region()
    for polygon in top.get_polygons(depth=None, layer=number, datatype=datatype):
        found.insert(db.Polygon([db.Point(round(x), round(y)) for x, y in polygon.points]))
    return found


# a good cell

def test_cases_come_from_their_script(written):
    names = {path.stem for path in written.glob("layout_*.gds")}
    expected = {f"layout_{name}" for name in (*BROKEN, *UNREADABLE, *READABLE)}
    assert names == expected - {"layout_missing"}, f"cases and expectations differ: {sorted(names ^ expected)}"
    say(f"{len(names)} layout cases written by {MAKER.name}")


def test_good_cell(written, rules):
    path, name = case(written, "good")
    cell = read_gds(path, name, rules, "drp272")
    assert (cell.name, cell.template, cell.width, cell.height) == (name, "drp272", 2760, 2720)
    assert cell.ports == []
    expected = [
        Rect("prboundary", 0, 0, 2760, 2720), Rect("areaid_sc", 0, 0, 2760, 2720),
        # overlapping rectangles stay as drawn
        Rect("li1", 200, 200, 370, 1000), Rect("li1", 200, 800, 900, 970),
        Rect("li1_pin", 200, 200, 370, 1000),
        Rect("met1_pin", 0, 2480, 2760, 2960), Rect("nwell_pin", 145, 2635, 315, 2805),
        # a path with flush ends, and a rotated subcell
        Rect("li1", 200, 1930, 2200, 2070), Rect("poly", 1500, 1500, 2000, 1650),
    ]
    others = [rect for rect in cell.rects if rect.layer not in ("met1", "met2")]
    key = lambda rect: (rect.layer, rect.x0, rect.y0, rect.x1, rect.y1)  # noqa: E731
    assert sorted(others, key=key) == sorted(expected, key=key), others
    assert all(rect.net is None for rect in cell.rects)
    assert cell.labels == [Label("li1_label", 285, 500, "A", True), Label("li1_label", 600, 885, "NODE", False),
                           Label("met1_label", 230, 2720, "VPWR", True), Label("nwell_label", 230, 2720, "VPB", True)]
    say(f"{name}: {len(cell.rects)} rectangles, {len(cell.labels)} labels, three of them pins")


@pytest.mark.parametrize("layer, pieces", [("met1", 2), ("met2", 3)])
def test_polygon_is_cut_into_rectangles_of_the_same_area(written, rules, layer, pieces):
    path, name = case(written, "good")
    cell = read_gds(path, name, rules, "drp272")
    cut = cell.on(layer)
    original = drawn(path, name, *rules.layer(layer).gds)
    assert original.count() == 1, f"{path}: expected one {layer} polygon"
    assert len(cut) == pieces, f"{layer} polygon cut into {cut}"
    assert shapes(cut).area() == original.area(), f"{layer}: rectangles overlap or miss part of the polygon"
    assert (shapes(cut) ^ original).is_empty(), f"{layer}: rectangles and polygon differ"
    say(f"{layer} polygon of {original.area() / 1e6:g} um2 cut into {pieces} rectangles of the same area")


# the kit's outline, carried text and markers

@pytest.mark.parametrize("name, layers", [("outline_magic", ["prboundary"]), ("outline_kit", ["boundary"]),
                                          ("outline_both", ["boundary", "prboundary"])])
def test_outline_on_either_layer(written, rules, name, layers):
    path, cell_name = case(written, name)
    cell = read_gds(path, cell_name, rules, "drp272")
    assert (cell.width, cell.height) == (1380, 2720)
    outlines = sorted((rect.layer, rect.x0, rect.y0, rect.x1, rect.y1) for rect in cell.rects
                      if rect.layer in ("prboundary", "boundary"))
    assert outlines == [(layer, 0, 0, 1380, 2720) for layer in layers], outlines
    say(f"{cell_name}: outline on {' and '.join(layers)} gives 1.38 x 2.72 um")


def test_label_on_drawing_is_carried(written, rules):
    path, name = case(written, "label_drawing")
    cell = read_gds(path, name, rules, "drp272")
    assert cell.labels == [Label("li1", 285, 500, "A", False)]
    traced = trace(cell)
    assert "A" not in traced.net_names and not cell.nets(), traced.net_names
    say(f"{name}: text 'A' on li1 kept as carried text, nets {sorted(traced.net_names)}")


def test_kit_text_and_marker_are_carried(written, rules):
    path, name = case(written, "carried")
    cell = read_gds(path, name, rules, "drp272")
    assert cell.labels == [Label("text", 0, 0, "LAYOUT_CARRIED", False)]
    assert rules.layer("text").gds == (83, 44)
    markers = [rect for rect in cell.rects if rect.layer not in ("prboundary", "areaid_sc", "poly")]
    assert markers == [Rect("poly.short 66/15", 600, 1300, 750, 1500)], markers
    assert rules.layer("poly.short 66/15").gds == (66, 15)
    assert "LAYOUT_CARRIED" not in trace(cell).net_names
    say(f"{name}: text on 83/44 at the origin and a poly.short marker kept")


def test_every_problem_of_a_cell(written, rules):
    path, name = case(written, "many_problems")
    with pytest.raises(LayoutError) as caught:
        read_gds(path, name, rules, "drp272")
    problems = caught.value.problems
    head = f"{path}: cell {name}, layer "
    assert len(problems) == 3 and all(line.startswith(head) for line in problems), problems
    expected = [("layer 99/99", "polygon at (0.3, 0.4) um", *OFF_MAP),
                ("li1 (67/20)", "vertex (0.102, 1.2) um", "off the 5 nm grid"),
                ("li1_pin (67/16)", "(0.8, 1.5) um to (0.97, 2) um", *NO_OWNER)]
    for parts in expected:
        found = [line for line in problems if all(part in line for part in parts)]
        assert len(found) == 1, f"no single problem names {parts}: {problems}"
        assert found[0] in str(caught.value)
    say(f"{name}: {len(problems)} problems in one error")


# owners of pin squares without a label

# case: the unlabelled pin squares that take the port of label A
BY_LABEL = {
    "pin_by_label": [(700, 800, 900, 970)],
    "pin_two_labels_gap": [(700, 800, 900, 970)],
    "pin_bent": [(600, 800, 900, 970), (730, 970, 900, 1400)],
}


@pytest.mark.parametrize("name", BY_LABEL)
def test_pin_square_takes_the_label_it_touches(written, rules, name):
    path, cell_name = case(written, name)
    cell = read_gds(path, cell_name, rules, "drp272")
    owned = [(rect.x0, rect.y0, rect.x1, rect.y1) for rect in cell.rects if rect.net]
    assert owned == BY_LABEL[name] and cell.nets() == {"A"}, cell.rects
    assert all(rect.layer == "li1_pin" for rect in cell.rects if rect.net)
    labelled = [rect for rect in cell.on("li1_pin") if rect.y1 == 500]
    assert labelled and all(rect.net is None for rect in labelled), labelled
    say(f"{cell_name}: {len(owned)} pin rectangles without a label belong to A")


# macro: port that owns the square of LAYOUT_PIN_LEF, or the words of the error
BY_LEF = {
    "READER_COVER": "Y",
    "READER_AROUND": "Y",
    "READER_SHORT_LEFT": NO_OWNER,
    "READER_SHORT_BOTTOM": NO_OWNER,
    "READER_SHORT_RIGHT": NO_OWNER,
    "READER_SHORT_TOP": NO_OWNER,
    "READER_MET1": NO_OWNER,
    "READER_TWO": ("pin shape without a label", "lies under the LEF ports Y, Z"),
}


@pytest.mark.parametrize("macro", BY_LEF)
def test_pin_square_takes_the_lef_port_that_covers_it(written, rules, macro):
    path, name = case(written, "pin_lef")
    _, lef_shapes = read_macro(PIN_LEF, macro)
    expected = BY_LEF[macro]
    if isinstance(expected, str):
        cell = read_gds(path, name, rules, "drp272", lef_shapes)
        assert [rect for rect in cell.rects if rect.net] == [Rect("li1_pin", 500, 1500, 670, 1800, expected)]
        say(f"{name} with {macro}: the pin square belongs to {expected}")
        return
    with pytest.raises(LayoutError) as caught:
        read_gds(path, name, rules, "drp272", lef_shapes)
    message = str(caught.value)
    for part in (f"{path}: cell {name}, layer li1_pin (67/16)", "(0.5, 1.5) um to (0.67, 1.8) um", *expected):
        assert part in message, f"error does not name '{part}': {message}"
    assert caught.value.problems == [message]
    say(f"{macro}: {message}")


def test_well_and_met1_pin_squares_take_their_lef_ports(written, rules):
    path, name = case(written, "pin_wells")
    _, lef_shapes = read_macro(PIN_LEF, "READER_WELLS")
    cell = read_gds(path, name, rules, "drp272", lef_shapes)
    owned = sorted((rect.layer, rect.net) for rect in cell.rects if rect.net)
    assert owned == [("met1_pin", "VPWR"), ("nwell_pin", "VPB"), ("pwell_pin", "VNB")], cell.rects

    # read without the LEF, every square is a problem of its own
    with pytest.raises(LayoutError) as caught:
        read_gds(path, name, rules, "drp272")
    problems = caught.value.problems
    for layer, place, base in [("met1_pin (68/16)", "(0, 2.48) um to (1.38, 2.96) um", "met1"),
                               ("nwell_pin (64/16)", "(0.145, 2.635) um to (0.315, 2.805) um", "nwell"),
                               ("pwell_pin (122/16)", "(0.145, -0.085) um to (0.315, 0.085) um", "pwell")]:
        head = f"{path}: cell {name}, layer {layer}: pin shape without a label at {place}: "
        assert f"{head}no pin label sits on the {base} it touches and no LEF port covers it" in problems, problems
    assert len(problems) == 3, problems
    say(f"{name}: met1, nwell and pwell pin squares belong to VPWR, VPB and VNB of READER_WELLS")


# broken files

@pytest.mark.parametrize("name", BROKEN)
def test_broken_cell_fails(written, rules, name):
    path, cell_name = case(written, name)
    with pytest.raises(LayoutError) as caught:
        read_gds(path, cell_name, rules, "drp272")
    message = str(caught.value)
    assert message.startswith(f"{path}: cell {cell_name}, layer "), message
    for part in BROKEN[name]:
        assert part in message, f"error does not name '{part}': {message}"
    assert caught.value.problems == [message], caught.value.problems
    say(message)


@pytest.mark.parametrize("name", UNREADABLE)
def test_unreadable_file_fails(written, rules, name):
    path, cell_name = case(written, name)
    with pytest.raises(LayoutError) as caught:
        read_gds(path, cell_name, rules, "drp272")
    message = str(caught.value)
    for part in (str(path), cell_name, UNREADABLE[name]):
        assert part in message, f"error does not name '{part}': {message}"
    say(message)


def test_missing_cell_fails(written, rules):
    path, _ = case(written, "good")
    with pytest.raises(LayoutError) as caught:
        read_gds(path, "NOKIT_CELL", rules, "drp272")
    message = str(caught.value)
    assert str(path) in message and "no cell NOKIT_CELL (cells: LAYOUT_GOOD, LAYOUT_LEAF)" in message, message
    say(message)


def test_unknown_template_fails(written, rules):
    path, name = case(written, "good")
    with pytest.raises(LayoutError, match="no template 'nokit'"):
        read_gds(path, name, rules, "nokit")
    say("unknown template refused")


# generated cells read back

@pytest.mark.parametrize("description, cell_name", [("desc_inv", "TEST_INV"), ("desc_buf", "TEST_BUF")])
def test_generated_cell_reads_back(tmp_path, rules, description, cell_name):
    done = subprocess.run([sys.executable, "-m", "knurlcell.cli", "--rules", str(ROOT / "rules" / "sky130.toml"),
                           "generate", "--cells", str(CASES), "--out", str(tmp_path), "--no-png", description],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    cell = read_gds(tmp_path / "gds" / f"{cell_name}.gds", cell_name, rules, "drp272")
    source = generate(CASES / f"{description}.toml", rules)
    assert [(rect.layer, rect.x0, rect.y0, rect.x1, rect.y1) for rect in cell.rects] == \
        [(rect.layer, rect.x0, rect.y0, rect.x1, rect.y1) for rect in source.rects]
    assert cell.labels == source.labels
    assert (cell.width, cell.height) == (source.width, source.height)
    say(f"{cell_name}: {len(cell.rects)} rectangles and {len(cell.labels)} labels as generated")


def test_and2_reads_back(tmp_path, rules):
    source = generate(AND2, rules)
    path = write_gds(source, tmp_path / "DRP_AND2_1.gds")
    cell = read_gds(path, "DRP_AND2_1", rules, "drp272")
    assert len(cell.rects) == len(source.rects), f"{len(cell.rects)} rectangles read, {len(source.rects)} drawn"
    assert [(rect.layer, rect.x0, rect.y0, rect.x1, rect.y1) for rect in cell.rects] == \
        [(rect.layer, rect.x0, rect.y0, rect.x1, rect.y1) for rect in source.rects]
    assert cell.labels == source.labels, "labels or pin flags differ"
    pins = sorted(label.text for label in cell.labels if label.pin)
    assert pins == sorted(port.name for port in source.ports), pins
    assert (cell.width, cell.height) == (14260, 2720)
    say(f"DRP_AND2_1: {len(cell.rects)} rectangles, {len(cell.labels)} labels and {len(pins)} pins read back")


# LEF ports

def test_committed_lef_reads_back_to_the_generated_ports(rules):
    ports = read_ports(AND2_LEF, "DRP_AND2_1")
    assert ports == generate(AND2, rules).ports
    by_name = {port.name: (port.direction, port.use) for port in ports}
    assert by_name["CLK"] == ("input", "clock")
    assert by_name["Y_T"] == by_name["Y_F"] == ("output", "signal")
    assert by_name["VPWR"] == by_name["VPB"] == ("inout", "power")
    assert by_name["VGND"] == by_name["VNB"] == ("inout", "ground")
    say(f"{AND2_LEF.name}: {len(ports)} ports as generated")


def test_port_rectangles_in_nm():
    ports, lef_shapes = read_macro(AND2_LEF, "DRP_AND2_1")
    assert ports == read_ports(AND2_LEF, "DRP_AND2_1")
    assert set(lef_shapes) == {port.name for port in ports}, sorted(lef_shapes)
    block = AND2_LEF.read_text().split("  PIN A_T\n")[1].split("  END A_T\n")[0]
    assert "      LAYER li1 ;\n        RECT 3.595 0.765 3.765 1.095 ;\n" in block, block
    assert lef_shapes["A_T"] == [("li1", 3595, 765, 3765, 1095)]
    assert all(x0 < x1 and y0 < y1 for shapes in lef_shapes.values() for _, x0, y0, x1, y1 in shapes)
    say(f"{AND2_LEF.name}: A_T port li1 3.595 0.765 3.765 1.095 um read as 3595 765 3765 1095 nm")


@pytest.mark.parametrize("rect", ["RECT MASK 2 3.595 0.765 3.765 1.095", "RECT 3.765 1.095 3.595 0.765"])
def test_port_rectangle_forms(tmp_path, rect):
    path = tmp_path / "forms.lef"
    text = AND2_LEF.read_text()
    path.write_text(text.replace("RECT 3.595 0.765 3.765 1.095", rect))
    assert path.read_text() != text
    _, lef_shapes = read_macro(path, "DRP_AND2_1")
    assert lef_shapes["A_T"] == [("li1", 3595, 765, 3765, 1095)]
    say(f"'{rect}' reads as li1 3595 765 3765 1095 nm")


def test_lef_keeps_inout_signals(tmp_path):
    text = AND2_LEF.read_text().replace("  PIN A_T\n    DIRECTION INPUT ;\n    USE SIGNAL ;",
                                        "  PIN A_T\n    DIRECTION INOUT ;")
    path = tmp_path / "inout.lef"
    path.write_text(text)
    assert read_ports(path, "DRP_AND2_1")[0] == Port("A_T", "inout", "signal")
    say("INOUT without USE reads as an inout signal")


def garbled(folder: Path) -> Path:
    generator = random.Random(333)
    path = folder / "garbled.lef"
    path.write_bytes(bytes(generator.randrange(256) for _ in range(512)))
    return path


# case: edit of the committed LEF, and the words the error must contain
LEF_BROKEN = {
    "no_direction": (lambda text: text.replace("  PIN CLK\n    DIRECTION INPUT ;\n", "  PIN CLK\n"),
                     "PIN CLK has no DIRECTION"),
    "unknown_use": (lambda text: text.replace("USE CLOCK", "USE ANALOG"), "unknown USE 'ANALOG'"),
    "truncated": (lambda text: text[:text.index("  PIN VPB")], "has no END DRP_AND2_1"),
    "no_pin_end": (lambda text: text.replace("  END CLK\n", ""), "PIN CLK has no END"),
    "twice": (lambda text: text.replace("  PIN VGND", "  PIN CLK\n    DIRECTION INPUT ;\n  END CLK\n  PIN VGND"),
              "PIN CLK appears twice"),
    "renamed": (lambda text: text.replace("DRP_AND2_1", "NOKIT_AND2"), "no MACRO DRP_AND2_1"),
    "rect_before_layer": (lambda text: text.replace("      LAYER li1 ;\n        RECT 3.595", "        RECT 3.595"),
                          ":17: MACRO DRP_AND2_1, PIN A_T: RECT before any LAYER"),
    "rect_short": (lambda text: text.replace("RECT 3.595 0.765 3.765 1.095", "RECT 3.595 0.765 3.765"),
                   ":18: MACRO DRP_AND2_1, PIN A_T: cannot read 'RECT 3.595 0.765 3.765' as RECT x0 y0 x1 y1"),
    "rect_word": (lambda text: text.replace("RECT 3.595 0.765 3.765 1.095", "RECT 3.595 0.765 li1 1.095"),
                  ":18: MACRO DRP_AND2_1, PIN A_T: cannot read 'RECT 3.595 0.765 li1 1.095' as RECT x0 y0 x1 y1"),
    "rect_mask_bare": (lambda text: text.replace("RECT 3.595 0.765 3.765 1.095", "RECT MASK 3.595 0.765 3.765 1.095"),
                       ":18: MACRO DRP_AND2_1, PIN A_T: cannot read 'RECT MASK 3.595 0.765 3.765 1.095' as RECT x0 y0 x1 y1"),
}


@pytest.mark.parametrize("name", LEF_BROKEN)
def test_broken_lef_fails(tmp_path, name):
    edit, words = LEF_BROKEN[name]
    path = tmp_path / f"{name}.lef"
    text = edit(AND2_LEF.read_text())
    assert text != AND2_LEF.read_text(), f"edit {name} changed nothing"
    path.write_text(text)
    with pytest.raises(LefReadError) as caught:
        read_ports(path, "DRP_AND2_1")
    message = str(caught.value)
    assert str(path) in message and words in message, message
    say(message)


@pytest.mark.parametrize("name, words", [("missing", "no such file"), ("garbled", "not a LEF text file")])
def test_unreadable_lef_fails(tmp_path, name, words):
    path = garbled(tmp_path) if name == "garbled" else tmp_path / "missing.lef"
    with pytest.raises(LefReadError) as caught:
        read_ports(path, "DRP_AND2_1")
    message = str(caught.value)
    assert str(path) in message and words in message, message
    say(message)


def test_written_lef_reads_back(tmp_path, rules):
    for description in (CASES / "desc_inv.toml", CASES / "desc_buf.toml", AND2):
        cell = generate(description, rules)
        path = write_lef(cell, tmp_path / f"{cell.name}.lef")
        assert read_ports(path, cell.name) == cell.ports, f"{cell.name}: ports differ after LEF"
        say(f"{cell.name}: {len(cell.ports)} ports through LEF")


def test_outline_of_a_placed_cell_is_not_the_cells(written, rules):
    path, name = case(written, "outline_nested")
    assert read_gds(path, name, rules, "drp272").width == 2760
    say("the outline of a placed cell is left out of the top cell's")
