# hvtp check test cases

import argparse
import datetime
import math
import random
import sys
from pathlib import Path

import gdstk

# import the package from this checkout even when it is not installed
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from knurlcell.rules import RuleTable  # noqa: E402

SEED = 272
STAMP = datetime.datetime(2024, 1, 1)

# one pfet, in um
GATE = (1.0, 1.0, 1.15, 1.42)
DIFF = (0.5, 1.0, 1.65, 1.42)
POLY = (1.0, 0.87, 1.15, 1.55)
IMPLANT = (0.375, 0.875, 1.775, 1.545)
WELL = (0.0, 0.4, 2.2, 2.0)

# hvtp margin on the other sides, and island depth
WIDE = 0.5


class Case:
    def __init__(self, rules: RuleTable, name: str):
        self.rules = rules
        self.library = gdstk.Library(unit=1e-6, precision=1e-9)
        self.top = self.library.new_cell(f"HVTP_{name.upper()}")
        self.name = name

    def box(self, layer: str, x0, y0, x1, y1, cell=None):
        number, datatype = self.rules.layer(layer).gds
        (cell or self.top).add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))

    def shape(self, layer: str, points):
        number, datatype = self.rules.layer(layer).gds
        self.top.add(gdstk.Polygon(points, layer=number, datatype=datatype))

    def fet(self, dx=0.0, cell=None, implant="psdm"):
        if implant == "psdm":
            self.box("nwell", *shift(WELL, dx), cell)
        self.box("diff", *shift(DIFF, dx), cell)
        self.box("poly", *shift(POLY, dx), cell)
        self.box(implant, *shift(IMPLANT, dx), cell)

    def write(self, folder: Path) -> Path:
        path = folder / f"hvtp_{self.name}.gds"
        self.library.write_gds(path, timestamp=STAMP)
        return path


def shift(box, dx):
    x0, y0, x1, y1 = box
    return (round(x0 + dx, 4), y0, round(x1 + dx, 4), y1)


def around(gate, left=WIDE, bottom=WIDE, right=WIDE, top=WIDE):
    x0, y0, x1, y1 = gate
    return (round(x0 - left, 4), round(y0 - bottom, 4), round(x1 + right, 4), round(y1 + top, 4))


def beside(gate, side: str, space: float):
    """An hvtp island WIDE deep, space away from one side of the gate."""
    x0, y0, x1, y1 = gate
    if side == "left":
        return (round(x0 - space - WIDE, 4), y0 - WIDE, round(x0 - space, 4), y1 + WIDE)
    if side == "right":
        return (round(x1 + space, 4), y0 - WIDE, round(x1 + space + WIDE, 4), y1 + WIDE)
    if side == "bottom":
        return (x0 - WIDE, round(y0 - space - WIDE, 4), x1 + WIDE, round(y0 - space, 4))
    return (x0 - WIDE, round(y1 + space, 4), x1 + WIDE, round(y1 + space + WIDE, 4))


def build(rules: RuleTable) -> tuple[list[Case], dict[str, bytes]]:
    cases = []

    def case(name: str) -> Case:
        cases.append(Case(rules, name))
        return cases[-1]

    # place hvtp on each side at the limit and 5 nm inside it
    for side in ("left", "right", "bottom", "top"):
        for space, tag in ((0.18, "180"), (0.175, "175")):
            enclosed = case(f"enclose_{side}_{tag}")
            enclosed.fet()
            enclosed.box("hvtp", *around(GATE, **{side: space}))
            spaced = case(f"space_{side}_{tag}")
            spaced.fet()
            spaced.box("hvtp", *beside(GATE, side, space))

    # run the hvtp edge through the gate, along it, and outside it
    partial = case("enclose_partial")
    partial.fet()
    partial.box("hvtp", 1.1, 0.5, 2.0, 1.92)
    flush = case("enclose_flush")
    flush.fet()
    flush.box("hvtp", 1.0, 0.5, 2.0, 1.92)
    abut = case("space_abut")
    abut.fet()
    abut.box("hvtp", *beside(GATE, "left", 0.0))

    # step hvtp corners diagonally from the gate corner (0.1838 and 0.1768 um)
    x1, y1 = GATE[2], GATE[3]
    for step, tag in ((0.13, "130"), (0.125, "125")):
        notch = case(f"enclose_notch_{tag}")
        notch.fet()
        corner_x, corner_y = round(x1 + step, 4), round(y1 + step, 4)
        notch.shape("hvtp", [(0.5, 0.5), (2.0, 0.5), (2.0, corner_y), (corner_x, corner_y),
                             (corner_x, 2.0), (0.5, 2.0)])
        corner = case(f"space_corner_{tag}")
        corner.fet()
        corner.box("hvtp", corner_x, corner_y, corner_x + WIDE, corner_y + WIDE)

    # cut two sides of one island short
    twice = case("enclose_twice")
    twice.fet()
    twice.box("hvtp", *around(GATE, left=0.175, right=0.1))

    # rotate the pfet into a subcell, with hvtp 0.175 short in the top cell
    nested = case("nested_175")
    device = nested.library.new_cell("HVTP_PFET")
    nested.fet(cell=device)
    nested.top.add(gdstk.Reference(device, origin=(3.0, 0.0), rotation=math.pi / 2))
    gx0, gy0, gx1, gy1 = 3.0 - GATE[3], GATE[0], 3.0 - GATE[1], GATE[2]
    nested.box("hvtp", round(gx0 - 0.175, 4), gy0 - WIDE, gx1 + WIDE, gy1 + WIDE)

    # set an hvt and a plain gate at the limit beside one island
    mixed = case("mixed")
    mixed.fet()
    mixed.fet(dx=0.51)
    mixed.box("hvtp", *around(GATE, right=0.18))

    # leave out hvtp, then the pfet
    plain = case("plain_only")
    plain.fet()
    plain.fet(dx=1.0)
    nfet = case("no_pfet")
    nfet.fet(implant="nsdm")
    nfet.box("hvtp", 0.0, 2.5, 2.0, 3.0)

    # add a second top cell
    pair = case("two_tops")
    pair.fet()
    other = pair.library.new_cell("HVTP_OTHER")
    pair.box("hvtp", *around(GATE), cell=other)

    # write no cell at all
    empty = case("empty")
    empty.library.remove(empty.top)

    # write random bytes, bare and behind a GDS HEADER record
    generator = random.Random(SEED)
    noise = bytes(generator.randrange(256) for _ in range(512))
    raw = {"hvtp_garbled.gds": noise, "hvtp_garbled_body.gds": b"\x00\x06\x00\x02\x02\x58" + noise}
    return cases, raw


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Write the hvtp check test cases")
    parser.add_argument("out", nargs="?", default=str(Path(__file__).parent), help="output folder")
    parser.add_argument("--rules", default=None, help="rule table for the layer numbers")
    args = parser.parse_args(argv)
    rules = RuleTable(args.rules) if args.rules else RuleTable()
    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)

    # write every case
    cases, raw = build(rules)
    written = []
    for case in cases:
        written.append(case.write(folder))
    for name, data in raw.items():
        (folder / name).write_bytes(data)
        written.append(folder / name)

    # cut a good case short
    whole = (folder / "hvtp_enclose_left_180.gds").read_bytes()
    (folder / "hvtp_truncated.gds").write_bytes(whole[:len(whole) // 2])
    written.append(folder / "hvtp_truncated.gds")
    for path in written:
        print(f"make_hvtp_cases: wrote {path.name} ({path.stat().st_size} bytes)", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
