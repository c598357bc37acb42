# Net and device tracer tests

import time
import tomllib
from collections import Counter
from dataclasses import replace
from pathlib import Path

import pytest

from knurlcell.gds import write_gds
from knurlcell.generator import generate
from knurlcell.geometry import Cell
from knurlcell.layout import read_gds
from knurlcell.spice import read_subcircuit
from knurlcell.trace import Device, TraceError, compare_devices, trace

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
AND2 = ROOT / "cells" / "DRP_AND2_1.toml"
NFET = "sky130_fd_pr__nfet_01v8"

# case: (kind, vt, W, L, gate, source, drain, model) of its one device
GOOD = {
    "nfet": ("nfet", "standard", 420, 150, "A", "VGND", "Y", NFET),
    "special_nfet": ("nfet", "standard", 360, 150, "A", "VGND", "Y", "sky130_fd_pr__special_nfet_01v8"),
    "hvt_pfet": ("pfet", "hvt", 420, 150, "A", "VPWR", "Y", "sky130_fd_pr__pfet_01v8_hvt"),
    "turned": ("nfet", "standard", 420, 150, "A", "VGND", "Y", NFET),
    "unlabelled": ("nfet", "standard", 420, 150, "A", "VGND", "net_765_300", NFET),
}

# case: words the error must contain, with the place
BROKEN = {
    "short": "short between Y and Z: labels at (1.025, 0.515) um and (1.025, 0.4) um are on one net",
    "open": "open on VGND: labels at (0.355, 0.515) um and (1.025, 0.515) um are on two unconnected nets",
    "narrow_pfet": "gate (0.615, 0.3) to (0.765, 0.66) um: no kit device for pfet standard w=0.36 l=0.15",
    "partial_gate": "gate (0.615, 0.5) to (0.765, 0.72) um: poly does not cross the diffusion fully",
    "one_side": "gate (1.03, 0.3) to (1.18, 0.72) um: only the left side reaches a diffusion piece",
}


def say(text: str):
    print(f"trace: {text}", flush=True)


@pytest.fixture(scope="module")
def written(layout_cases) -> Path:
    return layout_cases


def read_case(folder: Path, name: str, rules) -> Cell:
    return read_gds(folder / f"trace_{name}.gds", f"TRACE_{name.upper()}", rules, "drp272")


def key(device: Device) -> tuple:
    return (device.kind, device.vt, device.w, device.l, device.gate, device.source, device.drain, device.model)


# single devices

@pytest.mark.parametrize("name", GOOD)
def test_device(written, rules, name):
    cell = read_case(written, name, rules)
    traced = trace(cell)
    assert [key(device) for device in traced.devices] == [GOOD[name]], traced.devices
    device = traced.devices[0]
    assert cell.rects[device.poly].layer == "poly" and cell.rects[device.diff].layer == "diff"
    say(f"TRACE_{name.upper()}: {' '.join(map(str, GOOD[name]))}")


def test_nets_of_each_shape(written, rules):
    cell = read_case(written, "nfet", rules)
    traced = trace(cell)
    assert len(traced.nets) == len(cell.rects)
    found = Counter((rect.layer, net) for rect, net in zip(cell.rects, traced.nets))
    assert found == Counter({
        ("prboundary", None): 1, ("areaid_sc", None): 1, ("nsdm", None): 1, ("diff", None): 1,
        ("poly", "A"): 2, ("licon", "A"): 1, ("li1", "A"): 1,
        ("licon", "VGND"): 1, ("li1", "VGND"): 1, ("licon", "Y"): 1, ("li1", "Y"): 1}), found
    assert traced.net_names == {"A", "VGND", "Y"}
    say("TRACE_NFET: every conductor and contact on its net, diff and markers on none")


def test_unlabelled_net_is_named_from_its_first_shape(written, rules):
    traced = trace(read_case(written, "unlabelled", rules))

    # the drain piece of diffusion starts at the gate's right edge, x 0.765 um, y 0.3 um
    assert "net_765_300" in traced.net_names, traced.net_names
    say("unlabelled drain named net_765_300")


