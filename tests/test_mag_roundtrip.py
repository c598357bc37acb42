# Magic round trip of DRP_AND2_1, its drp333 copy and a buffer

from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import klayout.db as db
import pytest

from knurlcell.gds import write_gds
from knurlcell.generator import generate
from knurlcell.geometry import Cell
from knurlcell.magic import PAINT_ORDER, UNIT, paint, write_mag
from knurlcell.retarget import retarget
from knurlcell.rules import RuleTable
from knurlcell.spice import read_subcircuit
from knurlcell.trace import trace

ROOT = Path(__file__).resolve().parent.parent
SCRIPTS = ROOT / "scripts"
CASES = ROOT / "tests" / "cases"
CELL = "DRP_AND2_1"
DESCRIPTION = ROOT / "cells" / f"{CELL}.toml"
SCHEMATIC = ROOT / "cells" / f"{CELL}.spice"
BUFFER = "TEST_BUF"
BUFFER_DESCRIPTION = CASES / "desc_buf.toml"
BUFFER_SCHEMATIC = CASES / "desc_buf.spice"
RULES = ROOT / "rules" / "sky130.toml"
SHIFT_PATCH = ROOT / "tests" / "faults" / "hvtp_shift.patch"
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

# Implants that Magic grows from the device types once the mask hints are gone
IMPLANTS = ("nsdm", "psdm", "hvtp", "npc")
HINT = "string MASKHINTS_"
P_ACTIVE = ("pdiff", "pdiffc", "scpfet", "scpfethvt", "psubdiff", "psubdiffcont")
N_ACTIVE = ("ndiff", "ndiffc", "scnfet", "nsubdiff", "nsubdiffcont")
GATES = ("scnfet", "scpfet", "scpfethvt")
ACTIVE_CONTACTS = ("ndiffc", "pdiffc", "nsubdiffcont", "psubdiffcont")

# Paint each implant must stay clear of, and the rule that sets the distance
CLEARANCES = {
    "nsdm": [(P_ACTIVE, "implant_opposite_space", "p diffusion")],
    "psdm": [(N_ACTIVE, "implant_opposite_space", "n diffusion")],
    "hvtp": [(("scpfet",), "hvtp_gate_space", "a standard-Vt pfet gate")],
    "npc": [(ACTIVE_CONTACTS, "difflicon_npc_space", "a diff or tap contact"),
            (GATES, "npc_gate_space", "a gate")],
}
EDGE_SPACES = {"nsdm": "nsdm_space", "psdm": "psdm_space", "hvtp": "hvtp_space", "npc": "npc_space"}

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


def run(command: list[str], log: Path, what: str, cwd: Path, env: dict | None = None) -> str:
    start = time.monotonic()
    log.parent.mkdir(parents=True, exist_ok=True)
    try:
        done = subprocess.run(command, cwd=cwd, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, timeout=TIMEOUT, env=env)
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


# implants without mask hints
def strip_hints(mag: Path, copy: Path) -> Path:
    if not mag.is_file():
        raise RoundTripError(f"no .mag at {mag}")
    lines = mag.read_text().splitlines()
    kept = [line for line in lines if not line.startswith(HINT)]
    if len(kept) == len(lines):
        raise RoundTripError(f"{mag} carries no mask hints to remove")
    left = [line for line in kept if "MASKHINTS" in line]
    if left:
        raise RoundTripError(f"{mag}: mask hint left after stripping: {left[0]}")
    copy.parent.mkdir(parents=True, exist_ok=True)
    copy.write_text("\n".join(kept) + "\n")
    say(f"{copy.name}: removed {len(lines) - len(kept)} mask hints")
    return copy


