# Kit rule decks

from __future__ import annotations

import os
import re
import shlex
from dataclasses import dataclass
from pathlib import Path

from .rules import RuleTable

DECKS = {
    "sky130A_mr.drc": "libs.tech/klayout/drc/sky130A_mr.drc",
    "sky130A.lydrc": "libs.tech/klayout/drc/sky130A.lydrc",
    "sky130A.tech": "libs.tech/magic/sky130A.tech",
}

# distances in the Magic drc section, by rule keyword: index of the value token
MAGIC_VALUE = {"width": 2, "area": 2, "spacing": 3, "surround": 3, "overhang": 3,
               "extend": 3, "edge4way": 3, "edge": 3, "cifwidth": 2, "cifspacing": 3}

KLAYOUT_OUTPUT = re.compile(r"""\.output\(\s*(["'])(.*?)\1\s*,\s*(["'])(.*?)\3\s*\)""")
NUMBER = re.compile(r"(?<![\w.])\d+(?:\.\d+)?|(?<=\.\.)\d+(?:\.\d+)?")
MESSAGE_VALUE = re.compile(r"(\d+(?:\.\d+)?)\s*um(?:\u00b2|\^2|2)?\s*$")
MAGIC_MESSAGE_VALUE = re.compile(r"<\s*(\d+(?:\.\d+)?)\s*um(?:\u00b2|\^2)?")
MAGIC_TAG = re.compile(r"\(([^()]*)\)\s*$")


class DeckError(ValueError):
    pass


@dataclass(frozen=True)
class Statement:
    deck: str
    line: int
    tag: str
    text: str
    value: float | None
    problem: str | None = None


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DeckError("PDK_ROOT is not set")
    return Path(root)


def deck_path(deck: str, root: Path | None = None) -> Path:
    if deck not in DECKS:
        raise DeckError(f"unknown deck '{deck}', expected one of {', '.join(DECKS)}")
    return (root or pdk_root()) / "sky130A" / DECKS[deck]


