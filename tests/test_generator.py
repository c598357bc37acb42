# Source cell generator tests

import shutil
from pathlib import Path

import gdstk
import klayout.db as db
import pytest

from knurlcell.gds import write_gds
from knurlcell.generator import DescriptionError, Generator, generate
from knurlcell.lef import lef_text
from knurlcell.rules import RuleTable

from conftest import rule_table_copy

ROOT = Path(__file__).resolve().parent.parent
AND2 = ROOT / "cells" / "DRP_AND2_1.toml"
CASES = Path(__file__).parent / "cases"
INVERTER = CASES / "desc_inv.toml"
BUFFER = CASES / "desc_buf.toml"
ISLANDS = CASES / "gen_hvtp.toml"
TAP = ROOT / "cells" / "TAP.toml"
INTERNAL = ("DYN_T", "DYN_F", "NT", "NF", "NS", "ND", "FOOT_T", "FOOT_F", "FOOT_S", "FOOT_D")
FOOTERS = ("XMNFOOT_T", "XMNFOOT_F", "XMNFOOT_S", "XMNFOOT_D")


def say(text: str):
    print(f"generator: {text}", flush=True)


@pytest.fixture(scope="module")
def and2(rules):
    generator = Generator(AND2, rules)
    generator.build()
    return generator


def lef_rect(rect) -> str:
    return " ".join(f"{value / 1000:g}" for value in (rect.x0, rect.y0, rect.x1, rect.y1))


def lef_shapes(text: str) -> dict[tuple[str, str], list[str]]:
    """RECT corners in um under each PIN or OBS and layer."""
    shapes: dict[tuple[str, str], list[str]] = {}
    block = layer = None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["PIN"]:
            block = words[1]
        elif words == ["OBS"]:
            block = "OBS"
        elif words[:1] == ["LAYER"]:
            layer = words[1]
        elif words[:1] == ["RECT"] and block:
            shapes.setdefault((block, layer), []).append(" ".join(words[1:5]))
    return shapes


# DRP_AND2_1

def test_and2_generates(rules):
    cell = generate(AND2, rules)
    assert cell.name == "DRP_AND2_1", f"generated {cell.name}"
    assert cell.rects, "no shapes drawn"


def test_and2_places_every_schematic_device(and2):
    placed = {name.split(".")[0] for name in and2.placed}
    devices = set(and2.circuit.devices)
    assert len(devices) == 30, f"schematic has {len(devices)} devices, expected 30"
    assert placed == devices, f"missing {sorted(devices - placed)}, extra {sorted(placed - devices)}"

    # check each footer is two fingers
    for footer in FOOTERS:
        fingers = sorted(name for name in and2.placed if name.split(".")[0] == footer)
        assert fingers == [f"{footer}.1", f"{footer}.2"], f"{footer} is drawn as {fingers}"
    say(f"{len(and2.placed)} columns place {len(devices)} devices")


def test_and2_gate_poly_crosses_each_device(and2):
    cell = and2.cell
    for name, place in and2.placed.items():
        net = and2.circuit.devices[name.split(".")[0]].gate
        crossing = [r for r in cell.on("poly") if r.net == net and r.x0 < place["x"] < r.x1
                    and r.y0 < place["bottom"] and r.y1 > place["top"]]
        assert crossing, f"no {net} poly crosses the diffusion of {name} at x {place['x']} nm"


def test_and2_size_is_31_unithd_sites(and2):
    cell = and2.cell
    assert cell.width == 14260 == 31 * 460, f"width is {cell.width} nm, expected 14260"
    assert cell.height == 2720, f"height is {cell.height} nm, expected 2720"
    outline = [(r.x0, r.y0, r.x1, r.y1) for r in cell.on("prboundary")]
    assert outline == [(0, 0, 14260, 2720)], f"prboundary is {outline}"
    say(f"outline {cell.width} x {cell.height} nm")


def test_and2_every_shape_on_grid(and2):
    cell = and2.cell
    for rect in cell.rects:
        values = (rect.x0, rect.y0, rect.x1, rect.y1)
        assert all(isinstance(v, int) and v % 5 == 0 for v in values), f"{rect} is off the 5 nm grid"
    for label in cell.labels:
        assert label.x % 5 == 0 and label.y % 5 == 0, f"{label} is off the 5 nm grid"


def test_and2_internal_labels_in_top_cell(and2, tmp_path):
    path = write_gds(and2.cell, tmp_path / "DRP_AND2_1.gds")
    tops = gdstk.read_gds(str(path)).top_level()
    assert [top.name for top in tops] == ["DRP_AND2_1"], f"top cells are {[top.name for top in tops]}"
    texts = {label.text for label in tops[0].labels}
    for name in INTERNAL:
        assert name in texts, f"no {name} label in the top cell, found {sorted(texts)}"
    internal = sorted(label.text for label in and2.cell.labels if not label.pin)
    assert internal == sorted(INTERNAL), f"internal labels are {internal}"
    say(f"top cell labels {' '.join(internal)}")