@pytest.mark.parametrize("name", BROKEN)
def test_broken_cell_fails(written, rules, name):
    cell = read_case(written, name, rules)
    with pytest.raises(TraceError) as caught:
        trace(cell)
    message = str(caught.value)
    assert f"cell TRACE_{name.upper()}: " in message and BROKEN[name] in message, message
    say(message)


def test_label_off_its_layer_fails(written, rules):
    cell = read_case(written, "nfet", rules)
    cell.label("met1_label", 355, 515, "VGND")
    with pytest.raises(TraceError, match=r"label VGND at \(0.355, 0.515\) um on met1_label lies on no met1 shape"):
        trace(cell)
    say("met1 label over no met1 refused")


@pytest.mark.parametrize("order", ["narrow first", "wide first"])
def test_widest_poly_and_diff_are_picked(written, rules, order):
    cell = read_case(written, "nfet", rules)
    device = trace(cell).devices[0]
    wide_poly, wide_diff = cell.rects[device.poly], cell.rects[device.diff]

    # add a narrower poly and diff inside the gate, before or after the drawn ones
    narrow_poly = replace(wide_poly, x0=wide_poly.x0 + 50, x1=wide_poly.x1 - 50)
    narrow_diff = replace(wide_diff, y0=wide_diff.y0 + 100, y1=wide_diff.y1 - 100)
    if order == "narrow first":
        cell.rects[:0] = [narrow_poly, narrow_diff]
    else:
        cell.rects += [narrow_poly, narrow_diff]
    found = trace(cell).devices[0]
    assert cell.rects[found.poly] == wide_poly and cell.rects[found.diff] == wide_diff, order
    say(f"{order}: poly {found.poly} and diff {found.diff} are the widest")


@pytest.mark.parametrize("left, right", [("VGND", "Y"), ("Y", "VGND")])
def test_source_is_the_smaller_name(written, rules, left, right):
    cell = read_case(written, "unlabelled", rules)
    cell.labels = [label for label in cell.labels if label.text != "VGND"]
    cell.label("li1_label", 355, 515, left)
    cell.label("li1_label", 1025, 515, right)
    device = trace(cell).devices[0]
    assert (device.source, device.drain) == ("VGND", "Y"), device
    say(f"{left} left and {right} right: source VGND, drain Y")


# generated cells