def mag_paint(mag: Path) -> dict[str, db.Region]:
    """Paint of each Magic type in nm, read back from a .mag file."""
    if not mag.is_file():
        raise RoundTripError(f"no .mag at {mag}")
    lines = mag.read_text().splitlines()
    if "magscale 1 2" not in lines:
        raise RoundTripError(f"{mag} is not written at magscale 1 2")
    kinds: dict[str, db.Region] = {}
    kind = None
    for number, line in enumerate(lines, 1):
        section = re.fullmatch(r"<< (\w+) >>", line)
        if section:
            kind = section[1]
            continue
        if not line.startswith("rect"):
            continue
        if kind not in PAINT_ORDER:
            raise RoundTripError(f"{mag}:{number}: rect under << {kind} >>, a type the implant check does not sort")
        words = line.split()
        if len(words) != 5 or not all(re.fullmatch(r"-?\d+", word) for word in words[1:]):
            raise RoundTripError(f"{mag}:{number}: cannot read '{line}'")
        x0, y0, x1, y1 = (int(word) * UNIT for word in words[1:])
        if x1 <= x0 or y1 <= y0:
            raise RoundTripError(f"{mag}:{number}: empty rect '{line}'")
        kinds.setdefault(kind, db.Region()).insert(db.Box(x0, y0, x1, y1))
    if not kinds:
        raise RoundTripError(f"{mag} has no paint")
    return {name: shapes.merged() for name, shapes in kinds.items()}


def mag_outline(mag: Path) -> tuple[int, int]:
    found = re.search(r"^string FIXED_BBOX 0 0 (\d+) (\d+)$", mag.read_text(), re.MULTILINE)
    if not found:
        raise RoundTripError(f"{mag} has no FIXED_BBOX from the origin")
    return int(found[1]) * UNIT, int(found[2]) * UNIT


def union(kinds: dict[str, db.Region], names) -> db.Region:
    shapes = db.Region()
    for name in names:
        shapes += kinds.get(name, db.Region())
    return shapes.merged()


def where(box: db.Box) -> str:
    return f"({um(box.left)}, {um(box.bottom)}) to ({um(box.right)}, {um(box.top)}) um"


def compare_implant(name: str, layer: str, core: db.Region, grown: db.Region, kinds: dict[str, db.Region],
                    rules: RuleTable, outline: tuple[int, int]) -> list[str]:
    """Findings for one implant of the generator against what Magic grows without hints."""
    findings = []
    if grown.is_empty() and not core.is_empty():
        findings.append(f"{name} {layer}: Magic grew none without hints, so there is nothing to compare")

    # find Magic's shapes outside the generator's layer
    for polygon in sorted((grown - core).each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom)):
        findings.append(f"{name} {layer}: Magic grows {polygon.area() / 1e6:.4f} um2 outside the generator's "
                        f"{layer} in {where(polygon.bbox())}")

    # measure clearance from paint that grows no such implant
    butted = union(kinds, P_ACTIVE).edges() & union(kinds, N_ACTIVE).edges()
    for types, rule, what in CLEARANCES[layer]:
        space = rules.rule(rule)
        kit = rules.kit_names[rule]
        devices = union(kinds, types)
        for polygon in (core & devices).each():
            findings.append(f"{name} {layer}: overlaps {what} in {where(polygon.bbox())}, "
                            f"{kit} needs {um(space)} um clear")
        near = []
        for pair in core.separation_check(devices, space).each():
            # An implant may end on the junction where its own diffusion butts the other.
            if layer in ("nsdm", "psdm") and (db.Edges([pair.second]) - butted).is_empty():
                continue
            near.append((pair.distance(), pair.bbox()))
        for distance, box in sorted(near, key=lambda item: (item[0], item[1].left, item[1].bottom)):
            findings.append(f"{name} {layer}: {um(distance)} um from {what} in {where(box)}, "
                            f"under {kit} {um(space)} um")

    # Check edges near the cell boundary against the neighbour's implant, which hd
    # cells carry up to the shared edge.
    width, height = outline
    space = rules.rule(EDGE_SPACES[layer])
    cell_box = db.Region(db.Box(0, 0, width, height))
    frame = db.Region(db.Box(-2 * space, -2 * space, width + 2 * space, height + 2 * space)) - cell_box
    for pair in (core & cell_box).separation_check(frame, space).each():
        if pair.distance() > 0:
            findings.append(f"{name} {layer}: ends {um(pair.distance())} um inside the cell edge at "
                            f"{where(pair.first.bbox())}, under {rules.kit_names[EDGE_SPACES[layer]]} {um(space)} um "
                            f"to a neighbour's {layer}")
    return findings


