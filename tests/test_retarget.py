# Retargeter tests

import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest
from conftest import rule_table_copy

from knurlcell.cli import main
from knurlcell.geometry import Cell, Rect
from knurlcell.layout import read_gds
from knurlcell.lefread import read_macro, read_ports
from knurlcell.retarget import RetargetError, retarget, wire_length
from knurlcell.rules import RuleTable
from knurlcell.trace import compare_devices, compare_result, trace

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
FAULTS = Path(__file__).parent / "faults"
MAKER = CASES / "make_retarget_cases.py"
SUPPLIES = ("VPWR", "VGND", "VPB", "VNB")
SOLID = ("diff", "tap", "poly", "licon", "li1", "mcon", "met1", "via", "met2", "li1_pin", "met1_pin")
SPACING = {"li1": "li_space", "poly": "poly_space", "met1": "m1_space", "licon": "licon_space"}

# load the case script for the drawn boxes it shares with these tests
_spec = importlib.util.spec_from_file_location("make_retarget_cases", MAKER)
drawn = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(drawn)


def say(text: str):
    print(f"retarget: {text}", flush=True)


@pytest.fixture(scope="module")
def source(tmp_path_factory) -> Path:
    # GDS cases are written from their script at test time, because no GDS is committed
    folder = tmp_path_factory.mktemp("retarget_cases")
    done = subprocess.run([sys.executable, str(MAKER), str(folder)], capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder


def table(folder: Path, rule: str, value: str) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    return rule_table_copy(folder, rule, "value", value)


def move(folder: Path, name: str, rules: RuleTable):
    """Read, trace and retarget one source cell as the command line does, without writing it."""
    cell = read_gds(folder / "gds" / f"{name}.gds", name, rules, "drp272")
    ports = read_ports(folder / "lef" / f"{name}.lef", name)
    result = retarget(cell, trace(cell).nets, rules, "drp333", ports)
    assert [rect.layer for rect in result.cell.rects] == [rect.layer for rect in cell.rects]
    return cell, result


def find(cell: Cell, layer: str, box) -> int:
    found = [index for index, rect in enumerate(cell.rects) if rect.layer == layer
             and (rect.x0, rect.y0, rect.x1, rect.y1) == tuple(box)]
    assert len(found) == 1, f"cell {cell.name}: {len(found)} {layer} shapes at {box}"
    return found[0]


def corners(rect: Rect) -> tuple[int, int, int, int]:
    return rect.x0, rect.y0, rect.x1, rect.y1


def spacing_faults(rects: list[Rect], layer: str, least: int) -> list[str]:
    """Pairs of separate shapes of one layer closer than least, measured corner to corner."""
    shapes = [rect for rect in rects if rect.layer == layer]
    group = list(range(len(shapes)))

    def root(index):
        while group[index] != index:
            index = group[index]
        return index

    # join touching shapes into one piece
    for first, a in enumerate(shapes):
        for second in range(first + 1, len(shapes)):
            if a.touches(shapes[second]):
                group[root(second)] = root(first)

    # measure every pair of pieces
    faults = []
    for first, a in enumerate(shapes):
        for second in range(first + 1, len(shapes)):
            b = shapes[second]
            if root(first) == root(second):
                continue
            dx = max(b.x0 - a.x1, a.x0 - b.x1, 0)
            dy = max(b.y0 - a.y1, a.y0 - b.y1, 0)
            if dx * dx + dy * dy < least * least:
                faults.append(f"{layer} {corners(a)} to {corners(b)}: {(dx * dx + dy * dy) ** 0.5:.1f} nm, "
                              f"under {least} nm")
    return faults


# the spacing check itself

@pytest.mark.parametrize("gap, count", [(170, 0), (165, 1)])
@pytest.mark.parametrize("order", ["left first", "right first"])
def test_spacing_check_at_the_limit(gap, count, order):
    pair = [Rect("li1", 0, 0, 170, 400), Rect("li1", 170 + gap, 0, 340 + gap, 400)]
    if order == "right first":
        pair.reverse()
    assert len(spacing_faults(pair, "li1", 170)) == count
    say(f"li1 {gap} nm apart, {order}: {count} faults")


@pytest.mark.parametrize("step, count", [(125, 0), (120, 1)])
def test_spacing_check_measures_corners(step, count):
    pair = [Rect("li1", 0, 0, 170, 170), Rect("li1", 170 + step, 170 + step, 340 + step, 340 + step)]
    assert len(spacing_faults(pair, "li1", 170)) == count
    say(f"corners {step} nm apart in x and y: {count} faults")


def test_spacing_check_joins_touching_shapes():
    shapes = [Rect("li1", 0, 0, 170, 400), Rect("li1", 270, 0, 440, 400), Rect("li1", 0, 400, 440, 570),
              Rect("poly", 170, 0, 270, 100)]
    assert spacing_faults(shapes, "li1", 170) == []
    assert len(spacing_faults(shapes[:2], "li1", 170)) == 1
    say("a notch between two joined strips is not a spacing")


# the cases

def test_cases_come_from_their_script(source, rules):
    names = sorted(path.stem for path in (source / "gds").glob("*.gds"))
    expected = sorted(cell.name for cell, _ in drawn.build(rules))
    assert names == expected
    assert sorted(path.stem for path in (source / "lef").glob("*.lef")) == expected
    say(f"{len(names)} cases written by {MAKER.name}")


@pytest.mark.parametrize("name, gap", [("RT_GAP_EXACT", 170), ("RT_GAP_CLOSE", 165)])
def test_li1_gap_reaches_the_rule(source, rules, name, gap):
    cell, result = move(source, name, rules)
    out = result.cell
    least = rules.rule("li_space")

    # check the pair side by side against the rule
    x0, y0, x1, y1 = drawn.GAP_SIDE
    left = find(cell, "li1", drawn.GAP_SIDE)
    right = find(cell, "li1", (x1 + gap, y0, 2 * x1 - x0 + gap, y1))
    side = out.rects[right].x0 - out.rects[left].x1
    assert side >= least, f"{name}: li1 side by side {side} nm apart"

    # check the stacked pair packed down to the rail
    x0, y0, x1, y1 = drawn.GAP_STACK
    lower = find(cell, "li1", drawn.GAP_STACK)
    upper = find(cell, "li1", (x0, y1 + gap, x1, 2 * y1 - y0 + gap))
    assert (out.rects[lower].y0, out.rects[lower].y1) == (255, 425)
    assert (out.rects[upper].y0, out.rects[upper].y1) == (595, 765)
    assert spacing_faults(out.rects, "li1", least) == []
    say(f"{name}: drawn {gap} nm apart, {side} nm side by side and "
        f"{out.rects[upper].y0 - out.rects[lower].y1} nm stacked after")


def test_chain_up_from_the_rail(source, rules):
    cell, result = move(source, "RT_CHAIN", rules)
    out = result.cell
    places = {}
    for name, box in drawn.CHAIN.items():
        layer = name if name in ("licon", "poly") else "li1"
        places[name] = corners(out.rects[find(cell, layer, box)])
    assert {name: (y0, y1) for name, (_, y0, _, y1) in places.items()} == {
        "first": (255, 425), "second": (595, 765), "third": (935, 1265), "licon": (1015, 1185), "poly": (935, 1265)}
    assert all(x1 - x0 == drawn.CHAIN[name][2] - drawn.CHAIN[name][0] for name, (x0, _, x1, _) in places.items())
    assert corners(out.rects[find(cell, "diff", drawn.CHAIN_DIFF)])[1::2] == (235, 1300)
    say(f"RT_CHAIN: {places}")


def test_cycle_case_solves_with_the_real_table(source, rules):
    _, result = move(source, "RT_CYCLE", rules)
    assert (result.cell.width, result.cell.height) == (960, 3330)
    say("RT_CYCLE retargets with the real rule table")


@pytest.mark.parametrize("rule, value, names", [
    ("li_space", "1.0", ["li.3 spacing 1 um", "licon.1 size 0.17 um", "licon.5a enclosure",
                         "template drp333 pdiff_top 3.095 um"]),
    ("li_width", "0.2", ["li.1 width 0.2 um", "keeps its place at the"]),
])
def test_contradicting_rules_name_the_cycle(source, tmp_path, rule, value, names):
    rules = RuleTable(table(tmp_path, rule, value))
    with pytest.raises(RetargetError) as caught:
        move(source, "RT_CYCLE", rules)
    message = str(caught.value)
    assert message.startswith("cell RT_CYCLE, ") and "positive cycle" in message, message
    for name in names:
        assert name in message, f"'{name}' missing from {message}"
    say(f"{rule} = {value}: {message[:160]} ...")


@pytest.fixture(scope="module")
def twin_rules(tmp_path_factory) -> RuleTable:
    # widen li.3, so that the extra strip pushes the strip beside it
    return RuleTable(table(tmp_path_factory.mktemp("twin_rules"), "li_space", "0.25"))


def bars(cell: Cell, out: Cell) -> tuple[int, int]:
    true = out.rects[find(cell, "li1", drawn.TWIN_BAR)]
    false = out.rects[find(cell, "li1", drawn.mirror(drawn.TWIN_BAR))]
    return true.width, false.width


def test_twins_alone_stay_alike(source, twin_rules):
    cell, result = move(source, "RT_TWINS", twin_rules)
    assert result.twins == [("Y_T", "Y_F", True)]
    assert result.lengths["Y_T"] == result.lengths["Y_F"]
    true, false = bars(cell, result.cell)
    assert true == false
    say(f"RT_TWINS: bars {true}/{false} nm, wire {result.lengths['Y_T']}/{result.lengths['Y_F']} nm")


@pytest.mark.parametrize("side", ["T", "F"])
def test_twins_follow_a_stretched_side(source, twin_rules, side):
    alone_cell, alone = move(source, "RT_TWINS", twin_rules)
    plain = bars(alone_cell, alone.cell)[0]
    cell, result = move(source, f"RT_TWINS_{side}", twin_rules)
    assert result.twins == [("Y_T", "Y_F", True)]
    true, false = bars(cell, result.cell)
    assert true == false > plain, f"bars {true}/{false} nm, {plain} nm without the extra strip"
    assert result.lengths["Y_T"] == result.lengths["Y_F"] > alone.lengths["Y_T"]
    for net in ("Y_T", "Y_F"):
        assert wire_length(result.cell, net) == result.lengths[net]
    say(f"extra strip on the {side} side: bars {true}/{false} nm against {plain} nm, "
        f"wire {result.lengths['Y_T']}/{result.lengths['Y_F']} nm")


def test_stretch_keeps_rows_and_rules(source, rules):
    cell, result = move(source, "RT_STRETCH", rules)
    out = result.cell
    site, height = rules.template("drp333")["site_width"], rules.template("drp333")["height"]
    assert out.height == height and out.width % site == 0
    shift = height - cell.height
    assert shift == 610

    # compare row shapes with the source
    n_top, p_bottom = 655, 2065
    kept = raised = 0
    for old, new in zip(cell.rects, out.rects):
        if old.layer not in SOLID:
            continue
        if old.y1 <= n_top:
            assert (new.y0, new.y1) == (old.y0, old.y1), f"n row {old} moved to {new}"
            kept += 1
        elif old.y0 >= p_bottom:
            assert (new.y0, new.y1) == (old.y0 + shift, old.y1 + shift), f"p row {old} moved to {new}"
            raised += 1
    assert (kept, raised) == (12, 12)

    # check every spacing of the output against the rule table
    faults = []
    for layer, rule in SPACING.items():
        faults += spacing_faults(out.rects, layer, rules.rule(rule))
    assert faults == [], "\n".join(faults)
    assert compare_devices(trace(cell).devices, trace(out).devices) == []
    counts = {layer: len(out.on(layer)) for layer in SPACING}
    say(f"RT_STRETCH: {out.width / 1000:g} x {out.height / 1000:g} um, {kept} shapes kept in the n row, "
        f"{raised} raised {shift} nm, spacing checked on {counts}")


def test_contact_size_follows_the_table(source, tmp_path):
    rules = RuleTable(table(tmp_path, "licon_size", "0.18"))
    _, result = move(source, "RT_CHAIN", rules)
    sizes = {(rect.width, rect.height) for rect in result.cell.on("licon")}
    assert sizes == {(180, 180)}, f"licon sizes {sizes} with licon.1 at 0.18 um"


def test_enclosure_follows_the_table(source, tmp_path):
    rules = RuleTable(table(tmp_path, "li_enclose_licon", "0.1"))
    cell, result = move(source, "RT_CHAIN", rules)
    li = result.cell.rects[find(cell, "li1", drawn.CHAIN["third"])]
    licon = result.cell.rects[find(cell, "licon", drawn.CHAIN["licon"])]
    past = max(min(licon.x0 - li.x0, li.x1 - licon.x1), min(licon.y0 - li.y0, li.y1 - licon.y1))
    assert past >= 100, f"li1 {corners(li)} reaches {past} nm past licon {corners(licon)}, li.5 is 0.1 um"


# bad input through the command line

BAD = {
    "offgrid": ("RT_OFFGRID", None, "vertex (0.402, 0.4) um is off the 5 nm grid"),
    "slanted": ("RT_SLANTED", None, "edge from (0.7, 0.4) um to (0.5, 0.8) um is not Manhattan"),
    "unknown_layer": ("RT_UNKNOWN_LAYER", None, "layer 99/99: polygon at (0.3, 0.4) um"),
    "pin_unlabelled": ("RT_PIN_UNLABELLED", None, "pin shape without a label at (0.4, 1) um"),
    "gate_grows": ("RT_STRETCH", ("poly_width", "0.18"), "L 0.15 um in the source, 0.18 um in the target"),
    "cycle": ("RT_CYCLE", ("li_space", "1.0"), "positive cycle"),
}


@pytest.mark.parametrize("case", BAD)
def test_bad_input_writes_nothing(source, tmp_path, capsys, case):
    name, change, words = BAD[case]
    out = tmp_path / "out"
    out.mkdir()
    options = ["--rules", str(table(tmp_path / "rules", *change))] if change else []
    code = main(options + ["retarget", name, "--source", str(source), "--out", str(out), "--no-png"])
    error = capsys.readouterr().err
    assert code != 0
    assert f"cell {name}" in error and words in error, error
    written = [path for path in out.rglob("*") if path.is_file()]
    assert written == [], f"{case}: {written} left in {out}"
    say(f"{case}: exit {code}, {error.strip()[:160]}")


# the project's own cells

@pytest.fixture(scope="module")
def real(tmp_path_factory) -> tuple[Path, Path]:
    folder = tmp_path_factory.mktemp("real")
    drawn_cells, moved = folder / "drp272", folder / "drp333"
    assert main(["generate", "DRP_AND2_1", "TAP", "--out", str(drawn_cells), "--no-png"]) == 0
    assert main(["retarget", "DRP_AND2_1", "TAP", "--source", str(drawn_cells), "--out", str(moved),
                 "--no-png"]) == 0
    return drawn_cells, moved


def both(real, name: str, rules: RuleTable) -> tuple[Cell, Cell]:
    drawn_cells, moved = real
    return (read_gds(drawn_cells / "gds" / f"{name}.gds", name, rules, "drp272"),
            read_gds(moved / "gds" / f"{name}.gds", name, rules, "drp333"))


@pytest.mark.parametrize("name", ["DRP_AND2_1", "TAP"])
def test_real_cell_fills_whole_sites(real, rules, name):
    old, new = both(real, name, rules)
    template = rules.template("drp333")
    assert new.height == template["height"] == 3330
    assert new.width % template["site_width"] == 0 and new.width >= old.width
    ports = read_ports(real[1] / "lef" / f"{name}.lef", name)
    assert ports == read_ports(real[0] / "lef" / f"{name}.lef", name)
    say(f"{name}: {new.width / 1000:g} x {new.height / 1000:g} um, {new.width // template['site_width']} sites")


@pytest.mark.parametrize("name", ["DRP_AND2_1", "TAP"])
def test_real_cell_pins_on_track_crossings(real, rules, name):
    _, new = both(real, name, rules)
    template = rules.template("drp333")
    pins = [label for label in new.labels if label.pin and label.text not in SUPPLIES]
    off = [(label.text, label.x, label.y) for label in pins
           if (label.x - template["vtrack_offset"]) % template["vtrack_pitch"]
           or (label.y - template["htrack_offset"]) % template["htrack_pitch"]]
    assert off == [], f"{name}: pins off the track crossings {off}"
    if name == "DRP_AND2_1":
        assert sorted(label.text for label in pins) == ["A_F", "A_T", "B_F", "B_T", "CLK", "Y_F", "Y_T"]
    say(f"{name}: {len(pins)} pins on track crossings")


@pytest.mark.parametrize("name", ["DRP_AND2_1", "TAP"])
def test_real_cell_keeps_its_devices(real, rules, name):
    old, new = both(real, name, rules)
    before, after = trace(old).devices, trace(new).devices
    assert compare_devices(before, after) == []
    assert len(after) == len(before)
    assert (len(after) > 0) == (name == "DRP_AND2_1")
    say(f"{name}: {len(after)} devices as in the source")


def test_real_twins_are_balanced(real, rules):
    _, new = both(real, "DRP_AND2_1", rules)
    nets = trace(new).nets
    lengths = {net: wire_length(new, net, nets) for net in ("Y_T", "Y_F", "NT", "NF")}
    assert lengths["Y_T"] == lengths["Y_F"] > 0
    assert lengths["NT"] == lengths["NF"] > 0
    say(f"DRP_AND2_1: wire in nm {lengths}")


# cells drawn as the kit draws them, through the command line

@pytest.fixture(scope="module")
def written(source, tmp_path_factory) -> Path:
    folder = tmp_path_factory.mktemp("written")
    names = ["RT_MARKED", "RT_PIN_SQUARES", "RT_SERIES", "RT_STRETCH"]
    assert main(["retarget", *names, "--source", str(source), "--out", str(folder), "--no-png"]) == 0
    return folder


def raw_shapes(path: Path) -> tuple[dict[tuple[int, int], list[tuple]], list[tuple]]:
    """Boxes by GDS layer in nm, and labels as (layer, text, x, y), straight from the file."""
    top = gdstk.read_gds(str(path), unit=1e-9).cells[0]
    boxes: dict[tuple[int, int], list[tuple]] = {}
    for polygon in top.polygons:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        boxes.setdefault((polygon.layer, polygon.datatype), []).append(tuple(round(v) for v in (x0, y0, x1, y1)))
    labels = [((text.layer, text.texttype), text.text, round(text.origin[0]), round(text.origin[1]))
              for text in top.labels]
    return boxes, labels


def lef_size(path: Path) -> tuple[int, int]:
    found = re.search(r"^  SIZE (\S+) BY (\S+) ;$", path.read_text(), flags=re.M)
    return round(float(found[1]) * 1000), round(float(found[2]) * 1000)


def lef_obstructions(path: Path) -> list[tuple]:
    """RECTs of the OBS block as (layer, x0, y0, x1, y1) in nm."""
    text = path.read_text()
    block = text[text.index("\n  OBS\n"):text.index("\n  END\n", text.index("\n  OBS\n"))]
    found, layer = [], None
    for words in (line.split() for line in block.splitlines()):
        if words[:1] == ["LAYER"]:
            layer = words[1]
        elif words[:1] == ["RECT"]:
            found.append((layer,) + tuple(round(float(value) * 1000) for value in words[1:5]))
    return found


def overlap(first, second) -> bool:
    return first[0] < second[2] and second[0] < first[2] and first[1] < second[3] and second[1] < first[3]


def test_kit_outline_text_and_marker_are_carried(source, written, rules):
    boxes, labels = raw_shapes(written / "gds" / "RT_MARKED.gds")
    before, _ = raw_shapes(source / "gds" / "RT_MARKED.gds")
    template = rules.template("drp333")
    width, height = lef_size(written / "lef" / "RT_MARKED.lef")
    assert height == template["height"] == 3330
    assert width % template["site_width"] == 0 and width >= 3 * template["site_width"]

    # the outline comes back on 236/0 at the new size, and no other outline is added
    assert rules.layer("boundary").gds == (236, 0)
    assert before[(236, 0)] == [(0, 0, 3 * drawn.SITE, drawn.HEIGHT)]
    assert boxes[(236, 0)] == [(0, 0, width, height)], boxes[(236, 0)]
    assert rules.layer("prboundary").gds not in boxes

    # the name text stays at the origin
    assert [label[1:] for label in labels if label[0] == (83, 44)] == [("RT_NAME", 0, 0)], labels

    # the marker keeps its overhang on each side of the poly that moved under it
    poly = boxes[rules.layer("poly").gds]
    marker = boxes[(66, 15)]
    assert len(poly) == 1 and len(marker) == 1, (poly, marker)
    (px0, py0, px1, py1), (mx0, my0, mx1, my1) = poly[0], marker[0]
    (dx0, dy0, dx1, dy1), (ex0, ey0, ex1, ey1) = drawn.MARKED_POLY, drawn.MARKER
    assert poly[0] != drawn.MARKED_POLY
    assert (px0 - mx0, py0 - my0, mx1 - px1, my1 - py1) == (dx0 - ex0, dy0 - ey0, ex1 - dx1, ey1 - dy1)
    say(f"RT_MARKED: outline {boxes[(236, 0)][0]}, poly {drawn.MARKED_POLY} to {poly[0]}, "
        f"marker {drawn.MARKER} to {marker[0]}")


def test_unlabelled_pin_square_joins_its_port(written, rules):
    name = "RT_PIN_SQUARES"
    cell = read_gds(written / "gds" / f"{name}.gds", name, rules, "drp333")
    label = next(label for label in cell.labels if label.text == "A")
    squares = [rect for rect in cell.on("li1_pin") if rect.contains(label.x, label.y) or rect.net == "A"]
    assert len(squares) == 2 and not squares[0].touches(squares[1]), squares
    expected = sorted(("li1",) + corners(rect) for rect in squares)

    # PIN A holds both squares, and no other pin and no obstruction covers them
    _, shapes = read_macro(written / "lef" / f"{name}.lef", name)
    assert sorted(shapes["A"]) == expected, shapes["A"]
    for port, rects in shapes.items():
        if port != "A":
            assert not [rect for rect in rects for square in expected if overlap(rect[1:], square[1:])], port
    obstructions = lef_obstructions(written / "lef" / f"{name}.lef")
    assert obstructions and not [rect for rect in obstructions for square in expected
                                 if rect[0] == "li1" and overlap(rect[1:], square[1:])], obstructions
    say(f"{name}: PIN A holds {[square[1:] for square in expected]}")


def test_unlabelled_node_moves_and_matches(source, written, rules):
    name = "RT_SERIES"
    old = read_gds(source / "gds" / f"{name}.gds", name, rules, "drp272")
    new = read_gds(written / "gds" / f"{name}.gds", name, rules, "drp333")
    assert [rect.layer for rect in old.rects] == [rect.layer for rect in new.rects]
    before, after = trace(old), trace(new)

    # the strap of the node moved, so its internal name changed
    strap = find(old, "li1", drawn.SERIES_STRAP)
    assert corners(new.rects[strap]) != drawn.SERIES_STRAP
    assert before.nets[strap].startswith("net_") and after.nets[strap].startswith("net_")
    assert before.nets[strap] != after.nets[strap]
    assert compare_result(before, after) == [] and compare_result(after, before) == []
    say(f"{name}: node {before.nets[strap]} at {drawn.SERIES_STRAP} is {after.nets[strap]} at "
        f"{corners(new.rects[strap])}, no difference")


# planted faults in a copy of the retargeter

# fault: case cell and the words that its run must print
PLANTED = {
    "retarget_gate_length": ("RT_SERIES", ["changed ", "L 0.15 um in the source, 0.155 um in the target"]),
    "retarget_open": ("RT_STRETCH", ["opened: net Y is 2 nets in the target, at "]),
    "retarget_short": ("RT_SERIES", ["joined: net VGND and the unlabelled net of li1 (1.065, 0.255) to "
                                     "(1.235, 0.585) um are one net in the target, at "]),
}


def gate_place(source: Path, rules: RuleTable) -> str:
    """Where the widened gate of RT_SERIES lies in the target, as the line names it."""
    cell, result = move(source, "RT_SERIES", rules)
    diff = result.cell.rects[find(cell, "diff", drawn.SERIES_DIFF)]
    poly = result.cell.rects[find(cell, "poly", drawn.SERIES_GATES[0])]
    x, y = (poly.x0 + poly.x1 + rules.grid) // 2, (max(poly.y0, diff.y0) + min(poly.y1, diff.y1)) // 2
    return f"at ({x / 1000:g}, {y / 1000:g}) um in the target"


@pytest.mark.parametrize("fault", PLANTED)
def test_fault_patch_applies_to_the_product(fault):
    path = FAULTS / f"{fault}.patch"
    assert path.read_text().startswith("Deliberate test bug: ")
    done = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(path)], cwd=ROOT, capture_output=True,
                          text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    assert done.stdout.splitlines()[0] == "checking file knurlcell/retarget.py", done.stdout
    assert "fuzz" not in done.stdout and "FAILED" not in done.stdout, done.stdout
    say(f"{fault}: applies to knurlcell/retarget.py")