def test_and2_every_port_has_pin_label(and2):
    cell = and2.cell
    pins = {label.text: label for label in cell.labels if label.pin}
    for port in and2.circuit.ports:
        assert port in pins, f"port {port} has no pin label"
    for port in and2.circuit.ports:
        label = pins[port]
        if port in ("VPWR", "VGND", "VPB", "VNB"):
            continue
        assert label.layer == "li1_label", f"pin {port} is labelled on {label.layer}"
        under = [r for r in cell.on("li1") if r.net == port and r.contains(label.x, label.y)]
        pin_shapes = [r for r in cell.on("li1_pin") if r.contains(label.x, label.y)]
        assert under and pin_shapes, f"pin label {port} is not on li1 and li1_pin of its net"


def test_and2_lef_names_site_size_and_pins(and2):
    text = lef_text(and2.cell)
    assert "  SITE unithd ;" in text.splitlines(), "LEF does not name SITE unithd"
    assert "  SIZE 14.26 BY 2.72 ;" in text.splitlines(), "LEF SIZE is not 14.26 BY 2.72"
    for port in and2.circuit.ports:
        assert f"  PIN {port}" in text.splitlines(), f"LEF has no PIN {port}"
        assert f"  END {port}" in text.splitlines(), f"LEF PIN {port} is not closed"


def test_and2_lef_carries_every_met2_shape(and2):
    cell = and2.cell
    shapes = lef_shapes(lef_text(cell))
    drawn = sorted(lef_rect(rect) for rect in cell.on("met2"))
    written = sorted(rect for (block, layer), rects in shapes.items() if layer == "met2" for rect in rects)
    assert drawn, "DRP_AND2_1 has no met2"
    assert written == drawn, f"LEF has {len(written)} met2 rectangles, the cell {len(drawn)}"
    blocks = sorted({block for block, layer in shapes if layer == "met2"})
    say(f"{len(drawn)} met2 rectangles in LEF {' '.join(blocks)}")


# hvtp

def test_and2_hvtp_is_one_band(and2, rules):
    cell, template = and2.cell, rules.template("drp272")
    pfets = [device for device in and2.circuit.devices.values() if device.kind == "pfet"]
    assert all(device.model == "sky130_fd_pr__pfet_01v8_hvt" for device in pfets), "a pfet is not hvt"
    bands = [(r.x0, r.y0, r.x1, r.y1) for r in cell.on("hvtp")]
    expected = [(0, template["hvtp_bottom"], cell.width, template["hvtp_top"])]
    assert bands == expected, f"hvtp is {bands}, expected {expected}"
    say(f"{len(pfets)} hvt pfets under one hvtp band")


def test_inverter_hvtp_band_when_its_pfet_is_hvt(rules, tmp_path):
    path = tmp_path / INVERTER.name
    shutil.copy(INVERTER, path)
    schematic = INVERTER.with_suffix(".spice").read_text()
    assert schematic.count("pfet_01v8 ") == 1, "inverter schematic has no single standard pfet"
    path.with_suffix(".spice").write_text(schematic.replace("pfet_01v8 ", "pfet_01v8_hvt "))
    cell = generate(path, rules)
    template = rules.template("drp272")
    bands = [(r.x0, r.y0, r.x1, r.y1) for r in cell.on("hvtp")]
    assert bands == [(0, template["hvtp_bottom"], 1380, template["hvtp_top"])], f"hvtp is {bands}"
    say(f"hvt inverter hvtp {bands}")


def test_inverter_has_no_hvtp(rules):
    cell = generate(INVERTER, rules)
    assert not cell.on("hvtp"), "standard-Vt inverter has hvtp"


