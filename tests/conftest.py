# Shared test fixtures

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from knurlcell.rules import DEFAULT_TABLE, RuleTable


@pytest.fixture(scope="session")
def rules():
    return RuleTable()


@pytest.fixture(scope="session")
def layout_cases(tmp_path_factory) -> Path:
    # GDS cases are written from their script at test time, because no GDS is committed
    maker = Path(__file__).parent / "cases" / "make_layout_cases.py"
    folder = tmp_path_factory.mktemp("layout_cases")
    done = subprocess.run([sys.executable, str(maker), str(folder)], capture_output=True, text=True,
                          timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder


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
    return write_table(folder, text[:start] + block + text[end:])


def write_table(folder: Path, text: str) -> Path:
    """A rule table of this text, with the kit layer map that it names beside it."""
    path = folder / "sky130.toml"
    path.write_text(text)
    shutil.copy(DEFAULT_TABLE.parent / "sky130_layer_map.toml", folder)
    return path