@pytest.mark.parametrize("fault", PLANTED)
def test_planted_fault_is_caught(source, written, rules, tmp_path, fault):
    name, words = PLANTED[fault]
    if fault == "retarget_gate_length":
        words = words + [gate_place(source, rules)]

    # patch a copy of the package
    copy = tmp_path / "copy"
    for part in ("knurlcell", "rules"):
        shutil.copytree(ROOT / part, copy / part, ignore=shutil.ignore_patterns("__pycache__"))
    done = subprocess.run(["patch", "-p1", "-i", str(FAULTS / f"{fault}.patch")], cwd=copy, capture_output=True,
                          text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr

    # put the views of the good run in the output, which the failed run must remove
    out = tmp_path / "out"
    for good in written.rglob(f"{name}.*"):
        target = out / good.relative_to(written)
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(good, target)
    assert len([path for path in out.rglob("*") if path.is_file()]) == 3

    environment = dict(os.environ, PYTHONPATH=str(copy))
    done = subprocess.run([sys.executable, "-m", "knurlcell.cli", "retarget", name, "--source", str(source),
                           "--out", str(out), "--no-png"], cwd=copy, env=environment, capture_output=True,
                          text=True, timeout=300)
    assert done.returncode == 1, done.stdout + done.stderr
    assert re.search(rf"^{name}: failed after [\d.]+ s, \d+ problems?:$", done.stderr, flags=re.M), done.stderr
    for word in words:
        assert word in done.stderr, f"'{word}' missing from {done.stderr}"
    assert done.stdout.splitlines()[-1] == "retarget: 0 of 1 cells written, 1 failed", done.stdout
    left = [path for path in out.rglob("*") if path.is_file()]
    assert left == [], left
    say(f"{fault} on {name}: {done.stderr.splitlines()[1].strip()[:200]}")


# runs over a folder

def library(source: Path, folder: Path, names: list[str]) -> Path:
    for name in names:
        for kind in ("gds", "lef"):
            (folder / kind).mkdir(parents=True, exist_ok=True)
            shutil.copy(source / kind / f"{name}.{kind}", folder / kind)
    return folder


def result_lines(text: str) -> list[str]:
    return [line.split(":")[0] for line in text.splitlines()
            if re.match(r"^\w+: [\d.]+ x [\d.]+ um, \d+ rectangles, \d+ nodes, \d+ edges, [\d.]+ s", line)]


def summary(text: str) -> dict[str, str]:
    """Rows of the summary table by cell."""
    lines = text.splitlines()
    start = lines.index("retarget summary")
    assert lines[start + 1].split()[:2] == ["cell", "result"], lines[start + 1]
    return {line.split()[0]: line for line in lines[start + 2:-1]}


def test_folder_run_writes_the_good_cells(source, tmp_path, capsys):
    folder = library(source, tmp_path / "library", ["RT_SERIES", "RT_MARKED", "RT_OFFGRID"])
    out = tmp_path / "out"

    # leave a stale view of the bad cell from an earlier run
    for kind in ("gds", "lef", "mag"):
        (out / kind).mkdir(parents=True)
        (out / kind / f"RT_OFFGRID.{kind}").write_text("earlier run\n")

    code = main(["retarget", "--source", str(folder), "--out", str(out), "--no-png"])
    captured = capsys.readouterr()
    assert code == 1, captured.out + captured.err
    files = sorted(path.relative_to(out).as_posix() for path in out.rglob("*") if path.is_file())
    assert files == [f"{kind}/{name}.{kind}" for kind in ("gds", "lef", "mag") for name in ("RT_MARKED", "RT_SERIES")]

    # one result line per good cell, a summary row for every cell and the count last
    assert result_lines(captured.out) == ["RT_MARKED", "RT_SERIES"], captured.out
    assert not [line for line in captured.out.splitlines() if line.startswith("RT_OFFGRID:")], captured.out
    rows = summary(captured.out)
    assert {cell: row.split()[1] for cell, row in rows.items()} == {
        "RT_MARKED": "written", "RT_OFFGRID": "failed", "RT_SERIES": "written"}, rows
    assert captured.out.splitlines()[-1] == "retarget: 2 of 3 cells written, 1 failed"

    # the failed row gives the problem as stderr does, without the file and cell
    error = captured.err.splitlines()
    assert re.fullmatch(r"RT_OFFGRID: failed after [\d.]+ s, 1 problem:", error[0]), error
    assert len(error) == 2 and "vertex (0.402, 0.4) um is off the 5 nm grid" in error[1], error
    reason = error[1].split("cell RT_OFFGRID", 1)[1].lstrip(":, ")
    assert rows["RT_OFFGRID"].endswith(reason) and str(folder) not in rows["RT_OFFGRID"], rows["RT_OFFGRID"]
    say(f"3 cells: exit {code}, {captured.out.splitlines()[-1]}")


def test_folder_of_good_cells_exits_zero(source, tmp_path, capsys):
    folder = library(source, tmp_path / "library", ["RT_SERIES", "RT_MARKED"])
    code = main(["retarget", "--source", str(folder), "--out", str(tmp_path / "out"), "--no-png"])
    captured = capsys.readouterr()
    assert code == 0 and captured.err == "", captured.err
    assert result_lines(captured.out) == ["RT_MARKED", "RT_SERIES"]
    assert captured.out.splitlines()[-1] == "retarget: 2 of 2 cells written, 0 failed"
    say(f"2 good cells: exit {code}")


@pytest.mark.parametrize("name, problems", [
    ("RT_OFFGRID", ["vertex (0.402, 0.4) um is off the 5 nm grid"]),
    ("RT_THREE_FAULTS", ["layer li1 (67/20): vertex (0.402, 0.4) um is off the 5 nm grid",
                         "layer 99/99: polygon at (0.3, 1.6) um is on a layer that neither",
                         "layer met1 (68/20): edge from (0.7, 2) um to (0.5, 2.3) um is not Manhattan"]),
])
def test_every_problem_of_a_cell_is_printed(source, tmp_path, capsys, name, problems):
    code = main(["retarget", name, "--source", str(source), "--out", str(tmp_path / "out"), "--no-png"])
    error = capsys.readouterr().err.splitlines()
    assert code == 1
    plural = "s" if len(problems) > 1 else ""
    assert re.fullmatch(rf"{name}: failed after [\d.]+ s, {len(problems)} problem{plural}:", error[0]), error
    assert len(error) == 1 + len(problems), error
    for line, words in zip(error[1:], problems):
        assert line.startswith(f"  {source / 'gds' / name}.gds: cell {name}, ") and words in line, line
    say(f"{name}: {error[0]}")


@pytest.mark.parametrize("case", ["missing", "garbled"])
def test_missing_or_garbled_cell_fails(source, tmp_path, capsys, case):
    folder = library(source, tmp_path / "library", ["RT_SERIES"])
    if case == "missing":
        name, words = "nokit", f"{folder / 'lef' / 'nokit.lef'}: no such file"
    else:
        name, words = "RT_GARBLED", "not a GDS file (no HEADER record at the start)"
        lef = (folder / "lef" / "RT_SERIES.lef").read_text().replace("RT_SERIES", name)
        (folder / "lef" / f"{name}.lef").write_text(lef)
        (folder / "gds" / f"{name}.gds").write_text("RT_GARBLED is not a stream file\n")
    out = tmp_path / "out"
    code = main(["retarget", "RT_SERIES", name, "--source", str(folder), "--out", str(out), "--no-png"])
    captured = capsys.readouterr()
    assert code == 1
    assert f"{name}: failed after " in captured.err and words in captured.err, captured.err
    assert captured.out.splitlines()[-1] == "retarget: 1 of 2 cells written, 1 failed"
    assert not list(out.rglob(f"{name}.*"))
    say(f"{case} {name}: {captured.err.splitlines()[1].strip()}")


def test_empty_folder_is_refused(tmp_path, capsys):
    (tmp_path / "gds").mkdir()
    code = main(["retarget", "--source", str(tmp_path), "--out", str(tmp_path / "out"), "--no-png"])
    error = capsys.readouterr().err
    assert code == 2 and "no source cells in" in error, error
    say(f"empty folder: exit {code}")