def test_buffer_hvtp_island_over_hvt_chain_only(rules):
    generator = Generator(BUFFER, rules)
    cell = generator.build()
    template = rules.template("drp272")
    islands = [(r.x0, r.y0, r.x1, r.y1) for r in cell.on("hvtp")]

    # grow the hvt gate as Magic does, up to the row edge
    margin = rules.rule("hvtp_enclose_gate")
    space = rules.rule("hvtp_gate_space")
    hvt, standard = generator.placed["XMP1"], generator.placed["XMP2"]
    expected = (hvt["x"] - hvt["l"] // 2 - margin, hvt["bottom"] - margin,
                hvt["x"] + hvt["l"] // 2 + margin, template["hvtp_top"])
    assert islands == [expected], f"buffer hvtp is {islands}, expected {[expected]}"
    gap = standard["x"] - standard["l"] // 2 - expected[2]
    assert gap >= space, f"island ends {gap} nm from the standard-Vt gate of XMP2, under {space} nm"
    say(f"hvtp island {expected}, {gap} nm clear of XMP2")


def rule_variant(tmp_path, name: str, value: str) -> RuleTable:
    return RuleTable(rule_table_copy(tmp_path, name, "value", value))


def islands_of(rules) -> list[tuple[int, int, int, int]]:
    cell = generate(ISLANDS, rules)
    return [(r.x0, r.y0, r.x1, r.y1) for r in cell.on("hvtp")]


def test_hvtp_islands_of_two_hvt_gates(rules):
    islands = islands_of(rules)
    assert islands == [(895, 1885, 1405, 2720), (2045, 1885, 2555, 2720)], f"hvtp is {islands}"
    say(f"islands {islands}")


@pytest.mark.parametrize("space, count", [("0.64", 2), ("0.645", 1)])
def test_hvtp_islands_join_under_space(tmp_path, space, count):
    islands = islands_of(rule_variant(tmp_path, "hvtp_space", space))
    assert len(islands) == count, f"hvtp.2 at {space} um gives islands {islands}, expected {count}"
    assert (islands[0][0], islands[-1][2]) == (895, 2555), f"islands {islands} do not span both gates"
    say(f"hvtp.2 {space} um: {islands}")


FIRST = "hvtp island (0.895, 1.885) to (1.405, 2.72) um"
SECOND = "hvtp island (2.045, 1.885) to (2.555, 2.72) um"


@pytest.mark.parametrize("name, value, words", [
    ("hvtp_width", "0.51", ()),
    ("hvtp_width", "0.515", (FIRST, "0.51 um wide", "hvtp.1 0.515 um")),
    ("hvtp_area", "0.42585", ()),
    ("hvtp_area", "0.4259", (FIRST, "0.42585 um2", "hvtp.5 0.4259 um2")),
    ("hvtp_gate_space", "0.82", ()),
    ("hvtp_gate_space", "0.825", (SECOND, "0.820 um from the standard-Vt gate of XMP3", "hvtp.4 0.825 um")),
])
def test_hvtp_island_limits(tmp_path, name, value, words):
    rules = rule_variant(tmp_path, name, value)
    if not words:
        assert len(islands_of(rules)) == 2, f"{name} at {value} changed the islands"
        return
    with pytest.raises(DescriptionError) as caught:
        generate(ISLANDS, rules)
    message = str(caught.value)
    for word in (str(ISLANDS),) + words:
        assert word in message, f"message {message!r} does not name {word!r}"
    say(f"{name} at {value}: {message}")


# met2 and via1

def test_met2_wire_shape(rules, tmp_path):
    wire = '[[wire]]\nlayer = "met2"\nnet = "Y"\npoints = [[3, 0.5], [3, 2.22]]\n\n[[pin]]\nname = "A"'
    path = variant(tmp_path, '[[pin]]\nname = "A"', wire)
    cell = generate(path, rules)
    half = rules.rule("m2_width") // 2
    shapes = [(r.x0, r.y0, r.x1, r.y1, r.net) for r in cell.on("met2")]
    assert shapes == [(690 - half, 500 - half, 690 + half, 2220 + half, "Y")], f"met2 is {shapes}"
    assert all(isinstance(value, int) for value in shapes[0][:4]), f"met2 {shapes[0]} is not whole nm"
    say(f"met2 wire {shapes[0]}")


@pytest.mark.parametrize("along", ["x", "y"])
def test_via1_cut_and_landings(rules, tmp_path, along):
    via = f'[[via]]\nnet = "Y"\nat = [3, 1.19]\ncut = "via"\nalong = "{along}"\n\n[[pin]]\nname = "A"'
    path = variant(tmp_path, '[[pin]]\nname = "A"', via)
    cell = generate(path, rules)

    # find the cut
    cuts = cell.on("via")
    assert len(cuts) == 1, f"{len(cuts)} via cuts drawn"
    cut = cuts[0]
    half = rules.rule("via_size") // 2
    corners = (cut.x0, cut.y0, cut.x1, cut.y1)
    assert corners == (690 - half, 1190 - half, 690 + half, 1190 + half), f"cut is {corners}"
    assert cut.net == "Y", f"cut is on net {cut.net}"
    assert not [r for r in cell.on("mcon") if r.net == "Y"], "via1 also drew an mcon"

    # measure each landing past the cut
    for layer, side, end in (("met1", "m1_enclose_via", "m1_enclose_via_end"),
                             ("met2", "m2_enclose_via", "m2_enclose_via_end")):
        side, end = rules.rule(side), rules.rule(end)
        landings = [r for r in cell.on(layer) if r.net == "Y"]
        assert len(landings) == 1, f"{len(landings)} {layer} landings drawn"
        landing = landings[0]
        past = (cut.x0 - landing.x0, cut.y0 - landing.y0, landing.x1 - cut.x1, landing.y1 - cut.y1)
        expected = (end, side, end, side) if along == "x" else (side, end, side, end)
        assert all(isinstance(value, int) for value in past), f"{layer} landing {landing} is not whole nm"
        assert past == expected, f"{layer} reaches {past} nm past the cut, expected {expected}"
        say(f"along {along}: {layer} past the cut {past} nm")


@pytest.mark.parametrize("layer", ["met3", "poly", "via"])
def test_wire_on_other_layer_fails(rules, tmp_path, layer):
    path = variant(tmp_path, 'layer = "li1"', f'layer = "{layer}"')
    rejects(path, rules, "wire[0]", repr(layer))


def test_wire_without_layer_fails(rules, tmp_path):
    path = variant(tmp_path, 'layer = "li1"\n', "")
    rejects(path, rules, "wire[0]", "None")


def test_via_of_unknown_cut_fails(rules, tmp_path):
    via = '[[via]]\nnet = "Y"\nat = [3, 1.19]\ncut = "via1"\n\n[[pin]]\nname = "A"'
    path = variant(tmp_path, '[[pin]]\nname = "A"', via)
    rejects(path, rules, "via[0]", "via1")


def test_buffer_lef_obstructs_internal_met2(rules):
    cell = generate(BUFFER, rules)
    shapes = lef_shapes(lef_text(cell))
    drawn = sorted(lef_rect(rect) for rect in cell.on("met2"))
    assert {rect.net for rect in cell.on("met2")} == {"X"}, "buffer met2 is not all on X"
    assert sorted(shapes.get(("OBS", "met2"), [])) == drawn, f"OBS met2 is {shapes.get(('OBS', 'met2'))}"
    say(f"{len(drawn)} met2 rectangles in OBS")


# Bad descriptions, as variants of a small inverter

def variant(tmp_path, old, new, schematic=True):
    text = INVERTER.read_text()
    assert text.count(old) == 1, f"{old!r} is not unique in {INVERTER.name}"
    path = tmp_path / INVERTER.name
    path.write_text(text.replace(old, new))
    if schematic:
        shutil.copy(INVERTER.with_suffix(".spice"), path.with_suffix(".spice"))
    return path


def rejects(path, rules, *words):
    with pytest.raises(DescriptionError) as caught:
        generate(path, rules)
    message = str(caught.value)
    for word in (str(path),) + words:
        assert word in message, f"message {message!r} does not name {word!r}"


def test_inverter_base_generates(rules):
    cell = generate(INVERTER, rules)
    assert cell.width == 1380 and cell.height == 2720, f"inverter is {cell.width} x {cell.height} nm"


def test_device_not_in_schematic_fails(rules, tmp_path):
    path = variant(tmp_path, '["VGND", "XMN", "Y"]', '["VGND", "XMX", "Y"]')
    rejects(path, rules, "chain[1]", "XMX", "not in the schematic")


def test_device_left_out_of_chains_fails(rules, tmp_path):
    path = variant(tmp_path, '[[chain]]\nrow = "n"\nfirst = 1\nitems = ["VGND", "XMN", "Y"]\n\n', "")
    rejects(path, rules, "not placed", "XMN")


def test_chain_nets_not_drain_source_fails(rules, tmp_path):
    path = variant(tmp_path, '["VGND", "XMN", "Y"]', '["VGND", "XMN", "A"]')
    rejects(path, rules, "chain[1]", "XMN", "not VGND and A")


def test_chain_drain_source_swapped_passes(rules, tmp_path):
    path = variant(tmp_path, '["VGND", "XMN", "Y"]', '["Y", "XMN", "VGND"]')
    assert generate(path, rules).rects, "swapped chain drew nothing"


def test_missing_gate_contact_fails(rules, tmp_path):
    path = variant(tmp_path, 'devices = ["XMN", "XMP"]', 'devices = ["XMN"]')
    rejects(path, rules, "no contact", "XMP")


@pytest.mark.parametrize("at", ["[2, 1.155]", "[2, 1.495]", "[1, 1.325]", "[3, 1.19]"])
def test_pin_off_its_li1_fails(rules, tmp_path, at):
    path = variant(tmp_path, "at = [2, 1.325]", f"at = {at}")
    rejects(path, rules, "pin A", "no li1 of net A")


@pytest.mark.parametrize("at", ["[2, 1.16]", "[2, 1.49]"])
def test_pin_on_edge_of_its_li1_passes(rules, tmp_path, at):
    path = variant(tmp_path, "at = [2, 1.325]", f"at = {at}")
    cell = generate(path, rules)
    assert [label.text for label in cell.labels if label.text == "A"] == ["A"], "pin A not labelled"


@pytest.mark.parametrize("old, new, words", [
    ("y = 1.325", "y = 1.327", ("gate[0].y", "1.327")),
    ("[3, 0.5]", "[3, 0.502]", ("wire[0]", "0.502")),
    ("[3, 1.19]", "[3, 1.192]", ("pin Y", "1.192")),
])
def test_off_grid_y_fails(rules, tmp_path, old, new, words):
    rejects(variant(tmp_path, old, new), rules, *words)


def test_next_grid_y_passes(rules, tmp_path):
    path = variant(tmp_path, "y = 1.325", "y = 1.33")
    assert generate(path, rules).rects, "gate at 1.33 drew nothing"


def test_non_manhattan_wire_fails(rules, tmp_path):
    path = variant(tmp_path, "[4, 2.22]]", "[4, 2.225]]")
    rejects(path, rules, "wire[0]", "not Manhattan")


def test_missing_schematic_fails_naming_it(rules, tmp_path):
    path = variant(tmp_path, "sites = 3", "sites = 3", schematic=False)
    rejects(path, rules, str(path.with_suffix(".spice")))


# Device names against the rule table

def schematic_variant(tmp_path, old, new, changes=()):
    path = tmp_path / INVERTER.name
    text = INVERTER.read_text()
    for before, after in changes:
        assert text.count(before) == 1, f"{before!r} is not unique in {INVERTER.name}"
        text = text.replace(before, after)
    path.write_text(text)
    schematic = INVERTER.with_suffix(".spice").read_text()
    assert schematic.count(old) == 1, f"{old!r} is not unique in {INVERTER.with_suffix('.spice').name}"
    path.with_suffix(".spice").write_text(schematic.replace(old, new))
    return path


def rejects_model(path, rules, *words):
    with pytest.raises(DescriptionError) as caught:
        generate(path, rules)
    message = str(caught.value)
    for word in (str(path.with_suffix(".spice")),) + words:
        assert word in message, f"message {message!r} does not name {word!r}"
    say(message)


NFET = "XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15"
PFET = "XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15"
SPECIAL = "sky130_fd_pr__special_nfet_01v8"


@pytest.mark.parametrize("size", ["w=0.36 l=0.15", "w=0.415 l=0.15", "w=0.36 l=0.17"])
def test_narrow_nfet_needs_special_name(rules, tmp_path, size):
    path = schematic_variant(tmp_path, NFET, NFET.replace("w=0.42 l=0.15", size))
    w, l = (value.split("=")[1] for value in size.split())
    rejects_model(path, rules, "XMN", "model sky130_fd_pr__nfet_01v8,", SPECIAL,
                  f"standard nfet of W {w} um and L {l} um")


@pytest.mark.parametrize("size", ["w=0.36 l=0.15", "w=0.415 l=0.15", "w=0.36 l=0.17"])
def test_narrow_special_nfet_passes(rules, tmp_path, size):
    line = NFET.replace("w=0.42 l=0.15", size).replace("sky130_fd_pr__nfet_01v8", SPECIAL)
    path = schematic_variant(tmp_path, NFET, line)
    assert generate(path, rules).rects, f"{SPECIAL} {size} drew nothing"


def test_wide_special_nfet_fails(rules, tmp_path):
    path = schematic_variant(tmp_path, NFET, NFET.replace("sky130_fd_pr__nfet_01v8", SPECIAL))
    rejects_model(path, rules, "XMN", f"model {SPECIAL},", "sky130_fd_pr__nfet_01v8", "W 0.42 um")


def test_special_nfet_past_its_length_fails(rules, tmp_path):
    line = NFET.replace("w=0.42 l=0.15", "w=0.36 l=0.18").replace("sky130_fd_pr__nfet_01v8", SPECIAL)
    path = schematic_variant(tmp_path, NFET, line)
    rejects_model(path, rules, "XMN", SPECIAL, "no standard nfet of W 0.36 um and L 0.18 um")


def test_lvt_pfet_fails(rules, tmp_path):
    path = schematic_variant(tmp_path, PFET, PFET.replace("pfet_01v8 ", "pfet_01v8_lvt "))
    rejects_model(path, rules, "XMP", "sky130_fd_pr__pfet_01v8_lvt", "not a device of the rule table")


def test_narrow_standard_pfet_fails(rules, tmp_path):
    path = schematic_variant(tmp_path, PFET, PFET.replace("w=0.42", "w=0.36"))
    rejects_model(path, rules, "XMP", "sky130_fd_pr__pfet_01v8", "no standard pfet of W 0.36 um")


# Two fingers of 0.36 um are two special devices to Magic, whatever their sum.
FINGERS = (('items = ["VGND", "XMN", "Y"]', 'items = ["VGND", "XMN.1", "Y", "XMN.2", "VGND"]'),
           ('devices = ["XMN", "XMP"]', 'devices = ["XMN.1", "XMN.2", "XMP"]'))


def test_fingers_named_by_their_own_width(rules, tmp_path):
    path = schematic_variant(tmp_path, NFET, NFET.replace("w=0.42", "w=0.72"), changes=FINGERS)
    rejects_model(path, rules, "XMN", "model sky130_fd_pr__nfet_01v8,", SPECIAL, "W 0.36 um")
    path = schematic_variant(tmp_path, NFET, NFET.replace("w=0.42", "w=0.84"), changes=FINGERS)
    generator = Generator(path, rules)
    generator.build()
    assert sorted(generator.placed) == ["XMN.1", "XMN.2", "XMP"], f"placed {sorted(generator.placed)}"


# Unknown tables and keys, duplicate pins

def test_misspelled_table_fails(rules, tmp_path):
    path = variant(tmp_path, "[[wire]]", "[[wires]]")
    rejects(path, rules, "unknown [[wires]]")


@pytest.mark.parametrize("old, new, where, key", [
    ("sites = 3", "sites = 3\nsite = 3", "[cell]", "site"),
    ('row = "n"', 'row = "n"\nlast = 2', "chain[1]", "last"),
    ("y = 1.325", "y = 1.325\ndy = 0.1", "gate[0]", "dy"),
    ('net = "Y"', 'nett = "Y"', "wire[0]", "nett"),
    ('name = "A"', 'name = "A"\nlayer = "li1"', "pin[0]", "layer"),
])
def test_unknown_key_fails(rules, tmp_path, old, new, where, key):
    path = variant(tmp_path, old, new)
    rejects(path, rules, f"{where}: unknown key '{key}'")


@pytest.mark.parametrize("table, where, key", [
    ('[[via]]\nnet = "Y"\nat = [3, 1.19]\nsize = 0.17', "via[0]", "size"),
    ('[[label]]\nname = "Y"\nat = [3, 1.19]\ntext = "Y"', "label[0]", "text"),
])
def test_unknown_key_of_via_and_label_fails(rules, tmp_path, table, where, key):
    path = variant(tmp_path, '[[pin]]\nname = "A"', f'{table}\n\n[[pin]]\nname = "A"')
    rejects(path, rules, f"{where}: unknown key '{key}'")


def test_known_keys_of_via_and_label_pass(rules, tmp_path):
    extra = '[[via]]\nnet = "Y"\nat = [3, 1.19]\nalong = "x"\ncut = "mcon"\n\n' \
            '[[label]]\nname = "Y"\nat = [3, 1.19]\nlayer = "li1"'
    path = variant(tmp_path, '[[pin]]\nname = "A"', f'{extra}\n\n[[pin]]\nname = "A"')
    cell = generate(path, rules)
    assert [label.text for label in cell.labels if not label.pin] == ["Y"], "label Y not drawn"


@pytest.mark.parametrize("old, new, words", [
    ("[cell]", "scale = 1\n\n[cell]", ("unknown key 'scale'",)),
    ("[[chain]]\nrow = \"p\"", "[chains]\nrow = \"p\"", ("unknown [chains]",)),
    ("[cell]", "[[cell]]", ("one [cell] table",)),
    ('[[wire]]', '[wire]', ("[[wire]] tables",)),
    ('name = "A"\nat = [2, 1.325]', 'name = "A"', ("pin[0]: no 'at'",)),
])
def test_misshapen_tables_fail(rules, tmp_path, old, new, words):
    path = variant(tmp_path, old, new)
    rejects(path, rules, *words)


def test_second_pin_of_one_net_fails(rules, tmp_path):
    path = variant(tmp_path, '[[pin]]\nname = "Y"', '[[pin]]\nname = "A"\nat = [2, 1.2]\n\n[[pin]]\nname = "Y"')
    rejects(path, rules, "pin[0] and pin[1] both name A")


def test_pins_of_two_nets_pass(rules):
    cell = generate(INVERTER, rules)
    pins = sorted(label.text for label in cell.labels if label.pin)
    assert pins == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"], f"pins {pins}"


@pytest.mark.parametrize("old, new, words", [
    ('name = "A"', 'name = "A"\nuse = "reset"', "use is signal or clock, not 'reset'"),
    ('name = "A"', 'name = "A"\ndirection = "inout"', "direction is input or output, not 'inout'"),
])
def test_bad_pin_use_or_direction_fails(rules, tmp_path, old, new, words):
    path = variant(tmp_path, old, new)
    rejects(path, rules, f"pin A: {words}")


def test_clock_pin_keeps_its_use(rules, tmp_path):
    path = variant(tmp_path, 'name = "A"', 'name = "A"\nuse = "clock"')
    cell = generate(path, rules)
    assert [(port.name, port.use) for port in cell.ports if port.name == "A"] == [("A", "clock")]


# TAP and [[tap]] tables

def region(rects) -> db.Region:
    shapes = db.Region()
    for rect in rects:
        shapes.insert(db.Box(rect.x0, rect.y0, rect.x1, rect.y1))
    return shapes.merged()


def tap_of(cell, net):
    taps = [rect for rect in cell.on("tap") if rect.net == net]
    assert len(taps) == 1, f"{cell.name} has {len(taps)} taps on {net}"
    return taps[0]


def test_tap_size_and_ports(rules):
    cell = generate(TAP, rules)
    assert (cell.width, cell.height) == (460, 2720), f"TAP is {cell.width} x {cell.height} nm, expected one unithd site"
    ports = [port.name for port in cell.ports]
    assert ports == ["VGND", "VNB", "VPB", "VPWR"], f"TAP ports {ports}"
    assert not cell.on("diff") and not cell.on("poly"), "TAP draws a transistor"
    say(f"TAP {cell.width} x {cell.height} nm, ports {' '.join(ports)}")


def test_tap_p_tap_on_vgnd_under_psdm(rules):
    cell = generate(TAP, rules)
    template = rules.template("drp272")
    tap = tap_of(cell, "VGND")
    assert tap.y1 <= template["nwell_bottom"] - rules.rule("ptap_nwell_space"), f"p tap {tap} reaches nwell"

    # psdm reaches psd.5b past the tap, and no nsdm touches it
    grown = region([tap]).sized(rules.rule("psdm_enclose_tap"))
    assert (grown - region(cell.on("psdm"))).is_empty(), f"psdm does not reach 0.125 um past the p tap {tap}"
    assert (region([tap]) & region(cell.on("nsdm"))).is_empty(), f"nsdm covers the p tap {tap}"

    # contacts of the tap, li1 down to the rail
    contacts = [rect for rect in cell.on("licon") if rect.net == "VGND"]
    assert contacts and all(tap.x0 <= c.x0 and c.x1 <= tap.x1 and tap.y0 <= c.y0 and c.y1 <= tap.y1
                            for c in contacts), f"VGND contacts {contacts} are not on the p tap"
    strap = [rect for rect in cell.on("li1") if rect.net == "VGND" and rect.y0 <= 0 < rect.y1 and rect.x1 < cell.width]
    assert strap and all(strap[0].y1 >= c.y1 for c in contacts), f"no li1 from the VGND rail over the contacts: {strap}"
    say(f"p tap {tap.x0, tap.y0, tap.x1, tap.y1} nm, {len(contacts)} contact")


def test_tap_n_tap_on_vpwr_in_nwell_under_nsdm(rules):
    cell = generate(TAP, rules)
    tap = tap_of(cell, "VPWR")

    # nwell and nsdm reach their enclosures past the tap, and no psdm touches it
    for layer, rule in (("nwell", "nwell_enclose_ntap"), ("nsdm", "nsdm_enclose_tap")):
        grown = region([tap]).sized(rules.rule(rule))
        assert (grown - region(cell.on(layer))).is_empty(), \
            f"{layer} does not reach {rules.kit_names[rule]} {rules.rule(rule)} nm past the n tap {tap}"
    assert (region([tap]) & region(cell.on("psdm"))).is_empty(), f"psdm covers the n tap {tap}"
    contacts = [rect for rect in cell.on("licon") if rect.net == "VPWR"]
    assert len(contacts) == 2, f"n tap has {len(contacts)} contacts, expected 2"
    strap = [rect for rect in cell.on("li1") if rect.net == "VPWR" and rect.y1 == cell.height and rect.x1 < cell.width]
    assert strap and strap[0].y0 <= min(c.y0 for c in contacts), f"no li1 from the VPWR rail over the contacts: {strap}"
    say(f"n tap {tap.x0, tap.y0, tap.x1, tap.y1} nm, {len(contacts)} contacts")


def test_tap_bands_keep_their_row_edge_strips(rules):
    cell = generate(TAP, rules)
    nsdm = sorted((r.x0, r.y0, r.x1, r.y1) for r in cell.on("nsdm"))
    psdm = sorted((r.x0, r.y0, r.x1, r.y1) for r in cell.on("psdm"))
    assert nsdm == [(0, -190, 460, 190), (0, 1395, 460, 2530)], f"TAP nsdm {nsdm}"
    assert psdm == [(0, 190, 460, 975), (0, 2530, 460, 2910)], f"TAP psdm {psdm}"
    assert (region(cell.on("nsdm")) & region(cell.on("psdm"))).is_empty(), "nsdm and psdm overlap"


def test_cell_without_taps_keeps_whole_bands(and2, rules):
    template = rules.template("drp272")
    width = and2.cell.width
    for layer, bottom, top in (("nsdm", "nsdm_bottom", "nsdm_top"), ("psdm", "psdm_bottom", "psdm_top")):
        bands = [(r.x0, r.y0, r.x1, r.y1) for r in and2.cell.on(layer)]
        assert bands == [(0, template[bottom], width, template[top])], f"DRP_AND2_1 {layer} is {bands}"


def test_tap_window_beside_a_chain(rules, tmp_path):
    # a p tap at column 6 of a four-site inverter: its psdm runs out to the right side
    tap = '[[tap]]\nrow = "n"\nat = 6\ny = [0.36, 0.8]\n\n[[pin]]\nname = "A"'
    path = variant(tmp_path, '[[pin]]\nname = "A"', tap)
    path.write_text(path.read_text().replace("sites = 3", "sites = 4"))
    cell = generate(path, rules)
    nsdm = sorted((r.x0, r.y0, r.x1, r.y1) for r in cell.on("nsdm"))
    psdm = sorted((r.x0, r.y0, r.x1, r.y1) for r in cell.on("psdm"))
    assert nsdm == [(0, -190, 1170, 1015), (1170, -190, 1840, 190)], f"nsdm {nsdm}"
    assert psdm == [(0, 1355, 1840, 2910), (1170, 190, 1840, 975)], f"psdm {psdm}"
    say(f"nsdm {nsdm}, psdm {psdm}")


def tap_variant(tmp_path, old, new, count=1):
    text = TAP.read_text()
    assert text.count(old) == count, f"{old!r} is found {text.count(old)} times in {TAP.name}"
    path = tmp_path / TAP.name
    path.write_text(text.replace(old, new))
    shutil.copy(TAP.with_suffix(".spice"), path.with_suffix(".spice"))
    return path


@pytest.mark.parametrize("old, new, words", [
    ('row = "n"', 'row = "x"', ("tap[0]", "row must be 'n'", "'x'")),
    ('row = "p"', 'row = "p"\nsize = 0.2', ("tap[1]: unknown key 'size'",)),
    ("y = [1.6, 2.36]", "", ("tap[1]: no 'y'",)),
    ("y = [1.6, 2.36]", "y = 1.6", ("tap[1]", "y must be [bottom, top]")),
    ("y = [1.6, 2.36]", "y = [2.36, 1.6]", ("tap[1]", "not above bottom")),
    ("y = [0.36, 0.8]", "y = [0.36, 0.8]\nwidth = 0.16", ("tap[0]", "0.16 um wide", "narrower than its 0.17 um contact")),
    ("y = [0.36, 0.8]", "y = [0.36, 0.765]\nwidth = 0.19", ("tap[0]", "0.405 um tall", "licon.7 0.12 um")),
    ("y = [0.36, 0.8]", "y = [0.36, 0.77]", ("tap[0]", "0.0697 um2", "nsd.10b")),
    ("y = [0.36, 0.8]", "y = [0.36, 0.8]\nwidth = 0.175", ("tap[0]", "does not centre on column 1")),
    ("y = [0.36, 0.8]", "y = [0.36, 0.855]", ("tap[0]", "psdm must reach psd.5b 0.125 um", "0.19 to 0.975 um")),
    ("y = [0.36, 0.8]", "y = [0.31, 0.8]", ("tap[0]", "psdm must reach psd.5b 0.125 um")),
    ("y = [1.6, 2.36]", "y = [1.515, 2.36]", ("tap[1]", "nsdm must reach nsd.5b 0.125 um", "1.395 to 2.53 um")),
    ("y = [1.6, 2.36]", "y = [1.6, 2.41]", ("tap[1]", "nsdm must reach nsd.5b 0.125 um")),
    ("at = 1\ny = [0.36, 0.8]", "at = 1\ny = [0.36, 0.8]\nwidth = 0.2", ("tap[0]", "within 0.135 um of the cell side")),
    ('at = 1\ny = [1.6', 'at = 1.5\ny = [1.6', ("tap[1]", "1.5", "half sites")),
])
def test_bad_tap_table_fails(rules, tmp_path, old, new, words):
    path = tap_variant(tmp_path, old, new)
    with pytest.raises(DescriptionError) as caught:
        generate(path, rules)
    message = str(caught.value)
    for word in (str(path),) + words:
        assert word in message, f"message {message!r} does not name {word!r}"
    say(message.replace(str(path), TAP.name))


@pytest.mark.parametrize("old, new", [
    ("y = [0.36, 0.8]", "y = [0.36, 0.77]\nwidth = 0.19"),
    ("y = [0.36, 0.8]", "y = [0.36, 0.775]"),
    ("y = [0.36, 0.8]", "y = [0.36, 0.85]"),
    ("y = [0.36, 0.8]", "y = [0.315, 0.8]"),
    ("y = [1.6, 2.36]", "y = [1.52, 2.36]"),
    ("y = [1.6, 2.36]", "y = [1.6, 2.405]"),
    ("at = 1\ny = [0.36, 0.8]", "at = 1\ny = [0.36, 0.8]\nwidth = 0.19"),
])
def test_tap_at_its_limits_passes(rules, tmp_path, old, new):
    path = tap_variant(tmp_path, old, new)
    cell = generate(path, rules)
    assert len(cell.on("tap")) == 2, f"{new!r} drew {len(cell.on('tap'))} taps"


def test_tap_too_close_to_diffusion_fails(rules, tmp_path):
    # the inverter's n diffusion ends at 0.815 um, so a tap at column 5 is 0.25 um from it
    tap = '[[tap]]\nrow = "n"\nat = 5\ny = [0.36, 0.8]\n\n[[pin]]\nname = "A"'
    path = variant(tmp_path, '[[pin]]\nname = "A"', tap)
    rejects(path, rules, "tap[0]", "0.250 um from the n diffusion", "difftap.3 0.27 um")


@pytest.mark.parametrize("column, words", [(2, "0.060 um from the tap[0]"), (3, None)])
def test_second_tap_spacing(rules, tmp_path, column, words):
    # a second n row tap beside the first in a two-site TAP
    extra = f'y = [0.36, 0.8]\n\n[[tap]]\nrow = "n"\nat = {column}\ny = [0.36, 0.8]'
    path = tap_variant(tmp_path, "y = [0.36, 0.8]", extra)
    path.write_text(path.read_text().replace("sites = 1", "sites = 2"))
    if words is None:
        cell = generate(path, rules)
        psdm = sorted((r.x0, r.y0, r.x1, r.y1) for r in cell.on("psdm"))
        assert (0, 190, 920, 975) in psdm, f"the two p taps do not share one psdm window: {psdm}"
        return
    rejects(path, rules, "tap[1]", words, "difftap.3 0.27 um")


@pytest.mark.parametrize("space, fails", [("0.145", False), ("0.15", True)])
def test_tap_implant_clear_of_opposite_diffusion(tmp_path, space, fails):
    # A 0.59 um p tap at column 6 of a four-site inverter lies 0.27 um from the n
    # diffusion, which ends at 0.815 um, so its psdm comes within 0.145 um.
    rules = rule_variant(tmp_path, "implant_opposite_space", space)
    tap = '[[tap]]\nrow = "n"\nat = 6\ny = [0.36, 0.8]\nwidth = 0.59\n\n[[pin]]\nname = "A"'
    path = variant(tmp_path, '[[pin]]\nname = "A"', tap)
    path.write_text(path.read_text().replace("sites = 3", "sites = 4"))
    if not fails:
        cell = generate(path, rules)
        assert [(r.x0, r.x1) for r in cell.on("tap")] == [(1085, 1675)], f"taps {cell.on('tap')}"
        return
    rejects(path, rules, "tap[0]", "psdm over the tap comes 0.145 um from the n diffusion", f"nsd.7 {space} um")
