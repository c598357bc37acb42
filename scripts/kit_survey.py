#!/usr/bin/env python3
# Kit survey
#
# Retargets every cell of sky130_fd_sc_hd into drp333 rows and writes a short report of
# where each one stops. The cells are copied from $PDK_ROOT into the build folder and never
# committed; only the report is.

from __future__ import annotations

import argparse
import os
import subprocess
import sys
import time
from collections import Counter
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from knurlcell.cli import CELL_ERRORS, move_cell  # noqa: E402
from knurlcell.layout import LayoutError  # noqa: E402
from knurlcell.lefread import LefReadError  # noqa: E402
from knurlcell.retarget import RetargetError  # noqa: E402
from knurlcell.rules import RuleTable  # noqa: E402
from knurlcell.trace import TraceError  # noqa: E402

KIT = "sky130_fd_sc_hd"

# check words of a retarget error, in the order they are tried
STAGES = [
    ("positive cycle in the x graph", lambda text: "x graph: the rules form a positive cycle" in text),
    ("positive cycle in the y graph", lambda text: "y graph: the rules form a positive cycle" in text),
    ("pin misses its vertical track", lambda text: "holds the x graph" in text),
    ("pin misses its horizontal track", lambda text: "horizontal track" in text),
    ("device or net changed", lambda text: any(f": {word}" in text for word in
                                               ("changed ", "missing from", "extra in", "opened", "joined"))),
]


def stage(error: Exception) -> str:
    if isinstance(error, (LayoutError, LefReadError)):
        return "reading"
    if isinstance(error, TraceError):
        return "tracing the source"
    text = " ".join(getattr(error, "problems", [str(error)]))
    if isinstance(error, RetargetError):
        for name, test in STAGES:
            if test(text):
                return name
    return "writing the views"


def kit_cells(pdk_root: Path) -> list[str]:
    library = gdstk.read_gds(str(pdk_root / "sky130A" / "libs.ref" / KIT / "gds" / f"{KIT}.gds"))
    return sorted(cell.name.removeprefix(f"{KIT}__") for cell in library.cells if cell.name.startswith(f"{KIT}__"))


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=f"retarget every {KIT} cell and report where each stops")
    parser.add_argument("--work", default=str(ROOT / "build" / "survey"), help="build folder")
    parser.add_argument("--report", default=str(ROOT / "reports" / "kit_survey.md"), help="report to write")
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT", ""), help="folder that holds sky130A")
    args = parser.parse_args(argv)
    if not args.pdk_root:
        print("kit_survey: PDK_ROOT is not set and --pdk-root is not given", file=sys.stderr)
        return 2
    work = Path(args.work)

    # copy the kit's cells
    names = kit_cells(Path(args.pdk_root))
    print(f"kit_survey: copying {len(names)} cells into {work / 'hd272'}", flush=True)
    subprocess.run([sys.executable, str(ROOT / "scripts" / "kit_library.py"), "--out", str(work / "hd272"),
                    "--pdk-root", args.pdk_root, *names], check=True, stdout=subprocess.DEVNULL)

    # retarget each cell
    rules = RuleTable()
    options = argparse.Namespace(source_template="drp272", template="drp333", no_png=True)
    found: dict[str, list[str]] = {}
    start = time.monotonic()
    for number, name in enumerate(names, 1):
        cell = f"{KIT}__{name}"
        try:
            move_cell(cell, work / "hd272", work / "hd333", rules, options)
            result = "written"
        except CELL_ERRORS as error:
            result = stage(error)
        found.setdefault(result, []).append(name)
        if number % 50 == 0:
            print(f"kit_survey: {number} of {len(names)} cells", flush=True)
    seconds = time.monotonic() - start

    # write the report
    counts = Counter({result: len(cells) for result, cells in found.items()})
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    lines = ["# Kit survey", "",
             f"Written by `python3 scripts/kit_survey.py` at commit {commit}, which copied every cell of {KIT} "
             f"from the kit and retargeted it into drp333 rows in {seconds:.0f} s. The table gives the step at "
             "which each cell stopped, or `written` for a cell whose result passed the net and device check. "
             "Nothing here was signed off.", "",
             "| Result | Cells | Which |", "|---|---|---|"]
    for result, count in counts.most_common():
        lines.append(f"| {result} | {count} | {', '.join(found[result])} |")
    Path(args.report).write_text("\n".join(lines) + "\n")
    for result, count in counts.most_common():
        print(f"kit_survey: {count:4d} {result}")
    print(f"kit_survey: report in {args.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
