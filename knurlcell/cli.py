# knurlcell command line

from __future__ import annotations

import argparse
import sys
import time
from pathlib import Path

from .gds import write_gds
from .generator import DescriptionError, generate
from .geometry import GeometryError
from .layout import LayoutError, read_gds
from .lef import LefError, write_lef, write_site_lef
from .lefread import LefReadError, read_macro
from .magic import MagicError, write_mag
from .picture import write_png
from .retarget import RetargetError, retarget
from .rules import RuleError, RuleTable
from .trace import TraceError, compare_result, trace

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


def write_views(cell, out: Path, png: bool) -> list[Path]:
    """Write every view of a cell, or none: a failure removes what was written."""
    written: list[Path] = []
    try:
        written.append(write_gds(cell, out / "gds" / f"{cell.name}.gds"))
        written.append(write_mag(cell, out / "mag" / f"{cell.name}.mag"))
        written.append(write_lef(cell, out / "lef" / f"{cell.name}.lef"))
        if png:
            written.append(write_png(out / "gds" / f"{cell.name}.gds", out / "png" / f"{cell.name}.png"))
    except BaseException:
        for path in written:
            path.unlink(missing_ok=True)
        raise
    return written


# what stops one cell of a run, while the run goes on with the next
CELL_ERRORS = (LayoutError, LefReadError, TraceError, RetargetError, MagicError, LefError, GeometryError)


def views(out: Path, name: str) -> list[Path]:
    return [out / "gds" / f"{name}.gds", out / "mag" / f"{name}.mag", out / "lef" / f"{name}.lef",
            out / "png" / f"{name}.png"]


def move_cell(name: str, source: Path, out: Path, rules: RuleTable, args) -> dict:
    """Read, trace, solve and check one cell, then write its views; a failure writes nothing."""
    ports, port_shapes = read_macro(source / "lef" / f"{name}.lef", name)
    cell = read_gds(source / "gds" / f"{name}.gds", name, rules, args.source_template, port_shapes)
    traced = trace(cell)
    result = retarget(cell, traced.nets, rules, args.template, ports)
    changed = compare_result(traced, trace(result.cell))
    if changed:
        raise RetargetError(f"cell {name}: the result differs from the source in {len(changed)} places",
                            [f"cell {name}: {line}" for line in changed])
    write_views(result.cell, out, not args.no_png)
    return {"result": result, "size": f"{result.cell.width / 1000:g} x {result.cell.height / 1000:g}",
            "rects": len(result.cell.rects), "graph": f"{result.nodes}/{result.edges}"}


def command_retarget(args) -> int:
    rules = RuleTable(args.rules)
    source = Path(args.source)
    names = args.cell or sorted(path.stem for path in (source / "gds").glob("*.gds"))
    if not names:
        print(f"knurlcell: no source cells in {source / 'gds'}", file=sys.stderr)
        return 2
    out = Path(args.out)
    rows = []
    for name in names:
        start = time.monotonic()
        try:
            done = move_cell(name, source, out, rules, args)
        except CELL_ERRORS as error:
            # Remove views of the cell from an earlier run, so that none outlives a failure.
            for path in views(out, name):
                path.unlink(missing_ok=True)
            seconds = time.monotonic() - start
            problems = getattr(error, "problems", None) or [str(error)]
            print(f"{name}: failed after {seconds:.2f} s, {len(problems)} problem"
                  f"{'s' if len(problems) > 1 else ''}:", file=sys.stderr, flush=True)
            for problem in problems:
                print(f"  {problem}", file=sys.stderr, flush=True)
            rows.append((name, "failed", "", "", "", seconds, problems[0].split(f"cell {name}", 1)[-1].lstrip(":, ")))
            continue

        result = done["result"]
        twins = ", ".join(f"{t}/{f} {result.lengths[t] / 1000:g}/{result.lengths[f] / 1000:g} um"
                          for t, f, _ in result.twins)
        print(f"{name}: {done['size']} um, {done['rects']} rectangles, {result.nodes} nodes, "
              f"{result.edges} edges, {result.seconds:.2f} s" + (f"; wire {twins}" if twins else ""), flush=True)
        if result.packed:
            print(f"{name}: spacings at their rule: " +
                  ", ".join(f"{kit} {count}" for kit, count in sorted(result.packed.items())), flush=True)
        rows.append((name, "written", done["size"], str(done["rects"]), done["graph"],
                     time.monotonic() - start, ""))

    print_summary(rows)
    return 1 if any(row[1] == "failed" for row in rows) else 0


def print_summary(rows):
    heads = ("cell", "result", "size um", "rectangles", "nodes/edges", "seconds", "first problem")
    cells = [(name, result, size, rects, graph, f"{seconds:.2f}", reason[:160])
             for name, result, size, rects, graph, seconds, reason in rows]
    widths = [max(len(str(row[column])) for row in [heads] + cells) for column in range(len(heads) - 1)]
    print("retarget summary")
    for row in [heads] + cells:
        print("  " + "  ".join(str(value).ljust(width) for value, width in zip(row, widths)) + "  " + row[-1])
    failed = sum(row[1] == "failed" for row in rows)
    print(f"retarget: {len(rows) - failed} of {len(rows)} cells written, {failed} failed", flush=True)


def command_site(args) -> int:
    rules = RuleTable(args.rules)
    path = write_site_lef(rules, args.template, args.out)
    print(f"{args.template}: {path}")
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

    move = sub.add_parser("retarget", help="write drawn cells into another row template")
    move.add_argument("cell", nargs="*", help="cells to retarget (default: every GDS of the source)")
    move.add_argument("--source", default=str(ROOT / "build" / "drp272"), help="source library folder")
    move.add_argument("--source-template", default="drp272", help="template the source cells are drawn in")
    move.add_argument("--template", default="drp333", help="target template")
    move.add_argument("--out", default=str(ROOT / "build" / "drp333"), help="output folder")
    move.add_argument("--no-png", action="store_true", help="skip the pictures")
    move.set_defaults(run=command_retarget)

    site = sub.add_parser("site", help="write the SITE of a template")
    site.add_argument("template", help="template name")
    site.add_argument("--out", required=True, help="LEF file")
    site.set_defaults(run=command_site)

    args = parser.parse_args(argv)
    try:
        return args.run(args)
    except (RuleError, DescriptionError, MagicError, LefError, LayoutError, LefReadError, TraceError,
            RetargetError) as error:
        print(f"knurlcell: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
