# LEF abstract tests

import os
import re
from dataclasses import replace
from pathlib import Path

import klayout.db as db
import pytest

from knurlcell.generator import generate
from knurlcell.geometry import Label, Rect
from knurlcell.geometry import Port
from knurlcell.lef import LefError, antenna_areas, lef_text, macro_class, site_lef_text, write_lef, write_site_lef
from knurlcell.rules import DEFAULT_TABLE, RuleTable

from conftest import write_table

ROOT = Path(__file__).resolve().parent.parent
AND2 = ROOT / "cells" / "DRP_AND2_1.toml"
CASES = Path(__file__).parent / "cases"
INVERTER = CASES / "desc_inv.toml"
BUFFER = CASES / "desc_buf.toml"
TAP = ROOT / "cells" / "TAP.toml"
SUPPLIES = ("VPWR", "VGND", "VPB", "VNB")


def say(text: str):
    print(f"lef: {text}", flush=True)


@pytest.fixture(scope="module")
def and2(rules):
    return generate(AND2, rules)


def nm(word: str) -> int:
    return round(float(word) * 1000)


def macro(text: str) -> dict[str, dict]:
    """Statements, properties and shapes of each PIN and of OBS."""
    blocks: dict[str, dict] = {}
    block = layer = None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["PIN"]:
            block = blocks.setdefault(words[1], {"order": [], "values": {}, "shapes": {}})
        elif words == ["OBS"]:
            block = blocks.setdefault("OBS", {"order": [], "values": {}, "shapes": {}})
        elif words[:1] == ["END"] and len(words) == 2 and words[1] in blocks:
            block = None
        elif block is None:
            continue
        elif words[:1] == ["LAYER"]:
            layer = words[1]
        elif words[:1] == ["RECT"]:
            block["shapes"].setdefault(layer, []).append(tuple(nm(word) for word in words[1:5]))
        elif words and words[0] != "END":
            block["order"].append(words[0])
            block["values"][words[0]] = words[1] if len(words) > 2 else None
    return blocks


def merged(boxes) -> db.Region:
    shapes = db.Region()
    for x0, y0, x1, y1 in boxes:
        shapes.insert(db.Box(x0, y0, x1, y1))
    return shapes.merged()


def corners(rect: Rect) -> tuple[int, int, int, int]:
    return rect.x0, rect.y0, rect.x1, rect.y1


# Antenna areas against hand calculations

def test_inverter_input_gate_area_by_hand(rules):
    # A drives XMN and XMP, each W 0.42 um by L 0.15 um
    hand = 0.42 * 0.15 + 0.42 * 0.15
    blocks = macro(lef_text(generate(INVERTER, rules)))
    assert blocks["A"]["values"].get("ANTENNAGATEAREA") == f"{hand:.6f}", \
        f"TEST_INV A: ANTENNAGATEAREA {blocks['A']['values'].get('ANTENNAGATEAREA')}, by hand {hand:.6f}"
    assert "ANTENNADIFFAREA" not in blocks["A"]["values"], "TEST_INV A has an ANTENNADIFFAREA"
    say(f"TEST_INV A gate area {hand:.6f} um2")


def test_inverter_output_diff_area_by_hand(rules):
    # Y contacts one island in each row, from the gate edge (gate at column 2, L 0.15) to the
    # diffusion end past the contact (contact at column 3, half a licon and its diff enclosure)
    half_site = 0.23
    end = rules.rule("licon_size") / 2000 + rules.rule("diff_enclose_licon") / 1000
    island = (3 * half_site + end) - (2 * half_site + 0.15 / 2)
    hand = 0.42 * island + 0.42 * island
    blocks = macro(lef_text(generate(INVERTER, rules)))
    assert blocks["Y"]["values"].get("ANTENNADIFFAREA") == f"{hand:.6f}", \
        f"TEST_INV Y: ANTENNADIFFAREA {blocks['Y']['values'].get('ANTENNADIFFAREA')}, by hand {hand:.6f}"
    assert "ANTENNAGATEAREA" not in blocks["Y"]["values"], "TEST_INV Y drives no gate but has an ANTENNAGATEAREA"
    say(f"TEST_INV Y diffusion {island:.3f} um islands, area {hand:.6f} um2")