def implant_findings(name: str, core_gds: Path, magic_gds_path: Path, bare_mag: Path) -> dict[str, list[str]]:
    core, grown = gds_regions(core_gds, name), gds_regions(magic_gds_path, name)
    kinds, outline, rules = mag_paint(bare_mag), mag_outline(bare_mag), RuleTable(RULES)
    findings = {}
    for layer in IMPLANTS:
        findings[layer] = compare_implant(name, layer, core[layer], grown[layer], kinds, rules, outline)
        verdict = f"{len(findings[layer])} findings" if findings[layer] else "clean"
        say(f"{name} {layer} without hints: Magic {grown[layer].area() / 1e6:.4f} um2, "
            f"generator {core[layer].area() / 1e6:.4f} um2, {verdict}")
    return findings


def hintless_run(mag: Path, folder: Path) -> tuple[Path, Path]:
    bare = strip_hints(mag, folder / "mag" / mag.name)
    out = magic_gds(bare, folder / "magic" / f"{mag.stem}.gds")
    return bare, out


def build_copy(folder: Path, fault: Path | None) -> tuple[Path, Path]:
    """TEST_BUF drawn by a copy of the package, patched with the fault if one is given."""
    source = folder / "source"
    shutil.copytree(ROOT / "knurlcell", source / "knurlcell", ignore=shutil.ignore_patterns("__pycache__"))
    if fault is not None:
        if not fault.is_file():
            raise RoundTripError(f"no fault patch at {fault}")
        run([tool("patch"), "-p1", "--batch", "--forward", "--fuzz=0", "-d", str(source), "-i", str(fault)],
            folder / "patch.log", f"patch {fault.name}", folder)

    # draw from the copy, away from the repository so that Python imports the copy
    out = folder / "build"
    script = ("import sys\n"
              "from pathlib import Path\n"
              "import knurlcell.generator as generator\n"
              "from knurlcell.gds import write_gds\n"
              "from knurlcell.magic import write_mag\n"
              "from knurlcell.rules import RuleTable\n"
              "print('generator', generator.__file__)\n"
              "cell = generator.generate(sys.argv[1], RuleTable(sys.argv[2]))\n"
              "write_gds(cell, Path(sys.argv[3]) / f'{cell.name}.gds')\n"
              "write_mag(cell, Path(sys.argv[3]) / f'{cell.name}.mag')\n")
    env = dict(os.environ, PYTHONPATH=str(source))
    output = run([sys.executable, "-c", script, str(BUFFER_DESCRIPTION), str(RULES), str(out)],
                 folder / "build.log", "generator copy", folder, env=env)
    expected = f"generator {source / 'knurlcell' / 'generator.py'}"
    if expected not in output.splitlines():
        raise RoundTripError(f"the build in {folder} did not import the copy: {output.strip()}")
    return out / f"{BUFFER}.gds", out / f"{BUFFER}.mag"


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


@pytest.fixture(scope="module")
def bare_runs(work, views, buffer_views):
    runs = {}
    for name, (_, core, mag) in ((CELL, views), (BUFFER, buffer_views)):
        runs[name] = (core, mag, *hintless_run(mag, work / "bare" / name))
    return runs


@pytest.fixture(scope="module")
def bare_findings(bare_runs):
    return {name: implant_findings(name, core, out, bare) for name, (core, _, bare, out) in bare_runs.items()}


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
            wanted = "clock" if name == "CLK" else "signal"
            assert (kind, use, direction) == ("locali", wanted, port.direction), f"{name} port line"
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


# Implants that Magic grows from the device types, without mask hints
def test_hintless_copy_drops_only_hints(bare_runs):
    core, mag, bare, out = bare_runs[CELL]
    lines, kept = mag.read_text().splitlines(), bare.read_text().splitlines()
    assert kept == [line for line in lines if not line.startswith(HINT)], f"{bare} differs past the hints"
    assert len(lines) - len(kept) == len(IMPLANTS), f"{mag} carries {len(lines) - len(kept)} hints"

    # Magic must have grown its own implants, narrower than the generator's bands
    core_regions, grown = gds_regions(core), gds_regions(out)
    for layer in IMPLANTS:
        assert not grown[layer].is_empty(), f"Magic grew no {layer} for {CELL} without hints"
        assert (grown[layer] ^ core_regions[layer]).area() > 0, f"{CELL} {layer} still equals the hint"


