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
from knurlcell.trace import Device, TraceError, compare_devices, compare_result, trace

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


# result comparison

# drawn shapes of the comparison cell by name, and its labels
SERIES = {
    "diff": ("diff", 565, 235, 1735, 655),
    "gate_a": ("poly", 845, 105, 995, 785),
    "gate_b": ("poly", 1305, 105, 1455, 785),
    "ground_cut": ("licon", 605, 295, 775, 465),
    "ground": ("li1", 605, 255, 775, 585),
    "output_cut": ("licon", 1525, 335, 1695, 505),
    "output": ("li1", 1525, 255, 1695, 1000),
    "output_tail": ("li1", 1525, 1000, 1695, 1400),
    "spare_cut": ("licon", 1065, 900, 1235, 1070),
    "spare": ("li1", 1065, 820, 1235, 1300),
    "loose": ("li1", 605, 900, 775, 1300),
}
SERIES_LABELS = [(690, 420, "VGND"), (1610, 800, "Y"), (1150, 1200, "Z")]


def series_cell(rules, edits: dict | None = None, shift: tuple[int, int] = (0, 0)) -> Cell:
    """Two series nfets, their outer nets on li1, a spare li1 bar Z and a loose unlabelled bar."""
    cell = Cell("COMPARE", rules, "drp272", width=2300, height=2720)
    dx, dy = shift
    for name, (layer, x0, y0, x1, y1) in SERIES.items():
        x0, y0, x1, y1 = (edits or {}).get(name, (x0, y0, x1, y1))
        cell.add(layer, x0 + dx, y0 + dy, x1 + dx, y1 + dy)
    for x, y, text in SERIES_LABELS:
        cell.label("li1_label", x + dx, y + dy, text)
    return cell


def test_equal_cells_give_no_line(rules):
    source = trace(series_cell(rules))
    moved = trace(series_cell(rules, shift=(1000, 500)))
    assert compare_result(source, source) == []

    # the moved copy names its unlabelled nets after other corners
    assert compare_result(source, moved) == [] and compare_result(moved, source) == []
    inner = sorted(name for name in source.net_names if name.startswith("net_"))
    assert inner and not set(inner) & moved.net_names, (inner, moved.net_names)
    say(f"equal and moved cells give no line; unlabelled {inner} became "
        f"{sorted(name for name in moved.net_names if name.startswith('net_'))}")


# edit: changed shapes, and the line from the plain cell to the edited one and back
EDITS = {
    "open": ({"output_tail": (1525, 1005, 1695, 1405)},
             "opened: net Y is 2 nets in the target, at li1 (1.525, 0.255) to (1.695, 1) um, "
             "li1 (1.525, 1.005) to (1.695, 1.405) um",
             "joined: net Y and the unlabelled net of li1 (1.525, 1.005) to (1.695, 1.405) um are one net "
             "in the target, at li1 (1.525, 0.255) to (1.695, 1) um"),
    "join": ({"loose": (605, 900, 1065, 1300)},
             "joined: net Z and the unlabelled net of li1 (0.605, 0.9) to (0.775, 1.3) um are one net "
             "in the target, at li1 (0.605, 0.9) to (1.065, 1.3) um",
             "opened: net Z is 2 nets in the target, at li1 (0.605, 0.9) to (0.775, 1.3) um, "
             "li1 (1.065, 0.82) to (1.235, 1.3) um"),
    "length": ({"gate_a": (835, 105, 995, 785)},
               "L 0.15 um in the source, 0.16 um in the target, at (0.915, 0.445) um in the target",
               "L 0.16 um in the source, 0.15 um in the target, at (0.92, 0.445) um in the target"),
}
MIRRORED = {"open": "joined: ", "join": "opened: ", "length": "changed "}


@pytest.mark.parametrize("edit", EDITS)
def test_one_difference_is_one_line(rules, edit):
    edits, words, _ = EDITS[edit]
    lines = compare_result(trace(series_cell(rules)), trace(series_cell(rules, edits)))
    assert len(lines) == 1 and words in lines[0], lines
    if edit == "length":
        assert lines[0].startswith("changed sky130_fd_pr__nfet_01v8 gate unlabelled, VGND/unlabelled, "), lines
    say(f"{edit}: {lines[0]}")


