# LEF port reader

from __future__ import annotations

from pathlib import Path

from .geometry import Port

DIRECTIONS = {"INPUT": "input", "OUTPUT": "output", "INOUT": "inout"}
USES = {"SIGNAL": "signal", "CLOCK": "clock", "POWER": "power", "GROUND": "ground"}


class LefReadError(ValueError):
    pass


def statements(text: str) -> list[tuple[int, list[str]]]:
    """Statements with their first line, split at ';' and after the words that open or close a block."""
    found: list[tuple[int, list[str]]] = []
    words: list[str] = []
    start = 0
    for number, line in enumerate(text.splitlines(), 1):
        tokens = line.split("#")[0].replace(";", " ; ").split()
        for index, word in enumerate(tokens):
            if not words:
                start = number
            if word == ";":
                found.append((start, words))
                words = []
                continue
            words.append(word)

            # Close blocks without a ';'. END names its block on the same line, so a bare
            # END at the end of a line closes PORT or OBS.
            head = words[0]
            last = index == len(tokens) - 1
            if ((head in ("PORT", "OBS") and len(words) == 1) or (head in ("PIN", "MACRO") and len(words) == 2)
                    or (head == "END" and (len(words) == 2 or last))):
                found.append((start, words))
                words = []
    if words:
        found.append((start, words))
    return found


def read_ports(path, cell_name: str) -> list[Port]:
    """Ports of one MACRO, in the order of its PIN blocks."""
    return read_macro(path, cell_name)[0]


def read_macro(path, cell_name: str) -> tuple[list[Port], dict[str, list[tuple[str, int, int, int, int]]]]:
    """Ports of one MACRO, and the rectangles of each port's PORT blocks by LEF layer, in nm."""
    path = Path(path)
    try:
        text = path.read_bytes().decode("ascii")
    except FileNotFoundError:
        raise LefReadError(f"{path}: no such file") from None
    except OSError as error:
        raise LefReadError(f"{path}: cannot read ({error.strerror})") from None
    except UnicodeDecodeError as error:
        raise LefReadError(f"{path}: not a LEF text file (byte {error.start} is not ASCII)") from None

    # find the macro
    lines = statements(text)
    begin = next((index for index, (_, words) in enumerate(lines) if words == ["MACRO", cell_name]), None)
    if begin is None:
        raise LefReadError(f"{path}: no MACRO {cell_name}")

    ports: list[Port] = []
    shapes: dict[str, list[tuple[str, int, int, int, int]]] = {}
    pin = None
    block = None
    layer = None
    for number, words in lines[begin + 1:]:
        where = f"{path}:{number}: MACRO {cell_name}"
        head = words[0]

        # read the rectangles of PORT, skip OBS, each up to its END
        if block is not None:
            if words == ["END"]:
                block = None
            elif head == "END" or head in ("PIN", "MACRO"):
                raise LefReadError(f"{where}: {block} has no END before '{' '.join(words)}'")
            elif block == "PORT" and head == "LAYER":
                layer = words[1] if len(words) > 1 else None
            elif block == "PORT" and head == "RECT":
                if layer is None:
                    raise LefReadError(f"{where}, PIN {pin['name']}: RECT before any LAYER")
                shapes.setdefault(pin["name"], []).append((layer,) + rect_nm(words, f"{where}, PIN {pin['name']}"))
            continue
        if head in ("PORT", "OBS"):
            if head == "PORT" and pin is None:
                raise LefReadError(f"{where}: PORT outside a PIN")
            block, layer = head, None
            continue

        if pin is None:
            if words == ["END", cell_name]:
                return check(ports, path, cell_name), shapes
            if head == "PIN":
                if any(port.name == words[1] for port in ports):
                    raise LefReadError(f"{where}: PIN {words[1]} appears twice")
                pin = {"name": words[1], "line": number}
            elif head in ("END", "MACRO"):
                raise LefReadError(f"{where}: '{' '.join(words)}' before END {cell_name}")
            continue

        # read the statements of one PIN
        if words == ["END", pin["name"]]:
            if "direction" not in pin:
                raise LefReadError(f"{path}:{pin['line']}: MACRO {cell_name}, PIN {pin['name']} has no DIRECTION")
            ports.append(Port(pin["name"], pin["direction"], pin.get("use", "signal")))
            pin = None
        elif head in ("END", "PIN", "MACRO"):
            raise LefReadError(f"{where}: PIN {pin['name']} has no END before '{' '.join(words)}'")
        elif head == "DIRECTION":
            # read OUTPUT TRISTATE as an output
            if len(words) < 2 or words[1] not in DIRECTIONS:
                raise LefReadError(f"{where}, PIN {pin['name']}: unknown DIRECTION '{' '.join(words[1:])}'")
            pin["direction"] = DIRECTIONS[words[1]]
        elif head == "USE":
            if len(words) != 2 or words[1] not in USES:
                raise LefReadError(f"{where}, PIN {pin['name']}: unknown USE '{' '.join(words[1:])}'")
            pin["use"] = USES[words[1]]
    raise LefReadError(f"{path}: MACRO {cell_name} has no END {cell_name}")


def rect_nm(words: list[str], where: str) -> tuple[int, int, int, int]:
    # RECT MASK n x0 y0 x1 y1 names a mask first
    values = words[3:] if len(words) > 2 and words[1] == "MASK" else words[1:]
    try:
        x0, y0, x1, y1 = (round(float(value) * 1000) for value in values)
    except ValueError:
        raise LefReadError(f"{where}: cannot read '{' '.join(words)}' as RECT x0 y0 x1 y1") from None
    return min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)


def check(ports: list[Port], path: Path, cell_name: str) -> list[Port]:
    if not ports:
        raise LefReadError(f"{path}: MACRO {cell_name} has no PIN")
    return ports