@pytest.mark.parametrize("layer", IMPLANTS)
@pytest.mark.parametrize("name", [CELL, BUFFER])
def test_implant_without_hints(bare_findings, name, layer):
    findings = bare_findings[name][layer]
    assert not findings, "\n".join(findings)


@pytest.mark.parametrize("fault", [None, SHIFT_PATCH], ids=["design", "hvtp_shift"])
def test_hvtp_shift_fault(tmp_path, fault):
    core, mag = build_copy(tmp_path, fault)
    bare, out = hintless_run(mag, tmp_path / "bare")
    findings = implant_findings(BUFFER, core, out, bare)
    for layer in ("nsdm", "psdm", "npc"):
        assert not findings[layer], "\n".join(findings[layer])
    if fault is None:
        assert not findings["hvtp"], "\n".join(findings["hvtp"])
        return
    expected = (f"{BUFFER} hvtp: Magic grows 0.0039 um2 outside the generator's hvtp "
                "in (0.435, 1.885) to (0.44, 2.665) um")
    assert findings["hvtp"] == [expected], f"hvtp findings {findings['hvtp']}"
    say(f"fault caught: {expected}")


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


# Implant comparison on drawn regions
ISLAND = (435, 1885, 945, 2720)
GROWN = (435, 1885, 945, 2665)
OUTLINE = (2760, 2720)


def boxes_region(*boxes) -> db.Region:
    shapes = db.Region()
    for box in boxes:
        shapes.insert(db.Box(*box))
    return shapes.merged()


def shifted(box, dx, dy):
    return (box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy)


def hvtp_findings(island, kinds=None, grown=GROWN):
    return compare_implant("TEST", "hvtp", boxes_region(island), boxes_region(grown), kinds or {},
                           RuleTable(RULES), OUTLINE)


def test_island_equal_to_grown_gate_passes():
    assert hvtp_findings(ISLAND) == []


@pytest.mark.parametrize("dx, dy, place", [
    (5, 0, "(0.435, 1.885) to (0.44, 2.665)"),
    (-5, 0, "(0.94, 1.885) to (0.945, 2.665)"),
    (0, 5, "(0.435, 1.885) to (0.945, 1.89)"),
])
def test_island_shift_uncovers_grown_gate(dx, dy, place):
    findings = hvtp_findings(shifted(ISLAND, dx, dy))
    assert len(findings) == 1 and "outside the generator's hvtp in " + place in findings[0], findings
    say(findings[0])


def test_island_shift_down_leaves_row_edge_gap():
    findings = hvtp_findings(shifted(ISLAND, 0, -5))
    assert len(findings) == 1 and "ends 0.005 um inside the cell edge" in findings[0], findings
    assert "hvtp.2 0.38 um" in findings[0], findings


@pytest.mark.parametrize("top, count", [(2720, 0), (2800, 0), (2340, 0), (2345, 1)])
def test_implant_edge_near_cell_boundary(top, count):
    findings = hvtp_findings((435, 1885, 945, top), grown=(435, 1885, 945, 2300))
    assert len(findings) == count, f"top at {top} nm: {findings}"
    if count:
        assert f"ends {um(2720 - top)} um inside the cell edge at (0.435, {um(top)})" in findings[0], findings


@pytest.mark.parametrize("gaps", [(180,), (175,), (170, 175), (175, 170)])
def test_island_clearance_from_standard_gate(gaps):
    # standard-Vt gates to the right of the island, one above the other
    gates = [(ISLAND[2] + gap, 1900 + 300 * index, ISLAND[2] + gap + 150, 2000 + 300 * index)
             for index, gap in enumerate(gaps)]
    findings = hvtp_findings(ISLAND, {"scpfet": boxes_region(*gates)})
    short = sorted(gap for gap in gaps if gap < 180)
    assert len(findings) == len(short), f"gaps {gaps}: {findings}"
    for finding, gap in zip(findings, short):
        assert f"hvtp: {um(gap)} um from a standard-Vt pfet gate" in finding, f"gaps {gaps}: {findings}"
        assert "under hvtp.4 0.18 um" in finding, finding


def test_island_over_standard_gate_fails():
    findings = hvtp_findings(ISLAND, {"scpfet": boxes_region((600, 2000, 750, 2400))})
    assert any("overlaps a standard-Vt pfet gate in (0.6, 2) to (0.75, 2.4) um" in f for f in findings), findings


