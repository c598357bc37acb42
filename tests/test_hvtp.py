# hvtp check tests

import atexit
import re
import shutil
import subprocess
import tempfile
import sys
from pathlib import Path

import pytest

from knurlcell.gds import write_gds
from knurlcell.generator import Generator
from knurlcell.hvtp import CheckError, check_file
from knurlcell.rules import RuleTable

from conftest import rule_table_copy

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
MAKER = CASES / "make_hvtp_cases.py"

ENCLOSE = "hvtp encloses an hvt pfet gate by {} um, needs 0.18 um"
SPACE = "plain pfet gate is {} um from hvtp, needs 0.18 um"
OUTSIDE = "part of an hvt pfet gate lies outside hvtp"

# case: hvt gates, plain gates, violations
EXPECTED = {
    "enclose_left_180": (1, 0, []),
    "enclose_left_175": (1, 0, ["hvtp.3 at (0.825, 0.958) to (1, 1.462) um: " + ENCLOSE.format(0.175)]),
    "enclose_right_180": (1, 0, []),
    "enclose_right_175": (1, 0, ["hvtp.3 at (1.15, 0.958) to (1.325, 1.462) um: " + ENCLOSE.format(0.175)]),
    "enclose_bottom_180": (1, 0, []),
    "enclose_bottom_175": (1, 0, ["hvtp.3 at (0.958, 0.825) to (1.192, 1) um: " + ENCLOSE.format(0.175)]),
    "enclose_top_180": (1, 0, []),
    "enclose_top_175": (1, 0, ["hvtp.3 at (0.958, 1.42) to (1.192, 1.595) um: " + ENCLOSE.format(0.175)]),
    "space_left_180": (0, 1, []),
    "space_left_175": (0, 1, ["hvtp.4 at (0.825, 0.958) to (1, 1.462) um: " + SPACE.format(0.175)]),
    "space_right_180": (0, 1, []),
    "space_right_175": (0, 1, ["hvtp.4 at (1.15, 0.958) to (1.325, 1.462) um: " + SPACE.format(0.175)]),
    "space_bottom_180": (0, 1, []),
    "space_bottom_175": (0, 1, ["hvtp.4 at (0.958, 0.825) to (1.192, 1) um: " + SPACE.format(0.175)]),
    "space_top_180": (0, 1, []),
    "space_top_175": (0, 1, ["hvtp.4 at (0.958, 1.42) to (1.192, 1.595) um: " + SPACE.format(0.175)]),
    "enclose_partial": (1, 0, ["hvtp.3 at (1, 1) to (1.1, 1.42) um: " + OUTSIDE]),
    "enclose_flush": (1, 0, ["hvtp.3 at (1, 0.82) to (1, 1.6) um: " + ENCLOSE.format(0)]),
    "space_abut": (1, 0, ["hvtp.3 at (1, 1) to (1.15, 1.42) um: " + OUTSIDE]),
    "enclose_notch_130": (1, 0, []),
    "enclose_notch_125": (1, 0, ["hvtp.3 at (1.145, 1.42) to (1.28, 1.545) um: " + ENCLOSE.format(0.1768),
                                 "hvtp.3 at (1.15, 1.415) to (1.275, 1.55) um: " + ENCLOSE.format(0.1768)]),
    "space_corner_130": (0, 1, []),
    "space_corner_125": (0, 1, ["hvtp.4 at (1.145, 1.42) to (1.28, 1.545) um: " + SPACE.format(0.1768),
                                "hvtp.4 at (1.15, 1.415) to (1.275, 1.55) um: " + SPACE.format(0.1768)]),
    "enclose_twice": (1, 0, ["hvtp.3 at (0.825, 0.958) to (1, 1.462) um: " + ENCLOSE.format(0.175),
                             "hvtp.3 at (1.15, 0.85) to (1.25, 1.57) um: " + ENCLOSE.format(0.1)]),
    "nested_175": (1, 0, ["hvtp.3 at (1.405, 0.958) to (1.58, 1.192) um: " + ENCLOSE.format(0.175)]),
    "mixed": (1, 1, []),
    "plain_only": (0, 2, []),
    "no_pfet": (0, 0, []),
}

# case: words the error must contain
BROKEN = {
    "missing": "no such file",
    "garbled": "not a GDS file",
    "garbled_body": "unreadable GDS",
    "truncated": "unreadable GDS",
    "two_tops": "2 top cells (HVTP_OTHER, HVTP_TWO_TOPS)",
    "empty": "no top cell",
}


def say(text: str):
    print(f"hvtp: {text}", flush=True)


def case(name: str) -> Path:
    return WRITTEN / f"hvtp_{name}.gds"


# GDS cases are written from their script at test time, because no GDS is committed
WRITTEN = Path(tempfile.mkdtemp(prefix="hvtp_cases_"))
atexit.register(shutil.rmtree, WRITTEN, True)
MADE = subprocess.run([sys.executable, str(MAKER), str(WRITTEN)], capture_output=True, text=True,
                      timeout=120)


def run(*args) -> subprocess.CompletedProcess:
    command = [sys.executable, "-m", "knurlcell.hvtp", *map(str, args)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)


# cases