def test_and2_clk_gate_area_by_hand(and2):
    # six precharge pfets W 0.42 by L 0.15, four footers W 0.84 (two fingers of 0.42) by L 0.15
    hand = 6 * 0.42 * 0.15 + 4 * 0.84 * 0.15
    blocks = macro(lef_text(and2))
    assert blocks["CLK"]["values"].get("ANTENNAGATEAREA") == f"{hand:.6f}", \
        f"DRP_AND2_1 CLK: ANTENNAGATEAREA {blocks['CLK']['values'].get('ANTENNAGATEAREA')}, by hand {hand:.6f}"
    say(f"DRP_AND2_1 CLK gate area {hand:.6f} um2")


def test_and2_data_inputs_gate_area_by_hand(and2):
    # each data rail drives two stack nfets W 0.42 by L 0.15
    hand = 2 * 0.42 * 0.15
    blocks = macro(lef_text(and2))
    for pin in ("A_T", "A_F", "B_T", "B_F"):
        assert blocks[pin]["values"].get("ANTENNAGATEAREA") == f"{hand:.6f}", \
            f"DRP_AND2_1 {pin}: ANTENNAGATEAREA {blocks[pin]['values'].get('ANTENNAGATEAREA')}, by hand {hand:.6f}"
    say(f"DRP_AND2_1 data input gate area {hand:.6f} um2")


def test_and2_output_areas_by_hand(and2, rules):
    # Y_T: the n island runs from XMNINV_T's gate (column 3) past the contact at column 4 to the
    # diffusion end, W 0.42; the p island lies between the two XMPINV_T fingers (columns 3 and 5),
    # W 0.84 / 2; the keeper XMPKP_T (W 0.42, L 0.15) takes Y_T on its gate
    half_site, length = 0.23, 0.15
    end = rules.rule("licon_size") / 2000 + rules.rule("diff_enclose_licon") / 1000
    n_island = (4 * half_site + end) - (3 * half_site + length / 2)
    p_island = (5 * half_site - length / 2) - (3 * half_site + length / 2)
    diff = 0.42 * n_island + 0.84 / 2 * p_island
    gate = 0.42 * 0.15
    blocks = macro(lef_text(and2))
    for pin in ("Y_T", "Y_F"):
        values = blocks[pin]["values"]
        assert values.get("ANTENNADIFFAREA") == f"{diff:.6f}", \
            f"DRP_AND2_1 {pin}: ANTENNADIFFAREA {values.get('ANTENNADIFFAREA')}, by hand {diff:.6f}"
        assert values.get("ANTENNAGATEAREA") == f"{gate:.6f}", \
            f"DRP_AND2_1 {pin}: ANTENNAGATEAREA {values.get('ANTENNAGATEAREA')}, by hand {gate:.6f}"
    say(f"DRP_AND2_1 Y_T islands {n_island:.3f} and {p_island:.3f} um, diffusion {diff:.6f} um2, gate {gate:.6f} um2")


def test_antenna_areas_in_nm2(and2):
    gate, diff = antenna_areas(and2, "A_T")
    assert (gate, diff) == (2 * 420 * 150, 0), f"DRP_AND2_1 A_T: gate {gate} nm2, diffusion {diff} nm2"


# Statement order and symmetry

def test_antenna_lines_sit_between_use_and_port(and2):
    blocks = macro(lef_text(and2))
    for port in and2.ports:
        order = blocks[port.name]["order"]
        assert order[:2] == ["DIRECTION", "USE"], f"PIN {port.name} begins {order[:2]}"
        assert order[-1] == "PORT", f"PIN {port.name} ends {order[-1]}"
        found = [word for word in order if word.startswith("ANTENNA")]
        expected = sorted(found, key=["ANTENNAGATEAREA", "ANTENNADIFFAREA"].index)
        assert found == expected, f"PIN {port.name}: {found}, the kit writes gate area first"
    say(f"{len(and2.ports)} pins in DIRECTION, USE, ANTENNA, PORT order")


def test_clock_pin_is_use_clock_with_gate_area(and2):
    blocks = macro(lef_text(and2))
    assert "USE CLOCK ;" in lef_text(and2).split("PIN CLK")[1].split("END CLK")[0], "CLK is not USE CLOCK"
    assert "ANTENNAGATEAREA" in blocks["CLK"]["values"], "CLK lost its gate area"


def test_supply_pins_carry_no_antenna(and2):
    blocks = macro(lef_text(and2))
    for name in SUPPLIES:
        found = [word for word in blocks[name]["order"] if word.startswith("ANTENNA")]
        assert not found, f"PIN {name} has {found}"