@pytest.mark.parametrize("edit", EDITS)
def test_difference_mirrors_in_reverse(rules, edit):
    edits, _, words = EDITS[edit]
    lines = compare_result(trace(series_cell(rules, edits)), trace(series_cell(rules)))
    found = [line for line in lines if line.startswith(MIRRORED[edit])]
    assert len(found) == 1 and words in found[0], lines

    # A join leaves the devices on the joined net with no source net of their own, so they
    # are listed as well.
    rest = [line for line in lines if line not in found]
    if edit == "open":
        assert rest and all(line.startswith("changed ") and "Y in the source, ? in the target" in line
                            for line in rest), lines
    else:
        assert rest == [], lines
    say(f"{edit} read backward: {found[0]}" + (f" and {len(rest)} device lines" if rest else ""))


@pytest.mark.parametrize("edit, edits, count", [
    ("tail touching", {"output_tail": (1525, 1000, 1695, 1400)}, 0),
    ("tail one step off", {"output_tail": (1525, 1005, 1695, 1405)}, 1),
    ("bar one step short", {"loose": (605, 900, 1060, 1300)}, 0),
    ("bar touching", {"loose": (605, 900, 1065, 1300)}, 1),
])
def test_touching_shapes_are_one_net(rules, edit, edits, count):
    lines = compare_result(trace(series_cell(rules)), trace(series_cell(rules, edits)))
    assert len(lines) == count, lines
    say(f"{edit}: {len(lines)} lines")


def test_lost_diffusion_net_is_reported(rules):
    # drop the spare contact onto the diffusion between the gates, which joins it to Z
    edits = {"spare_cut": (1065, 335, 1235, 505), "spare": (1065, 255, 1235, 1300)}
    plain, edited = trace(series_cell(rules)), trace(series_cell(rules, edits))
    inner = "net_995_235"
    assert plain.keys[inner][0] == "diffusion" and inner not in edited.net_names, edited.net_names
    lines = compare_result(plain, edited)
    lost = [line for line in lines if line.startswith("opened or joined: ")]
    assert lost == ["opened or joined: the unlabelled net of diffusion (0.995, 0.235) to (1.305, 0.655) um "
                    "is no net of its own in the target"], lines

    # both devices now end on Z
    changed = [line for line in lines if line.startswith("changed ")]
    assert len(changed) == 2 and all("in the source, Z in the target" in line for line in changed), lines
    say(f"{len(lines)} lines: {lost[0]}")


def test_missing_device_is_reported_both_ways(rules):
    # pull gate b off the diffusion, so that one device is gone
    edits = {"gate_b": (1305, 705, 1455, 1385)}
    plain, edited = trace(series_cell(rules)), trace(series_cell(rules, edits))
    assert len(plain.devices) == 2 and len(edited.devices) == 1
    forward = compare_result(plain, edited)
    backward = compare_result(edited, plain)
    assert any(line.startswith("missing from the target: ") for line in forward), forward
    assert any(line.startswith("extra in the target: ") for line in backward), backward
    say(f"gate b lifted: {forward[0]}; back: {backward[0]}")


def test_target_with_a_shape_fewer_is_refused(rules):
    target = series_cell(rules)
    del target.rects[-1]
    lines = compare_result(trace(series_cell(rules)), trace(target))
    assert lines == ["the target has 10 drawn shapes and the source 11, so their nets cannot be compared"], lines
    say(lines[0])


def test_changed_terminal_is_the_one_named(rules):
    # with gate b lifted, the diffusion right of gate a is on Y, and without it it is not
    lifted = trace(series_cell(rules, {"gate_b": (1305, 705, 1455, 1385)}))
    lines = [line for line in compare_result(lifted, trace(series_cell(rules))) if line.startswith("changed ")]
    assert len(lines) == 1 and lines[0].endswith(
        ": drain Y in the source, ? in the target, at (0.92, 0.445) um in the target"), lines
    say(lines[0])