def expected_devices(description: Path, rules) -> list[tuple]:
    """One entry per drawn finger, from the schematic and the finger names of the description."""
    with open(description, "rb") as handle:
        placement = tomllib.load(handle)
    fingers = Counter(name.split(".")[0] for chain in placement["chain"] for name in chain["items"][1::2]
                      if name != "-")
    circuit = read_subcircuit(description.with_suffix(".spice"), placement["cell"]["name"])
    found = []
    for name, device in circuit.devices.items():
        count = fingers[name]
        assert count and device.w % count == 0, f"{name}: {count} fingers"
        vt = rules.device(device.model).vt
        source, drain = sorted((device.source, device.drain))
        found += [(device.kind, vt, device.w // count, device.l, device.gate, source, drain, device.model)] * count
    return found


@pytest.mark.parametrize("description", [CASES / "desc_inv.toml", CASES / "desc_buf.toml", AND2])
def test_generated_cell_matches_its_schematic(tmp_path, rules, description):
    source = generate(description, rules)
    path = write_gds(source, tmp_path / f"{source.name}.gds")
    cell = read_gds(path, source.name, rules, "drp272")
    start = time.monotonic()
    traced = trace(cell)
    took = time.monotonic() - start
    expected = expected_devices(description, rules)
    assert Counter(key(device) for device in traced.devices) == Counter(expected), \
        compare_devices([Device(*entry, 0, 0, 0, 0) for entry in expected], traced.devices)

    # The generator knows the net of every shape it draws. Only nwell differs, because
    # the tracer leaves the well on no net.
    differ = [(index, rect.layer, rect.net, net) for index, (rect, net) in enumerate(zip(source.rects, traced.nets))
              if rect.net != net]
    assert all(layer == "nwell" for _, layer, _, _ in differ), differ[:10]
    assert traced.net_names >= {label.text for label in source.labels}
    say(f"{source.name}: {len(traced.devices)} fingers as in the schematic, {len(traced.net_names)} nets, "
        f"{len(cell.rects)} rectangles traced in {took * 1000:.0f} ms")


# device comparison

@pytest.fixture(scope="module")
def and2_devices(rules) -> list[Device]:
    return trace(generate(AND2, rules)).devices


def first(devices: list[Device], gate: str) -> int:
    return next(index for index, device in enumerate(devices) if device.gate == gate)


def test_equal_lists_in_any_order(and2_devices):
    assert compare_devices(and2_devices, list(reversed(and2_devices))) == []
    moved = [replace(device, x=device.x + 1000, y=device.y - 500) for device in and2_devices]
    assert compare_devices(and2_devices, moved) == []
    say(f"{len(and2_devices)} devices equal in reverse order and moved")


# change: edit of one device, and the words of its line in each direction
CHANGES = {
    "W": (lambda device: replace(device, w=500), "W 0.42 um in the source, 0.5 um in the target",
          "W 0.5 um in the source, 0.42 um in the target"),
    "L": (lambda device: replace(device, l=180), "L 0.15 um in the source, 0.18 um in the target",
          "L 0.18 um in the source, 0.15 um in the target"),
    "gate": (lambda device: replace(device, gate="B_F"), "gate A_T in the source, B_F in the target",
             "gate B_F in the source, A_T in the target"),
}


@pytest.mark.parametrize("change", CHANGES)
@pytest.mark.parametrize("direction", ["forward", "backward"])
def test_one_change_is_one_line(and2_devices, change, direction):
    edit, forward, backward = CHANGES[change]
    edited = list(and2_devices)
    index = first(edited, "A_T")
    edited[index] = edit(edited[index])
    if direction == "forward":
        lines, words = compare_devices(and2_devices, edited), forward
    else:
        lines, words = compare_devices(edited, and2_devices), backward
    assert len(lines) == 1 and lines[0].startswith("changed ") and words in lines[0], lines
    say(lines[0])


def test_missing_and_extra_device(and2_devices):
    target = [device for index, device in enumerate(and2_devices) if index != first(and2_devices, "B_T")]
    lines = compare_devices(and2_devices, target)
    assert len(lines) == 1 and lines[0].startswith("missing from the target: ") and "gate B_T" in lines[0], lines
    lines = compare_devices(target, and2_devices)
    assert len(lines) == 1 and lines[0].startswith("extra in the target: ") and "gate B_T" in lines[0], lines
    say(lines[0])


def test_four_differences_four_lines(and2_devices):
    target = list(and2_devices)
    for gate, (edit, _, _) in zip(("A_T", "A_F", "CLK"), CHANGES.values()):
        index = first(target, gate)
        target[index] = edit(target[index])
    del target[first(target, "B_T")]
    lines = compare_devices(and2_devices, target)
    assert len(lines) == 4, lines
    assert sum(line.startswith("changed ") for line in lines) == 3, lines
    assert sum(line.startswith("missing from the target: ") for line in lines) == 1, lines
    for line in lines:
        say(line)


@pytest.mark.parametrize("edit, words", [
    ("poly", "L 0.15 um in the source, 0.18 um in the target"),
    ("diff", "W 0.42 um in the source, 0.52 um in the target"),
])
def test_drawn_change_is_reported(rules, edit, words):
    cell = generate(CASES / "desc_inv.toml", rules)
    source = trace(cell).devices
    nfet = next(device for device in source if device.kind == "nfet")

    # widen the nfet's gate strip, or grow its diffusion downwards
    index = nfet.poly if edit == "poly" else nfet.diff
    rect = cell.rects[index]
    cell.rects[index] = (replace(rect, x0=rect.x0 - 15, x1=rect.x1 + 15) if edit == "poly"
                         else replace(rect, y0=rect.y0 - 100))
    lines = compare_devices(source, trace(cell).devices)
    assert len(lines) == 1 and words in lines[0], lines
    say(f"{edit} edit: {lines[0]}")