def test_symmetry_as_in_the_kit(and2):
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lef" / "sky130_fd_sc_hd.lef"
    text = kit.read_text()
    macros = len(re.findall(r"^MACRO ", text, re.M))
    kinds = set(re.findall(r"^\s*SYMMETRY (.*?) ;", text, re.M))
    assert macros and kinds == {"X Y R90"}, f"{kit}: {macros} macros, SYMMETRY {kinds}"
    lines = lef_text(and2).splitlines()
    assert "  SYMMETRY X Y R90 ;" in lines, "DRP_AND2_1 LEF does not write SYMMETRY X Y R90"
    say(f"SYMMETRY X Y R90, as on all {macros} hd macros")


# Ports and obstructions

def test_signal_port_is_its_labelled_pin_shape(and2):
    blocks = macro(lef_text(and2))
    for label in and2.labels:
        if not label.pin or label.text in SUPPLIES:
            continue
        under = [corners(rect) for rect in and2.on("li1_pin") if rect.contains(label.x, label.y)]
        assert blocks[label.text]["shapes"] == {"li1": under}, \
            f"PIN {label.text} holds {blocks[label.text]['shapes']}, its li1_pin is {under}"
    say("every signal PORT is its li1_pin shape")


def test_supply_ports_are_rails_and_wells(and2):
    blocks = macro(lef_text(and2))
    width = and2.width
    assert blocks["VGND"]["shapes"] == {"met1": [(0, -240, width, 240)]}, f"VGND: {blocks['VGND']['shapes']}"
    assert blocks["VPWR"]["shapes"] == {"met1": [(0, 2480, width, 2960)]}, f"VPWR: {blocks['VPWR']['shapes']}"
    assert list(blocks["VPB"]["shapes"]) == ["nwell"], f"VPB: {blocks['VPB']['shapes']}"
    assert list(blocks["VNB"]["shapes"]) == ["pwell"], f"VNB: {blocks['VNB']['shapes']}"
    for name in ("VGND", "VPWR"):
        assert blocks[name]["values"].get("SHAPE") == "ABUTMENT", f"{name} is not SHAPE ABUTMENT"


@pytest.mark.parametrize("description", [AND2, BUFFER], ids=["and2", "buffer"])
def test_obs_holds_the_rest_of_the_metal(rules, description):
    cell = generate(description, rules)
    blocks = macro(lef_text(cell))
    for layer in ("li1", "met1", "met2"):
        drawn = merged(corners(rect) for rect in cell.on(layer))
        ported = merged(box for name, block in blocks.items() if name != "OBS"
                        for box in block["shapes"].get(layer, []))
        obstructed = merged(blocks["OBS"]["shapes"].get(layer, []))
        assert (drawn ^ (ported | obstructed)).is_empty(), \
            f"{cell.name} {layer}: PIN and OBS differ from the drawn metal by {(drawn ^ (ported | obstructed)).area()} nm2"
        assert (ported & obstructed).is_empty(), \
            f"{cell.name} {layer}: OBS overlaps a PIN by {(ported & obstructed).area()} nm2"
    say(f"{cell.name}: PIN and OBS cover li1, met1 and met2 without overlap")


def test_signal_wiring_goes_to_obs(and2):
    blocks = macro(lef_text(and2))
    wiring = [corners(rect) for rect in and2.on("met2") if rect.net == "A_T"]
    assert wiring, "DRP_AND2_1 has no met2 on A_T"
    assert set(wiring) <= set(blocks["OBS"]["shapes"].get("met2", [])), "A_T met2 is not in OBS"
    for name, block in blocks.items():
        if name not in ("OBS", "VGND", "VPWR"):
            assert set(block["shapes"]) <= {"li1", "nwell", "pwell"}, f"PIN {name} holds {sorted(block['shapes'])}"


# Failures

def fails(cell, *words):
    with pytest.raises(LefError) as caught:
        lef_text(cell)
    message = str(caught.value)
    for word in words:
        assert word in message, f"message {message!r} does not name {word!r}"
    say(f"rejected: {message}")


def test_input_on_diffusion_alone_has_diffusion_area(rules):
    # an antenna diode's input, as the kit's diode_2 has, reaches diffusion and no gate
    cell = generate(INVERTER, rules)
    cell.ports = [replace(port, direction="input") if port.name == "Y" else port for port in cell.ports]
    values = macro(lef_text(cell))["Y"]["values"]
    assert "ANTENNADIFFAREA" in values and "ANTENNAGATEAREA" not in values, values
    say(f"input Y on diffusion alone: {values}")


