# Magic round trip of DRP_AND2_1 and a buffer

from __future__ import annotations

import os
import re
import shutil
import subprocess
import time
from pathlib import Path

import klayout.db as db
import pytest

from knurlcell.gds import write_gds
from knurlcell.generator import generate
from knurlcell.geometry import Cell
from knurlcell.magic import UNIT, paint, write_mag
from knurlcell.rules import RuleTable
from knurlcell.spice import read_subcircuit

ROOT = Path(__file__).resolve().parent.parent
SCRIPTS = ROOT / "scripts"
CASES = ROOT / "tests" / "cases"
CELL = "DRP_AND2_1"
DESCRIPTION = ROOT / "cells" / f"{CELL}.toml"
SCHEMATIC = ROOT / "cells" / f"{CELL}.spice"
BUFFER = "TEST_BUF"
BUFFER_DESCRIPTION = CASES / "desc_buf.toml"
BUFFER_SCHEMATIC = CASES / "desc_buf.spice"
TIMEOUT = 40                            # s for one Magic or netgen run

# Layers compared between the core's GDS and Magic's
LAYERS = {
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "nwell": (64, 20),
    "hvtp": (78, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "areaid_sc": (81, 4),
}

# Magic carries on after these, so they are caught in its log
MAGIC_ERRORS = ("format error", "Creating new cell")


class RoundTripError(AssertionError):
    pass


def say(text: str):
    print(f"mag round trip: {text}", flush=True)


# tools
def kit() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RoundTripError("PDK_ROOT is not set")
    path = Path(root) / "sky130A"
    if not path.is_dir():
        raise RoundTripError(f"no sky130A kit under {root}")
    return path


def tool(name: str) -> str:
    found = shutil.which(name)
    if not found:
        raise RoundTripError(f"{name} is not on PATH")
    return found


def run(command: list[str], log: Path, what: str, cwd: Path) -> str:
    start = time.monotonic()
    log.parent.mkdir(parents=True, exist_ok=True)
    try:
        done = subprocess.run(command, cwd=cwd, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise RoundTripError(f"{what} ran longer than {TIMEOUT} s") from None
    except OSError as error:
        raise RoundTripError(f"{what} could not start: {error}") from None
    log.write_text(done.stdout)
    tail = "\n".join(done.stdout.splitlines()[-12:])
    if done.returncode != 0:
        raise RoundTripError(f"{what} exited with status {done.returncode} (log {log}):\n{tail}")
    say(f"{what} took {time.monotonic() - start:.2f} s")
    return done.stdout


def magic(script: str, *args: Path, log: Path, magic_binary: str = "magic") -> str:
    rcfile = kit() / "libs.tech" / "magic" / "sky130A.magicrc"
    command = [tool(magic_binary), "-dnull", "-noconsole", "-rcfile", str(rcfile),
               str(SCRIPTS / script), *map(str, args)]
    output = run(command, log, f"magic {script}", log.parent)
    for phrase in MAGIC_ERRORS:
        if phrase in output:
            raise RoundTripError(f"magic {script} reported '{phrase}' (log {log})")
    return output


def magic_gds(mag: Path, gds: Path, magic_binary: str = "magic") -> Path:
    gds.unlink(missing_ok=True)
    magic("mag_to_gds.tcl", mag, gds, log=gds.with_suffix(".log"), magic_binary=magic_binary)
    if not gds.is_file() or gds.stat().st_size == 0:
        raise RoundTripError(f"Magic wrote no GDS at {gds}")
    return gds


def extract(mag: Path, spice: Path, magic_binary: str = "magic") -> Path:
    spice.unlink(missing_ok=True)
    magic("extract_mag.tcl", mag, spice, log=spice.with_suffix(".log"), magic_binary=magic_binary)
    if not spice.is_file() or spice.stat().st_size == 0:
        raise RoundTripError(f"Magic wrote no netlist at {spice}")
    return spice


def netgen_lvs(layout: Path, report: Path) -> str:
    # netgen exits 0 even when it cannot read a netlist, so only its report counts
    if not layout.is_file():
        raise RoundTripError(f"no layout netlist at {layout}")
    setup = kit() / "libs.tech" / "netgen" / "sky130A_setup.tcl"
    report.unlink(missing_ok=True)
    command = [tool("netgen"), "-batch", "lvs", f"{layout} {CELL}", f"{SCHEMATIC} {CELL}",
               str(setup), str(report)]
    run(command, report.with_suffix(".log"), "netgen lvs", report.parent)
    if not report.is_file():
        raise RoundTripError(f"netgen wrote no report at {report}")
    return report.read_text()


def lvs_verdict(report: str) -> str:
    verdicts = re.findall(r"^(Netlists (?:match|do not match).*?)\.?\s*$", report, re.MULTILINE)
    final = re.search(r"^Final result:\s*(.+?)\s*$", report, re.MULTILINE)
    if not verdicts or not final:
        raise RoundTripError("netgen report holds no netlist comparison result")
    return verdicts[-1]


# GDS regions in nm
def gds_regions(path: Path, top_name: str = CELL) -> dict[str, db.Region]:
    if not path.is_file():
        raise RoundTripError(f"no GDS at {path}")
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(top_name)
    if top is None:
        raise RoundTripError(f"{path} holds no cell {top_name}")
    scale = db.ICplxTrans(layout.dbu * 1000)
    regions = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        shapes = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        regions[name] = shapes.transformed(scale).merged()
    return regions


def um(value: int) -> str:
    return f"{value / 1000:g}"


def compare_layer(pairs: tuple[dict, dict], layer: str, name: str):
    core, magic_out = (regions[layer] for regions in pairs)
    gds = "/".join(map(str, LAYERS[layer]))
    difference = core ^ magic_out
    if difference.is_empty():
        say(f"{name} {layer} ({gds}): equal, {core.area() / 1e6:.4f} um2")
        return
    box = difference.bbox()
    say(f"{name} {layer} ({gds}): differs")
    raise RoundTripError(
        f"{name} layer {layer} ({gds}) differs: XOR area {difference.area() / 1e6:.4f} um2 in "
        f"({um(box.left)}, {um(box.bottom)}) to ({um(box.right)}, {um(box.top)}) um; "
        f"core {core.area() / 1e6:.4f} um2, Magic {magic_out.area() / 1e6:.4f} um2")


def compare_kinds(netlist: Path, schematic: Path, name: str) -> dict[str, str]:
    layout = read_subcircuit(netlist, name).devices.values()
    drawn = read_subcircuit(schematic, name).devices.values()

    # match each schematic device by its nets
    def nets(device):
        return device.gate, frozenset((device.drain, device.source)), device.body

    kinds = {}
    for device in drawn:
        found = [other for other in layout if nets(other) == nets(device)]
        models = sorted({other.model for other in found})
        say(f"{name} {device.name}: {' '.join(models) or 'not found'}")
        assert found, f"{device.name}: no extracted device on gate {device.gate}"
        assert models == [device.model], f"{device.name} extracted as {', '.join(models)}, not {device.model}"
        kinds[device.name] = models[0]
    return kinds


def sections(text: str) -> list[str]:
    return re.findall(r"^<< (\w+) >>$", text, re.MULTILINE)


# fixtures
@pytest.fixture(scope="module")
def work(tmp_path_factory) -> Path:
    return tmp_path_factory.mktemp("mag_roundtrip")


@pytest.fixture(scope="module")
def views(work):
    start = time.monotonic()
    cell = generate(DESCRIPTION, RuleTable())
    core = write_gds(cell, work / "core" / f"{CELL}.gds")
    mag = write_mag(cell, work / "mag" / f"{CELL}.mag")
    say(f"wrote {core.name} and {mag.name} in {time.monotonic() - start:.2f} s")
    return cell, core, mag


@pytest.fixture(scope="module")
def layer_pairs(work, views):
    _, core, mag = views
    out = magic_gds(mag, work / "magic" / f"{CELL}.gds")
    return gds_regions(core), gds_regions(out)


@pytest.fixture(scope="module")
def layout_netlist(work, views):
    return extract(views[2], work / "extract" / f"{CELL}.spice")


@pytest.fixture(scope="module")
def buffer_views(work):
    cell = generate(BUFFER_DESCRIPTION, RuleTable())
    core = write_gds(cell, work / "buffer" / "core" / f"{BUFFER}.gds")
    mag = write_mag(cell, work / "buffer" / "mag" / f"{BUFFER}.mag")
    say(f"wrote {core.name} and {mag.name}")
    return cell, core, mag


@pytest.fixture(scope="module")
def buffer_pairs(work, buffer_views):
    _, core, mag = buffer_views
    out = magic_gds(mag, work / "buffer" / "magic" / f"{BUFFER}.gds")
    return gds_regions(core, BUFFER), gds_regions(out, BUFFER)


# .mag view
def test_mag_view(views, work):
    cell, _, mag = views
    text = mag.read_text()
    lines = text.splitlines()

    # compare header and properties
    assert lines[:4] == ["magic", "tech sky130A", "magscale 1 2", "timestamp 0"]
    assert lines[-1] == "<< end >>"
    kinds = sections(text)
    say(f"sections {' '.join(kinds)}")
    for kind in ("nwell", "pwell", "scnfet", "scpfethvt", "ndiffc", "pdiffc", "polycont",
                 "locali", "viali", "metal1", "via1", "metal2"):
        assert kind in kinds, f"no {kind} paint in {mag}"
    for kind in ("nfet", "pfet", "nmos", "pmos", "pfethvt"):
        assert kind not in kinds, f"plain {kind} paint in {mag} drops the standard-cell devices"
    assert "scpfet" not in kinds, f"scpfet paint in {mag}, though every pfet is hvt"
    width, height = cell.width // UNIT, cell.height // UNIT
    assert f"string FIXED_BBOX 0 0 {width} {height}" in lines
    for line in ("string LEFclass CORE", "string LEFsite unithd", "string LEFsymmetry X Y"):
        assert line in lines
    for hint in ("NSDM", "PSDM", "HVTP", "NPC"):
        assert any(line.startswith(f"string MASKHINTS_{hint} ") for line in lines), f"no {hint} hint"

    # check ports in schematic order
    found = re.findall(r"^flabel (\S+) s (?:-?\d+ ){4}0 FreeSans 200 0 0 0 (\S+)\nport (\d+) nsew (\w+) (\w+)$",
                       text, re.MULTILINE)
    expected = {"VPWR": ("metal1", "power"), "VGND": ("metal1", "ground"),
                "VPB": ("nwell", "power"), "VNB": ("pwell", "ground")}
    assert [name for _, name, *_ in found] == [port.name for port in cell.ports]
    for number, (kind, name, port_number, use, direction) in enumerate(found, 1):
        assert int(port_number) == number, f"{name} is port {port_number}, not {number}"
        if name in expected:
            assert (kind, use, direction) == (*expected[name], "bidirectional"), f"{name} port line"
        else:
            port = cell.ports[number - 1]
            assert (kind, use, direction) == ("locali", "signal", port.direction), f"{name} port line"
    internal = re.findall(r"^rlabel locali s (?:-?\d+ ){4}0 (\S+)$", text, re.MULTILINE)
    assert sorted(internal) == ["DYN_F", "DYN_T", "FOOT_D", "FOOT_F", "FOOT_S", "FOOT_T",
                                "ND", "NF", "NS", "NT"]
    say(f"{len(found)} ports, internal labels {' '.join(internal)}")

    # repeat the write
    again = write_mag(cell, work / "again" / f"{CELL}.mag")
    assert again.read_bytes() == mag.read_bytes(), "two writes of one cell differ"


# Magic GDS against the core's
@pytest.mark.parametrize("layer", list(LAYERS))
def test_magic_gds_layer(layer_pairs, layer):
    compare_layer(layer_pairs, layer, CELL)


# LVS against the schematic
def test_lvs(work, layout_netlist):
    report = netgen_lvs(layout_netlist, work / "lvs" / "out.txt")
    verdict = lvs_verdict(report)
    say(f"netgen: {verdict}")
    assert verdict == "Netlists match uniquely", f"netgen: {verdict} (report {work / 'lvs' / 'out.txt'})"
    assert "Property errors were found" not in report


def test_device_kinds(layout_netlist):
    kinds = compare_kinds(layout_netlist, SCHEMATIC, CELL)
    for name, model in kinds.items():
        if name.startswith(("XMPKP", "XMPXC")):
            assert model == "sky130_fd_pr__pfet_01v8_hvt", f"{name} is not an hvt pfet"


# Buffer with one standard-Vt pfet, for the scpfet paint and hvtp island DRP_AND2_1 no longer has
def test_buffer_mag_view(buffer_views):
    cell, _, mag = buffer_views
    text = mag.read_text()
    kinds = sections(text)
    say(f"{BUFFER} sections {' '.join(kinds)}")
    for kind in ("scnfet", "scpfet", "scpfethvt", "via1", "metal2"):
        assert kind in kinds, f"no {kind} paint in {mag}"

    # compare the hvtp hint with the island
    islands = cell.on("hvtp")
    assert len(islands) == 1 and islands[0].x1 < cell.width, f"{BUFFER} hvtp is {islands}"
    island = islands[0]
    hint = " ".join(str(value // UNIT) for value in (island.x0, island.y0, island.x1, island.y1))
    assert f"string MASKHINTS_HVTP {hint}" in text.splitlines(), f"HVTP hint is not the island {hint}"


@pytest.mark.parametrize("layer", list(LAYERS))
def test_buffer_magic_gds_layer(buffer_pairs, layer):
    compare_layer(buffer_pairs, layer, BUFFER)


def test_buffer_device_kinds(work, buffer_views):
    netlist = extract(buffer_views[2], work / "buffer" / "extract" / f"{BUFFER}.spice")
    kinds = compare_kinds(netlist, BUFFER_SCHEMATIC, BUFFER)
    assert kinds["XMP1"] == "sky130_fd_pr__pfet_01v8_hvt", "XMP1 is not an hvt pfet"
    assert kinds["XMP2"] == "sky130_fd_pr__pfet_01v8", "XMP2 is not a standard-Vt pfet"


# bad inputs
def test_missing_mag_fails(tmp_path):
    absent = tmp_path / "absent" / f"{CELL}.mag"
    with pytest.raises(RoundTripError, match="no such .mag file"):
        magic_gds(absent, tmp_path / "gds" / f"{CELL}.gds")
    with pytest.raises(RoundTripError, match="no such .mag file"):
        extract(absent, tmp_path / "extract" / f"{CELL}.spice")
    say("missing .mag fails")


@pytest.mark.parametrize("case", ["DRP_TRUNCATED", "DRP_MALFORMED"])
def test_broken_mag_fails(tmp_path, case):
    with pytest.raises(RoundTripError, match="not a complete .mag|has no paint|format error"):
        magic_gds(CASES / f"{case}.mag", tmp_path / f"{case}.gds")
    say(f"{case}.mag fails")


def test_magic_crash_fails(tmp_path):
    crash = tmp_path / "magic"
    crash.write_text("#!/bin/sh\nkill -SEGV $$\n")
    crash.chmod(0o755)
    with pytest.raises(RoundTripError, match="status"):
        magic_gds(CASES / "DRP_MALFORMED.mag", tmp_path / "crash.gds", magic_binary=str(crash))
    say("Magic crash fails")


def test_missing_tools_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(RoundTripError, match="not on PATH"):
        magic_gds(CASES / "DRP_MALFORMED.mag", tmp_path / "absent.gds")
    layout = tmp_path / "layout.spice"
    layout.write_text(f".subckt {CELL} A\n.ends\n")
    with pytest.raises(RoundTripError, match="not on PATH"):
        netgen_lvs(layout, tmp_path / "out.txt")
    say("missing magic and netgen fail")


def test_bad_lvs_inputs_fail(tmp_path):
    with pytest.raises(RoundTripError, match="no layout netlist"):
        netgen_lvs(tmp_path / "absent.spice", tmp_path / "out.txt")
    empty = tmp_path / "empty.spice"
    empty.write_text("* no subcircuit\n")
    with pytest.raises(RoundTripError, match="no report|no netlist comparison"):
        lvs_verdict(netgen_lvs(empty, tmp_path / "out.txt"))
    with pytest.raises(RoundTripError, match="no netlist comparison"):
        lvs_verdict("Netgen gave up.\n")
    with pytest.raises(RoundTripError, match="no GDS"):
        gds_regions(tmp_path / "absent.gds")
    say("missing netlist, report and GDS fail")


def test_tap_and_via_paint():
    # draw one n tap, one p tap and a via
    cell = Cell("TAPS", RuleTable(), "drp272", width=920, height=2720)
    cell.add("nwell", 0, 1305, 920, 2910)
    cell.add("nsdm", 0, 1400, 920, 2720)
    cell.add("psdm", 0, 0, 920, 1015)
    cell.add("tap", 375, 2000, 545, 2500)
    cell.add("tap", 375, 200, 545, 700)
    cell.add("licon", 375, 2165, 545, 2335)
    cell.add("licon", 375, 365, 545, 535)
    cell.add("via", 385, 1285, 535, 1435)
    types = {kind: shapes.area() for kind, shapes in paint(cell).items() if not shapes.is_empty()}
    say(f"tap cell paint {' '.join(sorted(types))}")

    # check types and the via landing
    assert types["nsubdiffcont"] == types["psubdiffcont"] == 170 * 170
    assert types["nsubdiff"] == types["psubdiff"] == 170 * 500 - 170 * 170
    assert types["via1"] == 260 * 260