def _read(path: Path) -> list[str]:
    try:
        return path.read_text(encoding="utf-8").splitlines()
    except FileNotFoundError:
        raise DeckError(f"{path}: deck not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise DeckError(f"{path}: cannot read ({error})") from None


def read_klayout(path: Path, deck: str) -> list[Statement]:
    statements = []
    for number, line in enumerate(_read(path), 1):
        if line.lstrip().startswith("#") or ".output(" not in line:
            continue
        found = KLAYOUT_OUTPUT.search(line)
        if not found:
            raise DeckError(f"{path}:{number}: output statement not understood")
        tag, message = found.group(2), found.group(4)

        # value from the message, checked against the numbers of the code
        code = line[:found.start()]
        numbers = [float(text) for text in NUMBER.findall(code)]
        said = MESSAGE_VALUE.search(message)
        value = float(said.group(1)) if said else None
        problem = None
        if value is not None and numbers and not any(abs(value - n) < 1e-9 for n in numbers):
            problem = (f"message gives {value:g} but the code uses "
                       f"{', '.join(f'{n:g}' for n in numbers)}")
        statements.append(Statement(deck, number, tag, line.strip(), value, problem))
    if not statements:
        raise DeckError(f"{path}: no output statements")
    return statements


def read_magic(path: Path, deck: str) -> list[Statement]:
    lines = _read(path)

    # drc section only
    try:
        start = next(i for i, line in enumerate(lines) if line.strip() == "drc")
    except StopIteration:
        raise DeckError(f"{path}: no drc section") from None
    end = next((i for i in range(start + 1, len(lines)) if lines[i].strip() == "end"), None)
    if end is None:
        raise DeckError(f"{path}: drc section has no end")

    # The drc style gives distances in tenths of its 10 nm lambda, so raw values are nm.
    scale = [line.split() for line in lines[start:end] if line.split()[:1] == ["scalefactor"]]
    if not scale or any(words[1:] != ["10"] for words in scale):
        raise DeckError(f"{path}: drc scalefactor is not 10, values would not be nm")

    # join continued lines into statements
    statements = []
    text, first = "", 0
    for number in range(start + 1, end):
        line = "" if lines[number].lstrip().startswith("#") else lines[number]
        if not text:
            first = number + 1
        if line.rstrip().endswith("\\"):
            text += line.rstrip()[:-1] + " "
            continue
        text += line
        if text.strip():
            statement = _magic_statement(path, first, text, deck)
            if statement:
                statements.append(statement)
        text = ""
    if not statements:
        raise DeckError(f"{path}: no drc rules with messages")
    return statements


def _magic_statement(path: Path, number: int, text: str, deck: str) -> Statement | None:
    # The kit has a rule with an unclosed quote, so keep it as a statement that gives no value.
    try:
        words = shlex.split(text)
    except ValueError:
        tagged = re.search(r"\(([^()]*)\)\s*\"?\s*$", text)
        return Statement(deck, number, tagged.group(1) if tagged else "", " ".join(text.split()),
                         None, "quotes not closed")
    if not words or '"' not in text:
        return None
    message = words[-1]
    tagged = MAGIC_TAG.search(message)
    if not tagged:
        return None
    keyword = words[0]
    value = None
    if keyword in MAGIC_VALUE and len(words) > MAGIC_VALUE[keyword] + 1:
        raw = words[MAGIC_VALUE[keyword]]
        if not raw.isdigit():
            raise DeckError(f"{path}:{number}: {keyword} value {raw!r} is not a whole number")
        value = int(raw) / (1e6 if keyword == "area" else 1000)
    else:
        said = MAGIC_MESSAGE_VALUE.search(message)
        if said:
            value = float(said.group(1))
    return Statement(deck, number, tagged.group(1), " ".join(text.split()), value)


def read_deck(deck: str, root: Path | None = None) -> list[Statement]:
    path = deck_path(deck, root)
    if deck.endswith(".tech"):
        return read_magic(path, deck)
    return read_klayout(path, deck)


def find(statements: list[Statement], check: str, text: str | None, where: str) -> Statement:
    """The one statement of a deck that carries this rule name and text."""
    matches = [s for s in statements if s.tag == check and (text is None or text in s.text)]
    deck = statements[0].deck if statements else "deck"
    if not matches:
        extra = f" with '{text}'" if text else ""
        raise DeckError(f"{where}: {deck} has no rule {check}{extra}")
    if len(matches) > 1:
        lines = ", ".join(str(s.line) for s in matches)
        raise DeckError(f"{where}: {deck} has {len(matches)} rules {check} (lines {lines}), "
                        "cite a text that picks one")
    if matches[0].problem:
        raise DeckError(f"{where}: {deck} line {matches[0].line} ({check}): {matches[0].problem}")
    if matches[0].value is None:
        raise DeckError(f"{where}: {deck} line {matches[0].line} ({check}) gives no value")
    return matches[0]


def check_rule(table: RuleTable, name: str, decks: dict[str, list[Statement]],
               root: Path | None = None) -> str:
    """Compare one rule with the deck line that it cites, and describe the match."""
    rule = table.entry(name)
    where = f"{table.path}: rule.{name}"
    if rule.deck not in decks:
        try:
            decks[rule.deck] = read_deck(rule.deck, root)
        except DeckError as error:
            raise DeckError(f"{where}: {error}") from None
    statement = find(decks[rule.deck], rule.check, rule.text, where)
    scale, unit = (1e6, "nm2") if rule.kind == "area" else (1000, "nm")
    ours, theirs = table.rules[name], round(statement.value * scale)
    if ours != theirs:
        raise DeckError(f"{where}: value {ours} {unit} but {rule.deck} line {statement.line} "
                        f"({rule.check}) gives {theirs} {unit}")
    return f"{name}: {ours} {unit}, {rule.deck} line {statement.line} ({rule.check})"


def compare(table: RuleTable, root: Path | None = None) -> list[str]:
    """Every rule of the table against its deck line; all mismatches are reported together."""
    decks: dict[str, list[Statement]] = {}
    matched, failed = [], []
    for name in table.entries:
        try:
            matched.append(check_rule(table, name, decks, root))
        except DeckError as error:
            failed.append(str(error))
    if failed:
        raise DeckError("\n".join(failed))
    return matched


def main(argv: list[str] | None = None) -> int:
    import argparse
    parser = argparse.ArgumentParser(prog="python3 -m knurlcell.kitdeck",
                                     description="compare the rule table with the kit's decks")
    parser.add_argument("--rules", default=None, help="rule table (default: the package's)")
    args = parser.parse_args(argv)
    try:
        table = RuleTable(args.rules) if args.rules else RuleTable()
        for line in compare(table):
            print(line, flush=True)
    except (DeckError, ValueError) as error:
        print(f"FAIL {error}")
        return 1
    print(f"PASS {len(table.entries)} rules match the kit's decks")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
