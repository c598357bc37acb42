#!/usr/bin/env python3
# Kit test library
#
# Copies cells of sky130_fd_sc_hd out of $PDK_ROOT into a source library folder, one GDS,
# LEF and SPICE subcircuit per cell, unchanged. The folder is build output and is never
# committed: the cells are the kit's, and knurlcell only uses them to try its retargeter.

from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path

import gdstk

KIT = "sky130_fd_sc_hd"


class KitError(ValueError):
    pass


def kit_files(pdk_root: Path) -> dict[str, Path]:
    base = pdk_root / "sky130A" / "libs.ref" / KIT
    files = {"gds": base / "gds" / f"{KIT}.gds", "lef": base / "lef" / f"{KIT}.lef",
             "spice": base / "spice" / f"{KIT}.spice"}
    missing = [str(path) for path in files.values() if not path.is_file()]
    if missing:
        raise KitError(f"the kit has no {', '.join(missing)}")
    return files


def macro_block(text: str, name: str, path: Path) -> str:
    """The MACRO block of one cell, from its MACRO line to its END line, as the kit wrote it."""
    lines = text.splitlines()
    start = next((index for index, line in enumerate(lines) if line.split() == ["MACRO", name]), None)
    if start is None:
        raise KitError(f"{path}: no MACRO {name}")
    end = next((index for index in range(start + 1, len(lines)) if lines[index].split() == ["END", name]), None)
    if end is None:
        raise KitError(f"{path}: MACRO {name} has no END {name}")
    return "\n".join(lines[start:end + 1])


def lef_header(text: str) -> str:
    """The statements before the first MACRO, which set the LEF version and its characters."""
    head = []
    for line in text.splitlines():
        if line.split()[:1] == ["MACRO"]:
            break
        head.append(line)
    return "\n".join(head)


def subcircuit(text: str, name: str, path: Path) -> str:
    lines = text.splitlines()
    start = next((index for index, line in enumerate(lines)
                  if line.split()[:2] in (["subckt", name], [".subckt", name], [".SUBCKT", name])), None)
    if start is None:
        raise KitError(f"{path}: no .subckt {name}")
    end = next((index for index in range(start + 1, len(lines))
                if lines[index].split()[:1] in ([".ends"], [".ENDS"])), None)
    if end is None:
        raise KitError(f"{path}: .subckt {name} has no .ends")
    return "\n".join(lines[start:end + 1])


def write_library(cells: list[str], out: Path, pdk_root: Path) -> list[Path]:
    files = kit_files(pdk_root)
    names = [f"{KIT}__{cell}" for cell in cells]

    # read the kit once
    try:
        library = gdstk.read_gds(str(files["gds"]))
    except OSError as error:
        raise KitError(f"{files['gds']}: unreadable GDS ({error})") from None
    by_name = {cell.name: cell for cell in library.cells}
    lef_text = files["lef"].read_text()
    spice_text = files["spice"].read_text()

    # check every cell before writing any
    for name in names:
        if name not in by_name:
            raise KitError(f"{files['gds']}: no cell {name}")
        macro_block(lef_text, name, files["lef"])
        subcircuit(spice_text, name, files["spice"])

    written = []
    header = lef_header(lef_text)
    for name in names:
        for kind in ("gds", "lef", "spice"):
            (out / kind).mkdir(parents=True, exist_ok=True)

        # copy the cell with every cell it places
        single = gdstk.Library(name=library.name, unit=library.unit, precision=library.precision)
        single.add(by_name[name], *by_name[name].dependencies(True))
        gds = out / "gds" / f"{name}.gds"
        single.write_gds(str(gds))

        lef = out / "lef" / f"{name}.lef"
        lef.write_text(f"{header}\n{macro_block(lef_text, name, files['lef'])}\nEND LIBRARY\n")
        spice = out / "spice" / f"{name}.spice"
        spice.write_text(f"* {name} from {files['spice'].name}\n{subcircuit(spice_text, name, files['spice'])}\n")
        written += [gds, lef, spice]
        print(f"kit_library: {name}", flush=True)
    return written


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=f"copy {KIT} cells into a source library folder")
    parser.add_argument("cell", nargs="+", help=f"cell names without the {KIT}__ prefix")
    parser.add_argument("--out", required=True, help="library folder")
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT", ""), help="folder that holds sky130A")
    args = parser.parse_args(argv)
    if not args.pdk_root:
        print("kit_library: PDK_ROOT is not set and --pdk-root is not given", file=sys.stderr)
        return 2
    try:
        write_library(args.cell, Path(args.out), Path(args.pdk_root))
    except KitError as error:
        print(f"kit_library: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
