# knurlcell command line

from __future__ import annotations

import argparse
import sys
import time
from pathlib import Path

from .gds import write_gds
from .generator import DescriptionError, generate
from .lef import LefError, write_lef
from .magic import MagicError, write_mag
from .picture import write_png
from .rules import RuleError, RuleTable

ROOT = Path(__file__).resolve().parent.parent


def source_cells(cells_dir: Path) -> list[Path]:
    return sorted(cells_dir.glob("*.toml"))


def command_generate(args) -> int:
    rules = RuleTable(args.rules)
    descriptions = [Path(args.cells) / f"{name}.toml" for name in args.cell] or source_cells(Path(args.cells))
    if not descriptions:
        print(f"knurlcell: no placement descriptions in {args.cells}", file=sys.stderr)
        return 2
    out = Path(args.out)
    for description in descriptions:
        start = time.monotonic()
        cell = generate(description, rules)
        write_gds(cell, out / "gds" / f"{cell.name}.gds")
        write_mag(cell, out / "mag" / f"{cell.name}.mag")
        write_lef(cell, out / "lef" / f"{cell.name}.lef")
        if not args.no_png:
            write_png(out / "gds" / f"{cell.name}.gds", out / "png" / f"{cell.name}.png")
        print(f"{cell.name}: {cell.width / 1000:g} x {cell.height / 1000:g} um, "
              f"{len(cell.rects)} rectangles, {time.monotonic() - start:.2f} s")
    return 0


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="knurlcell", description="Dual-rail precharge cells for SKY130")
    parser.add_argument("--rules", default=str(ROOT / "rules" / "sky130.toml"), help="rule table")
    sub = parser.add_subparsers(dest="command", required=True)

    gen = sub.add_parser("generate", help="draw source cells from their placement descriptions")
    gen.add_argument("cell", nargs="*", help="cells to draw (default: every description)")
    gen.add_argument("--cells", default=str(ROOT / "cells"), help="folder of descriptions and schematics")
    gen.add_argument("--out", default=str(ROOT / "build" / "drp272"), help="output folder")
    gen.add_argument("--no-png", action="store_true", help="skip the pictures")
    gen.set_defaults(run=command_generate)

    args = parser.parse_args(argv)
    try:
        return args.run(args)
    except (RuleError, DescriptionError, MagicError, LefError) as error:
        print(f"knurlcell: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