def nsdm_findings(nsdm, kinds):
    grown = union(kinds, N_ACTIVE).sized(125) & nsdm
    return compare_implant("TEST", "nsdm", nsdm, grown, kinds, RuleTable(RULES), (1380, 2720))


@pytest.mark.parametrize("gap, count", [(130, 0), (125, 1)])
def test_nsdm_clearance_from_p_diffusion(gap, count):
    kinds = {"ndiff": boxes_region((200, 500, 600, 900)), "pdiff": boxes_region((725 + gap, 500, 1100, 900))}
    findings = nsdm_findings(boxes_region((0, -190, 725, 1015)), kinds)
    assert len(findings) == count, f"gap {gap} nm: {findings}"
    if count:
        assert f"nsdm: {um(gap)} um from p diffusion" in findings[0] and "nsd.7" in findings[0], findings


def test_nsdm_ending_on_butted_junction_passes():
    # an n tap butting the p diffusion, nsdm ending on the junction
    kinds = {"nsubdiff": boxes_region((200, 500, 600, 900)), "pdiff": boxes_region((600, 500, 1000, 900))}
    assert nsdm_findings(boxes_region((0, -190, 600, 1015)), kinds) == []


def test_nsdm_touching_unbutted_p_diffusion_fails():
    kinds = {"ndiff": boxes_region((200, 500, 480, 900)), "pdiff": boxes_region((600, 500, 1000, 900))}
    findings = nsdm_findings(boxes_region((0, -190, 600, 1015)), kinds)
    assert len(findings) == 1, findings
    assert "nsdm: 0 um from p diffusion in (0.6, 0.37) to (0.6, 1.015) um" in findings[0], findings


def test_nsdm_over_p_diffusion_fails():
    kinds = {"nsubdiff": boxes_region((200, 500, 600, 900)), "pdiff": boxes_region((600, 500, 1000, 900))}
    findings = nsdm_findings(boxes_region((0, -190, 650, 1015)), kinds)
    assert any("nsdm: overlaps p diffusion in (0.6, 0.5) to (0.65, 0.9) um" in f for f in findings), findings


@pytest.mark.parametrize("kind, box, what, kit", [
    ("ndiffc", (300, 335, 470, 505), "a diff or tap contact", "licon.13"),
    ("scnfet", (600, 235, 750, 655), "a gate", "npc.4"),
])
@pytest.mark.parametrize("gap, count", [(90, 0), (85, 1)])
def test_npc_clearance(kind, box, what, kit, gap, count):
    npc = boxes_region((0, box[3] + gap, 1380, 1510))
    grown = boxes_region((500, 1140, 870, 1510))
    findings = compare_implant("TEST", "npc", npc, grown, {kind: boxes_region(box)}, RuleTable(RULES), (1380, 2720))
    assert len(findings) == count, f"npc {gap} nm from {what}: {findings}"
    if count:
        assert f"npc: {um(gap)} um from {what}" in findings[0] and f"{kit} 0.09 um" in findings[0], findings


def test_magic_growing_nothing_fails():
    findings = compare_implant("TEST", "hvtp", boxes_region(ISLAND), db.Region(), {}, RuleTable(RULES), OUTLINE)
    assert findings == ["TEST hvtp: Magic grew none without hints, so there is nothing to compare"], findings


def test_mag_without_hints_fails(tmp_path):
    plain = tmp_path / "plain.mag"
    plain.write_text("magic\ntech sky130A\nmagscale 1 2\n<< metal1 >>\nrect 0 0 10 10\n<< end >>\n")
    with pytest.raises(RoundTripError, match="no mask hints"):
        strip_hints(plain, tmp_path / "copy" / "plain.mag")
    with pytest.raises(RoundTripError, match="no FIXED_BBOX"):
        mag_outline(plain)
    with pytest.raises(RoundTripError, match="no .mag"):
        strip_hints(tmp_path / "absent.mag", tmp_path / "copy" / "absent.mag")


