# Source cell generator tests

import shutil
from pathlib import Path

import gdstk
import pytest

from knurlcell.gds import write_gds
from knurlcell.generator import DescriptionError, Generator, generate
from knurlcell.lef import lef_text
from knurlcell.rules import RuleTable

ROOT = Path(__file__).resolve().parent.parent
AND2 = ROOT / "cells" / "DRP_AND2_1.toml"
INVERTER = Path(__file__).parent / "cases" / "desc_inv.toml"
INTERNAL = ("DYN_T", "DYN_F", "STK", "FOOT")


@pytest.fixture(scope="module")
def rules():
    return RuleTable()


@pytest.fixture(scope="module")
def and2(rules):
    generator = Generator(AND2, rules)
    generator.build()
    return generator


# DRP_AND2_1

def test_and2_generates(rules):
    cell = generate(AND2, rules)
    assert cell.name == "DRP_AND2_1", f"generated {cell.name}"
    assert cell.rects, "no shapes drawn"


def test_and2_places_every_schematic_device(and2):
    placed = {name.split(".")[0] for name in and2.placed}
    devices = set(and2.circuit.devices)
    assert placed == devices, f"missing {sorted(devices - placed)}, extra {sorted(placed - devices)}"
    assert {"XMNFOOT.1", "XMNFOOT.2"} <= set(and2.placed), "footer is not drawn as two fingers"


def test_and2_gate_poly_crosses_each_device(and2):
    cell = and2.cell
    for name, place in and2.placed.items():
        net = and2.circuit.devices[name.split(".")[0]].gate
        crossing = [r for r in cell.on("poly") if r.net == net and r.x0 < place["x"] < r.x1
                    and r.y0 < place["bottom"] and r.y1 > place["top"]]
        assert crossing, f"no {net} poly crosses the diffusion of {name} at x {place['x']} nm"


def test_and2_size_is_14_unithd_sites(and2):
    cell = and2.cell
    assert cell.width == 6440 == 14 * 460, f"width is {cell.width} nm, expected 6440"
    assert cell.height == 2720, f"height is {cell.height} nm, expected 2720"
    outline = [(r.x0, r.y0, r.x1, r.y1) for r in cell.on("prboundary")]
    assert outline == [(0, 0, 6440, 2720)], f"prboundary is {outline}"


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
    assert "  SIZE 6.44 BY 2.72 ;" in text.splitlines(), "LEF SIZE is not 6.44 BY 2.72"
    for port in and2.circuit.ports:
        assert f"  PIN {port}" in text.splitlines(), f"LEF has no PIN {port}"
        assert f"  END {port}" in text.splitlines(), f"LEF PIN {port} is not closed"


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