@pytest.mark.parametrize("name", EXPECTED)
def test_case(name, rules):
    hvt, plain, violations = EXPECTED[name]
    result = check_file(case(name), rules)
    assert result.cell == f"HVTP_{name.upper()}", f"{case(name)}: top cell {result.cell}"
    assert (result.hvt_gates, result.plain_gates) == (hvt, plain), f"{case(name)}: {result.line()}"
    assert [str(violation) for violation in result.violations] == violations, \
        f"{case(name)}: {[str(violation) for violation in result.violations]}"
    assert result.passed == (not violations)
    say(result.line())


@pytest.mark.parametrize("name", BROKEN)
def test_broken_file_fails(name, rules):
    path = case(name)
    with pytest.raises(CheckError) as caught:
        check_file(path, rules)
    message = str(caught.value)
    assert str(path) in message, f"error does not name the file: {message}"
    assert BROKEN[name] in message, f"unexpected error: {message}"
    say(message)


def test_cases_come_from_their_script():
    assert MADE.returncode == 0, MADE.stderr
    written = sorted(path.name for path in WRITTEN.glob("hvtp_*.gds"))
    expected = set(EXPECTED) | (set(BROKEN) - {"missing"})
    assert {name[5:-4] for name in written} == expected, "a case has no expectation, or the reverse"
    say(f"{len(written)} cases written by {MAKER.name} into {WRITTEN}")


# command line

def test_command_passes():
    files = [case("enclose_left_180"), case("mixed"), case("no_pfet")]
    done = run(*files)
    assert done.returncode == 0, done.stdout + done.stderr
    lines = done.stdout.splitlines()
    assert len(lines) == 3 and all(", PASS (" in line for line in lines), done.stdout
    assert "HVTP_MIXED: 1 hvt and 1 plain pfet gates, PASS" in done.stdout
    assert "HVTP_NO_PFET: 0 hvt and 0 plain pfet gates, PASS" in done.stdout
    say(f"exit 0 on {len(files)} good files")


def test_command_fails_on_a_violation():
    done = run(case("enclose_left_180"), case("space_top_175"))
    assert done.returncode == 1, done.stdout + done.stderr
    assert "HVTP_SPACE_TOP_175: 0 hvt and 1 plain pfet gates, FAIL" in done.stdout
    assert "  hvtp.4 at (0.958, 1.42) to (1.192, 1.595) um: " + SPACE.format(0.175) in done.stdout
    say("exit 1 on hvtp.4 at 0.175 um")


@pytest.mark.parametrize("name", BROKEN)
def test_command_fails_on_a_broken_file(name):
    done = run(case("enclose_left_180"), case(name))
    assert done.returncode == 1, done.stdout + done.stderr
    assert "HVTP_ENCLOSE_LEFT_180: 1 hvt and 0 plain pfet gates, PASS" in done.stdout
    assert str(case(name)) in done.stderr, f"stderr does not name the file: {done.stderr}"
    say(f"exit 1 on {case(name).name}")


def test_command_needs_a_file():
    done = run()
    assert done.returncode != 0
    say(f"exit {done.returncode} with no file")


def test_command_fails_without_its_rule_table():
    done = run("--rules", CASES / "nokit.toml", case("enclose_left_180"))
    assert done.returncode == 1, done.stdout + done.stderr
    assert "nokit.toml" in done.stderr, done.stderr
    assert not done.stdout, done.stdout
    say("exit 1 with a missing rule table")


@pytest.mark.parametrize("rule, side", [("hvtp_enclose_gate", "enclose_left"), ("hvtp_gate_space", "space_left")])
def test_command_takes_values_from_the_table(tmp_path, rule, side):
    # lower the value below the short case
    done = run("--rules", rule_table_copy(tmp_path, rule, "value", "0.17"), case(f"{side}_175"))
    assert done.returncode == 0, f"{side}_175 fails with {rule} = 0.17: {done.stdout}{done.stderr}"

    # raise it above the case at the limit
    done = run("--rules", rule_table_copy(tmp_path, rule, "value", "0.19"), case(f"{side}_180"))
    assert done.returncode == 1, f"{side}_180 passes with {rule} = 0.19: {done.stdout}"
    assert re.search(r" 0\.18 um.*, needs 0\.19 um$", done.stdout, re.MULTILINE), done.stdout
    say(f"{side}_175 passes at 0.17 um and {side}_180 fails at 0.19 um")


# generated cells

def drawn(description: Path, rules: RuleTable, folder: Path) -> tuple[Path, int, int]:
    """Write a cell and count its hvt and standard-Vt pfet fingers."""
    generator = Generator(description, rules)
    cell = generator.build()
    path = write_gds(cell, folder / f"{cell.name}.gds")
    hvt = plain = 0
    for name, place in generator.placed.items():
        if place["row"] != "p":
            continue
        if "hvt" in generator.circuit.devices[name.split(".")[0]].model:
            hvt += 1
        else:
            plain += 1
    return path, hvt, plain


@pytest.mark.parametrize("description", sorted((ROOT / "cells").glob("*.toml")) + [CASES / "desc_buf.toml"],
                         ids=lambda path: path.stem)
def test_generated_cell_passes(description, rules, tmp_path):
    path, hvt, plain = drawn(description, rules, tmp_path)
    result = check_file(path, rules)
    assert (result.hvt_gates, result.plain_gates) == (hvt, plain), \
        f"{result.line()}, placed {hvt} hvt and {plain} plain pfet fingers"
    assert result.passed, "\n".join([result.line()] + [str(violation) for violation in result.violations])
    say(result.line())
