# hvtp implant check

from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .files import gds_problem
from .rules import DEFAULT_TABLE, RuleError, RuleTable



class CheckError(Exception):
    pass


@dataclass
class Violation:
    rule: str
    box: tuple[float, float, float, float]
    text: str

    def __str__(self) -> str:
        x0, y0, x1, y1 = self.box
        return f"{self.rule} at ({x0:g}, {y0:g}) to ({x1:g}, {y1:g}) um: {self.text}"


@dataclass
class Result:
    path: Path
    cell: str
    hvt_gates: int
    plain_gates: int
    violations: list[Violation] = field(default_factory=list)

    @property
    def passed(self) -> bool:
        return not self.violations

    def line(self) -> str:
        verdict = "PASS" if self.passed else "FAIL"
        return f"{self.cell}: {self.hvt_gates} hvt and {self.plain_gates} plain pfet gates, {verdict} ({self.path})"


def read_layout(path: Path) -> db.Layout:
    problem = gds_problem(path)
    if problem:
        raise CheckError(f"{path}: {problem}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).splitlines()[0].split(", in file:")[0]
        raise CheckError(f"{path}: unreadable GDS ({reason})") from None
    return layout


def to_dbu(nm: int, layout: db.Layout, name: str, path: Path) -> int:
    units = nm / (layout.dbu * 1000)
    if abs(units - round(units)) > 1e-6:
        raise CheckError(f"{path}: {name} = {nm} nm is not a whole number of {layout.dbu:g} um database units")
    return round(units)


def gap(pair: db.EdgePair, dbu: float) -> float:
    """Distance between the two edges of a pair, in um and unrounded."""
    first, second = pair.first.to_dtype(dbu), pair.second.to_dtype(dbu)
    return min(min(first.euclidian_distance(point) for point in (second.p1, second.p2)),
               min(second.euclidian_distance(point) for point in (first.p1, first.p2)))


def check_layout(layout: db.Layout, path: Path, rules: RuleTable) -> Result:
    tops = layout.top_cells()
    if not tops:
        raise CheckError(f"{path}: no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise CheckError(f"{path}: {len(tops)} top cells ({names}), expected one")
    top = tops[0]

    # flatten each layer of the top cell
    def region(name: str) -> db.Region:
        number, datatype = rules.layer(name).gds
        index = layout.find_layer(number, datatype)
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index)).merged()

    poly, diff, psdm, hvtp = (region(name) for name in ("poly", "diff", "psdm", "hvtp"))
    enclose = to_dbu(rules.rule("hvtp_enclose_gate"), layout, "hvtp_enclose_gate", path)
    space = to_dbu(rules.rule("hvtp_gate_space"), layout, "hvtp_gate_space", path)

    # Split pfet gates by hvtp contact. A gate that only touches hvtp at an edge or
    # a corner counts as hvt and then fails hvtp.3 as uncovered.
    gates = poly & diff & psdm
    hvt = gates.interacting(hvtp)
    plain = gates.not_interacting(hvtp)
    result = Result(path, top.name, hvt.count(), plain.count())
    um = layout.dbu

    def box_of(shape) -> tuple[float, float, float, float]:
        box = shape.bbox()
        return (round(box.left * um, 4), round(box.bottom * um, 4),
                round(box.right * um, 4), round(box.top * um, 4))

    # flag hvt gates partly outside hvtp
    for piece in (hvt - hvtp).each():
        result.violations.append(Violation(
            "hvtp.3", box_of(piece), "part of an hvt pfet gate lies outside hvtp"))

    # measure hvtp enclosure of hvt gates
    pairs = hvtp.enclosing_check(hvt, enclose, metrics=db.Metrics.Euclidian,
                                 zero_distance_mode=db.ZeroDistanceMode.AlwaysIncludeZeroDistance)
    for pair in pairs.each():
        result.violations.append(Violation(
            "hvtp.3", box_of(pair),
            f"hvtp encloses an hvt pfet gate by {gap(pair, um):.4g} um, needs {enclose * um:g} um"))

    # measure plain gates to hvtp
    pairs = plain.separation_check(hvtp, space, metrics=db.Metrics.Euclidian,
                                   zero_distance_mode=db.ZeroDistanceMode.AlwaysIncludeZeroDistance)
    for pair in pairs.each():
        result.violations.append(Violation(
            "hvtp.4", box_of(pair),
            f"plain pfet gate is {gap(pair, um):.4g} um from hvtp, needs {space * um:g} um"))

    result.violations.sort(key=lambda violation: (violation.rule, violation.box))
    return result


def check_file(path: str | Path, rules: RuleTable) -> Result:
    path = Path(path)
    return check_layout(read_layout(path), path, rules)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        prog="python3 -m knurlcell.hvtp",
        description="Check hvtp.3 and hvtp.4 (sky130A.lydrc) on the top cell of GDS files")
    parser.add_argument("files", nargs="+", metavar="FILE.gds", help="GDS files, one top cell each")
    parser.add_argument("--rules", default=str(DEFAULT_TABLE), help="rule table")
    args = parser.parse_args(argv)

    try:
        rules = RuleTable(args.rules)
        rules.rule("hvtp_enclose_gate")
        rules.rule("hvtp_gate_space")
        for name in ("poly", "diff", "psdm", "hvtp"):
            rules.layer(name)
    except RuleError as error:
        print(f"hvtp: {error}", file=sys.stderr)
        return 1

    # check every file before returning
    status = 0
    for path in args.files:
        try:
            result = check_file(path, rules)
        except CheckError as error:
            print(f"hvtp: {error}", file=sys.stderr, flush=True)
            status = 1
            continue
        print(result.line(), flush=True)
        for violation in result.violations:
            print(f"  {violation}", flush=True)
        if not result.passed:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