@pytest.mark.parametrize("body, words", [
    ("<< metal1 >>\nrect 0 0 10\n", "cannot read"),
    ("<< metal1 >>\nrect 0 0 10 x\n", "cannot read"),
    ("<< metal1 >>\nrect 10 0 10 10\n", "empty rect"),
    ("<< pfet >>\nrect 0 0 10 10\n", "does not sort"),
    ("<< labels >>\n", "has no paint"),
])
def test_garbled_mag_paint_fails(tmp_path, body, words):
    mag = tmp_path / "garbled.mag"
    mag.write_text(f"magic\ntech sky130A\nmagscale 1 2\n{body}<< end >>\n")
    with pytest.raises(RoundTripError, match=words):
        mag_paint(mag)
    unscaled = tmp_path / "unscaled.mag"
    unscaled.write_text("magic\ntech sky130A\n<< metal1 >>\nrect 0 0 10 10\n<< end >>\n")
    with pytest.raises(RoundTripError, match="magscale"):
        mag_paint(unscaled)


def test_missing_fault_patch_fails(tmp_path):
    with pytest.raises(RoundTripError, match="no fault patch"):
        build_copy(tmp_path, tmp_path / "absent.patch")


# Retargeted DRP_AND2_1 in drp333
@pytest.fixture(scope="module")
def target_views(work):
    start = time.monotonic()
    source = generate(DESCRIPTION, RuleTable())
    ports = list(source.ports)
    result = retarget(source, trace(source).nets, RuleTable(), "drp333", ports)
    cell = result.cell
    core = write_gds(cell, work / "drp333" / "core" / f"{CELL}.gds")
    mag = write_mag(cell, work / "drp333" / "mag" / f"{CELL}.mag")
    say(f"retargeted and wrote {core.name} and {mag.name} in {time.monotonic() - start:.2f} s")
    return cell, core, mag


@pytest.fixture(scope="module")
def target_pairs(work, target_views):
    _, core, mag = target_views
    out = magic_gds(mag, work / "drp333" / "magic" / f"{CELL}.gds")
    return gds_regions(core), gds_regions(out)


def test_target_mag_site(target_views):
    cell, _, mag = target_views
    lines = mag.read_text().splitlines()
    width, height = cell.width // UNIT, cell.height // UNIT
    for line in (f"string FIXED_BBOX 0 0 {width} {height}", "string LEFsite drp333"):
        assert line in lines, f"{mag} has no '{line}'"
    say(f"FIXED_BBOX {um(cell.width)} x {um(cell.height)} um on site drp333")


@pytest.mark.parametrize("layer", list(LAYERS))
def test_target_magic_gds_layer(target_pairs, layer):
    compare_layer(target_pairs, layer, f"drp333 {CELL}")


def test_target_lvs(work, target_views):
    netlist = extract(target_views[2], work / "drp333" / "extract" / f"{CELL}.spice")
    report = netgen_lvs(netlist, work / "drp333" / "lvs" / "out.txt")
    verdict = lvs_verdict(report)
    say(f"netgen drp333: {verdict}")
    assert verdict == "Netlists match uniquely", f"netgen: {verdict} (report {work / 'drp333' / 'lvs' / 'out.txt'})"
    kinds = compare_kinds(netlist, SCHEMATIC, CELL)
    assert all(model == "sky130_fd_pr__pfet_01v8_hvt" for name, model in kinds.items()
               if name.startswith(("XMPKP", "XMPXC"))), kinds


# TAP in both libraries, which holds no transistor
@pytest.fixture(scope="module")
def tap_pairs(work):
    found = {}
    source = generate(ROOT / "cells" / "TAP.toml", RuleTable())
    target = retarget(source, trace(source).nets, RuleTable(), "drp333", list(source.ports)).cell
    for library, cell in (("drp272", source), ("drp333", target)):
        core = write_gds(cell, work / "tap" / library / "core" / "TAP.gds")
        mag = write_mag(cell, work / "tap" / library / "mag" / "TAP.mag")
        assert "string LEFclass CORE WELLTAP" in mag.read_text().splitlines(), f"{mag} is not a well tap"
        out = magic_gds(mag, work / "tap" / library / "magic" / "TAP.gds")
        found[library] = (gds_regions(core, "TAP"), gds_regions(out, "TAP"))
    return found


@pytest.mark.parametrize("layer", list(LAYERS))
@pytest.mark.parametrize("library", ["drp272", "drp333"])
def test_tap_magic_gds_layer(tap_pairs, library, layer):
    compare_layer(tap_pairs[library], layer, f"{library} TAP")
