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
from knurlcell.lefread import LefReadError, read_ports

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
MAKER = CASES / "make_layout_cases.py"
AND2 = ROOT / "cells" / "DRP_AND2_1.toml"
AND2_LEF = ROOT / "lef" / "drp272" / "DRP_AND2_1.lef"

# case: layer and place that the error must name, and its words
BROKEN = {
    "offgrid": ("li1 (67/20)", "(0.102, 0.2) um", "off the 5 nm grid"),
    "offgrid_fine": ("li1 (67/20)", "(0.5, 0.6005) um", "off the 5 nm grid"),
    "slanted": ("met1 (68/20)", "(0.8, 0.2) um to (0.5, 0.9) um", "not Manhattan"),
    "unknown_layer": ("layer 99/99", "(0.3, 0.4) um", "does not list"),
    "label_unknown": ("layer 99/99", "label 'A' at (0.3, 0.4) um", "does not list"),
    "label_drawing": ("li1 (67/20)", "label 'A' at (0.285, 0.5) um", "not on a label layer"),
    "label_offgrid": ("li1_label (67/5)", "label 'A' at (0.284, 0.5) um", "off the 5 nm grid"),
    "pin_unlabelled": ("li1_pin (67/16)", "(0.2, 0.2) um to (0.37, 1) um", "pin shape without a label"),
    "no_boundary": ("prboundary (235/4)", "", "no prboundary rectangle"),
    "boundary_offset": ("prboundary (235/4)", "(0.46, 0) um", "expected the origin"),
    "two_boundaries": ("prboundary (235/4)", "(0, 0) um to (0.46, 2.72) um", "2 rectangles"),
}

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
    expected = {f"layout_{name}" for name in BROKEN} | {f"layout_{name}" for name in UNREADABLE} | {"layout_good"}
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


# broken files

@pytest.mark.parametrize("name", BROKEN)
def test_broken_cell_fails(written, rules, name):
    path, cell_name = case(written, name)
    layer, place, words = BROKEN[name]
    with pytest.raises(LayoutError) as caught:
        read_gds(path, cell_name, rules, "drp272")
    message = str(caught.value)
    for part in (str(path), f"cell {cell_name}", layer, place, words):
        assert part in message, f"error does not name '{part}': {message}"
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
