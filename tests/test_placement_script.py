# DRP_AND2_1 placement generator tests

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPTS = ROOT / "scripts"
SCRIPT = SCRIPTS / "and2_placement.py"
AND2 = ROOT / "cells" / "DRP_AND2_1.toml"

sys.path.insert(0, str(SCRIPTS))
import and2_placement  # noqa: E402


def generate(*arguments, cwd=ROOT):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], cwd=cwd,
                            capture_output=True, text=True, timeout=60)
    print(result.stdout + result.stderr, flush=True)
    return result


def test_regenerated_file_is_the_committed_one(tmp_path):
    output = tmp_path / "DRP_AND2_1.toml"
    result = generate(output)
    assert result.returncode == 0, f"exit {result.returncode}"
    assert output.read_bytes() == AND2.read_bytes(), "regenerated file differs from cells/DRP_AND2_1.toml"


def test_committed_file_names_its_generator():
    head = AND2.read_text().splitlines()[:3]
    assert "python3 scripts/and2_placement.py cells/DRP_AND2_1.toml" in head[1], head
    assert "Do not edit" in head[2], head


@pytest.mark.parametrize("arguments", [
    [],
    ["a.toml", "b.toml"],
    ["out.toml", "--seed", "eight"],
    ["out.toml", "--iterations", "0"],
    ["out.toml", "--m2"],
])
def test_wrong_argument_fails(tmp_path, arguments):
    result = generate(*arguments, cwd=tmp_path)
    assert result.returncode != 0, f"{arguments} passed"
    assert "usage:" in result.stderr, result.stderr
    assert not list(tmp_path.iterdir()), "a file was written"


@pytest.mark.parametrize("arguments, words", [
    (["--iterations", "1"], "no convergence in 1 iterations"),
    (["--no-met2"], "has no path"),
])
def test_router_failure_writes_nothing(tmp_path, arguments, words):
    output = tmp_path / "DRP_AND2_1.toml"
    result = generate(output, *arguments)
    assert result.returncode != 0, f"{arguments} passed"
    assert words in result.stderr, result.stderr
    assert not output.exists(), "a failed run wrote its file"


def test_unwritable_output_fails(tmp_path):
    result = generate(tmp_path / "absent" / "DRP_AND2_1.toml")
    assert result.returncode != 0, "wrote into a missing folder"
    assert "cannot write" in result.stderr, result.stderr


def test_same_seed_routes_the_same():
    runs = []
    for _ in range(2):
        description = and2_placement.Description()
        fixed = and2_placement.fixed_wiring(description)
        router = and2_placement.route(fixed)
        runs.append(router.routes)
    assert runs[0] == runs[1], "two runs of one seed routed differently"
