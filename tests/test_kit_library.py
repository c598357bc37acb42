# Kit test library tests

import os
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from knurlcell.layout import read_gds
from knurlcell.lefread import read_macro

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "kit_library.py"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
KIT_GDS = KIT / "gds" / "sky130_fd_sc_hd.gds"
KIT_LEF = KIT / "lef" / "sky130_fd_sc_hd.lef"
KIT_SPICE = KIT / "spice" / "sky130_fd_sc_hd.spice"

# cell: width in nm and the ports of its LEF, in order
CELLS = {
    "inv_1": (1380, ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]),
    "nand2_1": (1380, ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]),
}


def say(text: str):
    print(f"kit_library: {text}", flush=True)


def run_script(arguments: list[str], pdk_root: str | None) -> subprocess.CompletedProcess:
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    if pdk_root is not None:
        environment["PDK_ROOT"] = pdk_root
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=300)


def lines_between(text: str, first, last) -> str:
    """The lines from the first one that first() accepts to the next one that last() accepts."""
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if first(line))
    end = next(index for index in range(start + 1, len(lines)) if last(lines[index]))
    return "\n".join(lines[start:end + 1])


def kit_macro(text: str, name: str) -> str:
    return lines_between(text, lambda line: line.strip() == f"MACRO {name}",
                         lambda line: line.strip() == f"END {name}")


def kit_subcircuit(text: str, name: str) -> str:
    return lines_between(text, lambda line: line.lower().startswith(f".subckt {name} "),
                         lambda line: line.strip().lower() == ".ends")


def drawing(cell: gdstk.Cell) -> tuple[list, list]:
    """Polygons and labels of a cell and all it places, flattened, in a fixed order."""
    polygons = sorted((polygon.layer, polygon.datatype, tuple(map(tuple, polygon.points.round(3).tolist())))
                      for polygon in cell.get_polygons(apply_repetitions=True, include_paths=True, depth=None))
    labels = sorted((label.layer, label.texttype, label.text, tuple(label.origin), label.rotation,
                     label.magnification, label.x_reflection)
                    for label in cell.get_labels(apply_repetitions=True, depth=None))
    return polygons, labels


@pytest.fixture(scope="module")
def kit() -> dict:
    library = gdstk.read_gds(str(KIT_GDS))
    return {"library": library, "cells": {cell.name: cell for cell in library.cells},
            "lef": KIT_LEF.read_text(), "spice": KIT_SPICE.read_text()}


@pytest.fixture(scope="module")
def copied(tmp_path_factory) -> Path:
    out = tmp_path_factory.mktemp("kit_library") / "hd272"
    done = run_script([*CELLS, "--out", str(out), "--pdk-root", str(PDK_ROOT)], None)
    assert done.returncode == 0, done.stdout + done.stderr
    assert done.stdout.splitlines() == [f"kit_library: sky130_fd_sc_hd__{cell}" for cell in CELLS], done.stdout
    return out


# two real cells

def test_every_file_is_written(copied):
    found = sorted(str(path.relative_to(copied)) for path in copied.rglob("*") if path.is_file())
    expected = sorted(f"{kind}/sky130_fd_sc_hd__{cell}.{kind}" for cell in CELLS for kind in ("gds", "lef", "spice"))
    assert found == expected, found
    say(f"{len(found)} files in {copied}")


@pytest.mark.parametrize("cell", CELLS)
def test_gds_holds_the_kits_cell(copied, kit, cell):
    name = f"sky130_fd_sc_hd__{cell}"
    library = gdstk.read_gds(str(copied / "gds" / f"{name}.gds"))
    assert [top.name for top in library.top_level()] == [name]
    assert (library.unit, library.precision) == (kit["library"].unit, kit["library"].precision)
    polygons, labels = drawing(library.top_level()[0])
    assert (polygons, labels) == drawing(kit["cells"][name]), f"{name}: shapes differ from the kit's"
    assert polygons and labels
    say(f"{name}: {len(polygons)} polygons and {len(labels)} labels as in {KIT_GDS.name}")


@pytest.mark.parametrize("cell", CELLS)
def test_lef_holds_the_kits_macro(copied, kit, cell):
    name = f"sky130_fd_sc_hd__{cell}"
    path = copied / "lef" / f"{name}.lef"
    text = path.read_text()
    macro = kit_macro(kit["lef"], name)
    assert f"\n{macro}\n" in text and text.count("\nMACRO ") == 1, text
    assert text.startswith("VERSION 5.7 ;\n") and text.endswith("\nEND LIBRARY\n")
    ports, lef_shapes = read_macro(path, name)
    assert (ports, lef_shapes) == read_macro(KIT_LEF, name)
    assert [port.name for port in ports] == CELLS[cell][1]
    say(f"{name}: MACRO block of {len(macro.splitlines())} lines as in {KIT_LEF.name}")


@pytest.mark.parametrize("cell", CELLS)
def test_spice_holds_the_kits_subcircuit(copied, kit, cell):
    name = f"sky130_fd_sc_hd__{cell}"
    text = (copied / "spice" / f"{name}.spice").read_text()
    block = kit_subcircuit(kit["spice"], name)
    assert text.startswith("*") and f"\n{block}\n" in text and text.lower().count(".subckt ") == 1, text
    say(f"{name}: .subckt of {len(block.splitlines())} lines as in {KIT_SPICE.name}")


