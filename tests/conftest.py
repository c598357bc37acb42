# Shared test fixtures

import re
from pathlib import Path

import pytest

from knurlcell.rules import DEFAULT_TABLE, RuleTable


@pytest.fixture(scope="session")
def rules():
    return RuleTable()


def rule_table_copy(folder: Path, rule: str, key: str, value: str | None) -> Path:
    """A copy of the real rule table with one key of one rule set to a TOML value, or removed."""
    text = DEFAULT_TABLE.read_text()
    head = f"[rule.{rule}]\n"
    assert text.count(head) == 1, f"{DEFAULT_TABLE}: no single [rule.{rule}]"
    start = text.index(head)
    end = text.find("\n[", start + 1)
    block = text[start:end]
    line = rf"^{re.escape(key)} = .*\n"
    assert len(re.findall(line, block, flags=re.M)) == 1, f"[rule.{rule}] has no single '{key}'"
    block = re.sub(line, "" if value is None else f"{key} = {value}\n", block, flags=re.M)
    path = folder / "sky130.toml"
    path.write_text(text[:start] + block + text[end:])
    return path