def test_input_with_no_gate_and_no_diffusion_fails(rules):
    cell = generate(INVERTER, rules)
    cell.add("li1", 1100, 1000, 1270, 1170, "B")
    cell.add("li1_pin", 1100, 1000, 1270, 1170, "B")
    cell.label("li1_label", 1185, 1085, "B", pin=True)
    cell.ports.append(Port("B", "input"))
    fails(cell, "TEST_INV", "pin B", "no gate and reaches no diffusion")


def test_output_with_no_diffusion_fails(rules):
    cell = generate(INVERTER, rules)
    cell.ports = [replace(port, direction="output") if port.name == "A" else port for port in cell.ports]
    fails(cell, "TEST_INV", "pin A", "no diffusion")


def test_failed_cell_writes_no_lef(rules, tmp_path):
    cell = generate(INVERTER, rules)
    cell.ports = [replace(port, direction="output") if port.name == "A" else port for port in cell.ports]
    path = tmp_path / "TEST_INV.lef"
    with pytest.raises(LefError):
        write_lef(cell, path)
    assert not list(tmp_path.iterdir()), f"left {[item.name for item in tmp_path.iterdir()]}"


def test_pin_without_pin_shape_fails(rules):
    cell = generate(INVERTER, rules)
    label = next(label for label in cell.labels if label.text == "A")
    cell.rects = [rect for rect in cell.rects
                  if not (rect.layer == "li1_pin" and rect.contains(label.x, label.y))]
    fails(cell, "TEST_INV", "pin A", "li1_pin")


def test_port_without_pin_label_fails(rules):
    cell = generate(INVERTER, rules)
    label = next(label for label in cell.labels if label.text == "A")
    cell.labels.remove(label)
    cell.rects = [rect for rect in cell.rects
                  if not (rect.layer == "li1_pin" and rect.contains(label.x, label.y))]
    fails(cell, "TEST_INV", "pin A", "no labelled pin shape")


def test_pin_shape_without_label_fails(rules):
    cell = generate(INVERTER, rules)
    cell.add("li1_pin", 1100, 1000, 1270, 1170)
    fails(cell, "TEST_INV", "li1_pin", "(1.1, 1)", "no pin label")


def test_pin_shape_under_two_pins_fails(rules):
    cell = generate(INVERTER, rules)
    label = next(label for label in cell.labels if label.text == "A")
    cell.labels.append(Label(label.layer, label.x, label.y, "Y", pin=True))
    fails(cell, "TEST_INV", "pins A and Y")


def test_touching_pin_shapes_join_one_port(rules):
    cell = generate(INVERTER, rules)
    label = next(label for label in cell.labels if label.text == "A")
    shape = next(rect for rect in cell.on("li1_pin") if rect.contains(label.x, label.y))
    extra = cell.add("li1_pin", shape.x0, shape.y1, shape.x1, shape.y1 + 170, "A")
    blocks = macro(lef_text(cell))
    assert corners(extra) in blocks["A"]["shapes"]["li1"], f"PIN A holds {blocks['A']['shapes']}"


def test_pin_shape_one_step_apart_stays_unlabelled(rules):
    cell = generate(INVERTER, rules)
    label = next(label for label in cell.labels if label.text == "A")
    shape = next(rect for rect in cell.on("li1_pin") if rect.contains(label.x, label.y))
    step = rules.grid
    cell.add("li1_pin", shape.x0, shape.y1 + step, shape.x1, shape.y1 + step + 170)
    fails(cell, "TEST_INV", "li1_pin", "no pin label")


def test_unlabelled_pin_shape_joins_the_port_it_was_given(rules):
    # the reader gives a kit pin square with no label of its own its port in Rect.net
    cell = generate(INVERTER, rules)
    extra = cell.add("li1_pin", 1100, 1000, 1270, 1170, "A")
    blocks = macro(lef_text(cell))
    assert corners(extra) in blocks["A"]["shapes"]["li1"], f"PIN A holds {blocks['A']['shapes']}"
    assert all(corners(extra) not in block["shapes"].get("li1", []) for name, block in blocks.items()
               if name != "A"), "the square went to another pin too"
    say("unlabelled pin square of A is written under PIN A")


def test_unlabelled_pin_shape_of_no_port_fails(rules):
    cell = generate(INVERTER, rules)
    cell.add("li1_pin", 1100, 1000, 1270, 1170, "NOKIT")
    fails(cell, "TEST_INV", "li1_pin", "(1.1, 1)", "no pin label")


def test_pin_label_of_no_port_fails(rules):
    cell = generate(INVERTER, rules)
    cell.labels = [replace(label, text="B") if label.text == "A" else label for label in cell.labels]
    fails(cell, "TEST_INV", "pin label B", "not a port")


# Tap cell