@pytest.mark.parametrize("cell", CELLS)
def test_copied_cell_reads(copied, rules, cell):
    name = f"sky130_fd_sc_hd__{cell}"
    ports, lef_shapes = read_macro(copied / "lef" / f"{name}.lef", name)
    read = read_gds(copied / "gds" / f"{name}.gds", name, rules, "drp272", lef_shapes)
    assert (read.width, read.height) == (CELLS[cell][0], 2720)
    assert any(rect.layer == "boundary" for rect in read.rects)
    pins = {label.text for label in read.labels if label.pin} | {rect.net for rect in read.rects if rect.net}
    assert pins == {port.name for port in ports}, pins
    texts = [label for label in read.labels if label.layer == "text"]
    assert texts and all(not label.pin for label in texts), read.labels
    say(f"{name}: {len(read.rects)} rectangles, pins {', '.join(sorted(pins))}")


# refused runs

@pytest.mark.parametrize("cells", [["nokit"], ["inv_1", "nokit"], ["nokit", "inv_1"]])
def test_made_up_cell_writes_nothing(tmp_path, cells):
    out = tmp_path / "library"
    done = run_script([*cells, "--out", str(out), "--pdk-root", str(PDK_ROOT)], None)
    assert done.returncode == 1, done.stdout + done.stderr
    assert done.stderr == f"kit_library: {KIT_GDS}: no cell sky130_fd_sc_hd__nokit\n", done.stderr
    assert not out.exists() and done.stdout == ""
    say(done.stderr.strip())


# file: edit of the kit's file that loses nand2_1, and the error
KIT_EDITS = {
    "lef": (lambda text: text.replace("MACRO sky130_fd_sc_hd__nand2_1\n", "MACRO sky130_fd_sc_hd__nokit\n"),
            "{path}: no MACRO sky130_fd_sc_hd__nand2_1"),
    "lef_end": (lambda text: text.replace("END sky130_fd_sc_hd__nand2_1\n", "END sky130_fd_sc_hd__nokit\n"),
                "{path}: MACRO sky130_fd_sc_hd__nand2_1 has no END sky130_fd_sc_hd__nand2_1"),
    "spice": (lambda text: text.replace(".subckt sky130_fd_sc_hd__nand2_1 ", ".subckt sky130_fd_sc_hd__nokit "),
              "{path}: no .subckt sky130_fd_sc_hd__nand2_1"),
}


@pytest.mark.parametrize("name", KIT_EDITS)
def test_cell_missing_from_one_kit_file_writes_nothing(tmp_path, kit, name):
    edit, words = KIT_EDITS[name]
    kind = name.split("_")[0]
    pdk_root = tmp_path / "pdk"
    folder = pdk_root / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
    for source in (KIT_GDS, KIT_LEF, KIT_SPICE):
        (folder / source.parent.name).mkdir(parents=True)
        (folder / source.parent.name / source.name).symlink_to(source)
    path = folder / kind / f"sky130_fd_sc_hd.{kind}"
    text = edit(kit[kind])
    assert text != kit[kind], f"edit {name} changed nothing"
    path.unlink()
    path.write_text(text)
    out = tmp_path / "library"
    done = run_script(["inv_1", "nand2_1", "--out", str(out), "--pdk-root", str(pdk_root)], None)
    assert done.returncode == 1, done.stdout + done.stderr
    assert done.stderr == f"kit_library: {words.format(path=path)}\n", done.stderr
    assert not out.exists() and done.stdout == ""
    say(done.stderr.strip())


def test_missing_pdk_root_fails(tmp_path):
    out = tmp_path / "library"
    pdk_root = tmp_path / "nokit"
    done = run_script(["inv_1", "--out", str(out)], str(pdk_root))
    assert done.returncode == 1, done.stdout + done.stderr
    kit = pdk_root / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
    for path in (kit / "gds" / "sky130_fd_sc_hd.gds", kit / "lef" / "sky130_fd_sc_hd.lef",
                 kit / "spice" / "sky130_fd_sc_hd.spice"):
        assert str(path) in done.stderr, done.stderr
    assert done.stderr.startswith("kit_library: the kit has no ") and not out.exists()
    say(done.stderr.strip())


def test_no_pdk_root_exits_2(tmp_path):
    out = tmp_path / "library"
    done = run_script(["inv_1", "--out", str(out)], None)
    assert done.returncode == 2, done.stdout + done.stderr
    assert "PDK_ROOT is not set" in done.stderr and not out.exists()
    say(done.stderr.strip())


def test_garbled_kit_gds_fails(tmp_path):
    pdk_root = tmp_path / "pdk"
    folder = pdk_root / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
    for source in (KIT_GDS, KIT_LEF, KIT_SPICE):
        (folder / source.parent.name).mkdir(parents=True)
        (folder / source.parent.name / source.name).symlink_to(source)
    path = folder / "gds" / "sky130_fd_sc_hd.gds"
    path.unlink()
    path.write_bytes(KIT_GDS.read_bytes()[:3000])
    out = tmp_path / "library"
    done = run_script(["inv_1", "--out", str(out), "--pdk-root", str(pdk_root)], None)
    assert done.returncode == 1 and "Traceback" not in done.stderr, done.stderr
    # gdstk writes a line of its own before the script's
    assert done.stderr.splitlines()[-1].startswith(f"kit_library: {path}: unreadable GDS"), done.stderr
    assert not out.exists()
    say(f"garbled kit GDS: {done.stderr.strip()}")
