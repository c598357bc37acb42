# Schematic reader

from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path


class SpiceError(ValueError):
    pass


@dataclass(frozen=True)
class Transistor:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    w: int
    l: int

    @property
    def kind(self) -> str:
        return "pfet" if "pfet" in self.model else "nfet"


@dataclass
class Subcircuit:
    name: str
    ports: list[str]
    devices: dict[str, Transistor]


SCALE = {"": 1.0, "u": 1.0, "n": 1e-3, "m": 1e3, "p": 1e-6}


def _um_to_nm(text: str, where: str) -> int:
    match = re.fullmatch(r"([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(u|n|m|p)?", text.strip().lower())
    if not match:
        raise SpiceError(f"{where}: cannot read size '{text}'")
    value = float(match.group(1)) * SCALE[match.group(2) or ""]
    return round(value * 1000)


def logical_lines(text: str) -> list[tuple[int, str]]:
    joined: list[tuple[int, str]] = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:])
        else:
            joined.append((number, line))
    return joined


def read_subcircuit(path: str | Path, name: str) -> Subcircuit:
    path = Path(path)
    if not path.exists():
        raise SpiceError(f"{path}: schematic not found")
    found: Subcircuit | None = None
    for number, line in logical_lines(path.read_text()):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == name:
            found = Subcircuit(name, words[2:], {})
            continue
        if found is None:
            continue
        if head == ".ends":
            return found
        if head.startswith("x") or head.startswith("m"):
            where = f"{path}:{number}"
            params = {}
            nodes = []
            for word in words[1:]:
                if "=" in word:
                    key, value = word.split("=", 1)
                    params[key.lower()] = value
                else:
                    nodes.append(word)
            if len(nodes) != 5:
                raise SpiceError(f"{where}: expected drain gate source body model, found {nodes}")
            if "w" not in params or "l" not in params:
                raise SpiceError(f"{where}: {words[0]} has no w or l")
            if "m" in params or "nf" in params:
                raise SpiceError(f"{where}: {words[0]} uses m or nf, which the generator does not draw")
            device = Transistor(words[0], nodes[0], nodes[1], nodes[2], nodes[3], nodes[4],
                                _um_to_nm(params["w"], where), _um_to_nm(params["l"], where))
            found.devices[device.name] = device
        else:
            raise SpiceError(f"{path}:{number}: unexpected line in {name}: {line.strip()}")
    raise SpiceError(f"{path}: no complete subcircuit {name}")