def test_tap_lef_has_supply_pins_only(rules):
    cell = generate(TAP, rules)
    text = lef_text(cell)
    blocks = macro(text)
    pins = [name for name in blocks if name != "OBS"]
    assert pins == ["VGND", "VNB", "VPB", "VPWR"], f"TAP LEF pins {pins}"
    assert "ANTENNA" not in text, "TAP LEF carries an antenna area"
    lines = text.splitlines()
    for line in ("  CLASS CORE WELLTAP ;", "  SIZE 0.46 BY 2.72 ;", "  SITE unithd ;"):
        assert line in lines, f"TAP LEF has no '{line.strip()}'"
    assert blocks["VGND"]["shapes"] == {"met1": [(0, -240, 460, 240)]}, f"VGND: {blocks['VGND']['shapes']}"
    assert blocks["VPWR"]["shapes"] == {"met1": [(0, 2480, 460, 2960)]}, f"VPWR: {blocks['VPWR']['shapes']}"
    assert list(blocks["OBS"]["shapes"]) == ["li1"], f"TAP OBS holds {sorted(blocks['OBS']['shapes'])}"
    say(f"TAP pins {' '.join(pins)}, OBS li1 {len(blocks['OBS']['shapes']['li1'])} rectangles")


def test_macro_class(rules, and2, tmp_path):
    tap = generate(TAP, rules)
    assert macro_class(tap) == "CORE WELLTAP", f"TAP is CLASS {macro_class(tap)}"
    assert macro_class(and2) == "CORE", f"DRP_AND2_1 is CLASS {macro_class(and2)}"

    # a tap with a signal port, and supplies with no tap, are plain core cells
    tap.ports.append(Port("A", "input"))
    assert macro_class(tap) == "CORE", "a tap cell with a signal port is still a WELLTAP"
    bare = tmp_path / TAP.name
    text = TAP.read_text()
    bare.write_text(text[:text.index("[[tap]]")])
    (tmp_path / "TAP.spice").write_text(TAP.with_suffix(".spice").read_text())
    rails = generate(bare, rules)
    assert not rails.on("tap") and macro_class(rails) == "CORE", f"a cell of rails alone is CLASS {macro_class(rails)}"


# Site LEF

DRP333_SITE = """# Generated by knurlcell from the rule table (make lef). Do not edit.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
SITE drp333
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 3.33 ;
END drp333
END LIBRARY
"""


def test_site_lef_of_drp333(rules, tmp_path):
    assert site_lef_text(rules, "drp333") == DRP333_SITE, site_lef_text(rules, "drp333")
    path = write_site_lef(rules, "drp333", tmp_path / "drp333.lef")
    assert path.read_text() == DRP333_SITE, f"{path} differs from the SITE text"
    say("SITE drp333 0.48 BY 3.33")


def test_site_lef_follows_the_rule_table(tmp_path):
    text = DEFAULT_TABLE.read_text()
    head = "[template.drp333]\nheight = 3.33\n"
    assert text.count(head) == 1, f"{DEFAULT_TABLE}: no single drp333 height"
    path = write_table(tmp_path, text.replace(head, "[template.drp333]\nheight = 3.335\n"))
    lines = site_lef_text(RuleTable(path), "drp333").splitlines()
    assert "  SIZE 0.48 BY 3.335 ;" in lines, f"site LEF {lines}"


@pytest.mark.parametrize("template, words", [
    ("drp272", ("template drp272", "kit's site unithd")),
    ("nokit", ("template nokit", "no template 'nokit'")),
])
def test_site_lef_refused(rules, tmp_path, template, words):
    with pytest.raises(LefError) as caught:
        write_site_lef(rules, template, tmp_path / "site.lef")
    message = str(caught.value)
    for word in (str(rules.path),) + words:
        assert word in message, f"message {message!r} does not name {word!r}"
    assert not list(tmp_path.iterdir()), f"left {[item.name for item in tmp_path.iterdir()]}"
    say(f"refused: {message}")


def test_site_lef_without_site_width_fails(tmp_path):
    text = DEFAULT_TABLE.read_text()
    line = "site_width = 0.48\n"
    assert text.count(line) == 1, f"{DEFAULT_TABLE}: no single drp333 site_width"
    path = write_table(tmp_path, text.replace(line, ""))
    with pytest.raises(LefError) as caught:
        site_lef_text(RuleTable(path), "drp333")
    message = str(caught.value)
    for word in (str(path), "template drp333", "site_width"):
        assert word in message, f"message {message!r} does not name {word!r}"
    say(f"refused: {message}")
