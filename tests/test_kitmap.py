# Kit layer map tests

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import write_table
from knurlcell.kitmap import LYP, MapError, map_text, read_lyp
from knurlcell.rules import DEFAULT_TABLE, Layer, RuleError, RuleTable

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
COMMITTED = DEFAULT_TABLE.parent / "sky130_layer_map.toml"

# case: words of the error, read from tests/cases/kitmap_NAME.lyp
BROKEN_LYP = {
    "missing": "no such file",
    "garbled": "not a layer properties file",
    "empty": "no layers",
    "no_source": "entry 2 has no name or no source",
    "disagree": "entry 2: name 'poly.short - 66/14' disagrees with source '66/15@1'",
    "two_names": "entry 3: 66/15 is named both 'poly.short' and 'poly.res'",
}

# case: edit of the committed map, and the words of the error
BROKEN_MAP = {
    "slash": (lambda text: text.replace('"66/15" = "poly.short"', '"66-15" = "poly.short"'),
              "kit_layer '66-15' = 'poly.short' is not 'LAYER/DATATYPE'"),
    "three_numbers": (lambda text: text.replace('"66/15" = "poly.short"', '"66/15/1" = "poly.short"'),
                      "kit_layer '66/15/1'"),
    "too_large": (lambda text: text.replace('"66/15" = "poly.short"', '"65536/15" = "poly.short"'),
                  "kit_layer '65536/15'"),
    "space": (lambda text: text.replace('"66/15" = "poly.short"', '"66/15" = "poly short"'),
              "kit_layer '66/15' = 'poly short'"),
    "empty_name": (lambda text: text.replace('"66/15" = "poly.short"', '"66/15" = ""'),
                   "kit_layer '66/15' = ''"),
    "number": (lambda text: text.replace('"66/15" = "poly.short"', '"66/15" = 66'),
               "kit_layer '66/15' = 66"),
    "not_toml": (lambda text: text.replace('"66/15" = "poly.short"', '"66/15" = poly.short'),
                 "not valid TOML"),
    "no_table": (lambda text: text.replace("[kit_layer]", "[kit_layers]"), "no [kit_layer] entries"),
}


def say(text: str):
    print(f"kitmap: {text}", flush=True)


def run_cli(arguments: list[str], pdk_root: str | None) -> subprocess.CompletedProcess:
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    if pdk_root is not None:
        environment["PDK_ROOT"] = pdk_root
    return subprocess.run([sys.executable, "-m", "knurlcell.kitmap", *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)


# the kit's own map

def test_committed_map_is_the_kits():
    layers = read_lyp(PDK_ROOT / LYP)
    assert COMMITTED.read_text() == map_text(layers), f"{COMMITTED} differs from the kit's {LYP.name}"
    assert layers[(66, 15)] == "poly.short" and layers[(236, 0)] == "boundary" and layers[(83, 44)] == "text.drawing"
    say(f"{COMMITTED.name}: {len(layers)} layers, as in {PDK_ROOT / LYP}")


def test_small_lyp_reads_in_file_order():
    layers = read_lyp(CASES / "kitmap_small.lyp")
    assert list(layers.items()) == [((235, 4), "prBoundary.boundary"), ((66, 20), "poly.drawing"),
                                    ((66, 15), "poly.short"), ((236, 0), "boundary")]
    lines = map_text(layers).splitlines()
    assert lines[lines.index("[kit_layer]") + 1:] == ['"235/4" = "prBoundary.boundary"', '"66/20" = "poly.drawing"',
                                                      '"66/15" = "poly.short"', '"236/0" = "boundary"']
    say("kitmap_small.lyp: 4 layers in file order, a repeated entry of the same name kept once")


@pytest.mark.parametrize("name", BROKEN_LYP)
def test_broken_lyp_fails(tmp_path, name):
    path = tmp_path / "kitmap_missing.lyp" if name == "missing" else CASES / f"kitmap_{name}.lyp"
    with pytest.raises(MapError) as caught:
        read_lyp(path)
    message = str(caught.value)
    assert message.startswith(f"{path}: ") and BROKEN_LYP[name] in message, message
    say(message)


# command line

def test_cli_writes_the_committed_map(tmp_path):
    out = tmp_path / "map" / "sky130_layer_map.toml"
    done = run_cli(["--out", str(out), "--pdk-root", str(PDK_ROOT)], None)
    assert done.returncode == 0, done.stdout + done.stderr
    assert out.read_text() == COMMITTED.read_text()
    assert sorted(path.name for path in out.parent.iterdir()) == [out.name]
    say(done.stdout.strip())


def test_cli_without_pdk_root_exits_2(tmp_path):
    out = tmp_path / "map.toml"
    done = run_cli(["--out", str(out)], None)
    assert done.returncode == 2, done.stdout + done.stderr
    assert "PDK_ROOT is not set" in done.stderr and not any(tmp_path.iterdir())
    say(done.stderr.strip())


@pytest.mark.parametrize("lyp", [None, "kitmap_garbled.lyp", "kitmap_two_names.lyp"])
def test_cli_with_a_bad_pdk_root_exits_1(tmp_path, lyp):
    pdk_root = tmp_path / "nokit"
    if lyp:
        (pdk_root / LYP).parent.mkdir(parents=True)
        (pdk_root / LYP).write_bytes((CASES / lyp).read_bytes())
    out = tmp_path / "out" / "map.toml"
    done = run_cli(["--out", str(out)], str(pdk_root))
    assert done.returncode == 1, done.stdout + done.stderr
    assert f"knurlcell.kitmap: {pdk_root / LYP}: " in done.stderr, done.stderr
    assert not (tmp_path / "out").exists()
    say(done.stderr.strip())


# the rule table's use of the map

def test_layer_by_gds(rules):
    assert rules.layer_by_gds((66, 15)) == Layer("poly.short 66/15", (66, 15), "")
    assert rules.layer_by_gds((235, 4)) is rules.layers["prboundary"]
    assert rules.layer_by_gds((236, 0)) is rules.layers["boundary"]
    assert rules.layer_by_gds((1, 2)) is None
    assert rules.kit_layers[(235, 4)] == "prBoundary.boundary"
    say("66/15 carried as poly.short, 235/4 prboundary, 236/0 boundary, 1/2 unknown")


@pytest.mark.parametrize("name, expected", [
    ("poly.short 66/15", Layer("poly.short 66/15", (66, 15), "")),
    ("poly.res 66/15", None),
    ("prBoundary.boundary 235/4", None),
    ("poly.short 66/16", None),
    ("poly.short", None),
    ("poly.short 66/x", None),
    ("poly.short 066/15", None),
])
def test_carried_names(rules, name, expected):
    assert rules.carried(name) == expected
    if expected:
        assert rules.layer(name) == expected
    else:
        with pytest.raises(RuleError, match=re.escape(f"unknown layer '{name}'")):
            rules.layer(name)
    say(f"'{name}' is {'carried' if expected else 'no layer'}")


def test_missing_map_fails(tmp_path):
    path = write_table(tmp_path, DEFAULT_TABLE.read_text())
    (tmp_path / COMMITTED.name).unlink()
    with pytest.raises(RuleError) as caught:
        RuleTable(path)
    message = str(caught.value)
    assert message == f"{path}: layer map {tmp_path / COMMITTED.name} not found", message
    say(message)


def test_map_name_that_is_no_file_name_fails(tmp_path):
    text = DEFAULT_TABLE.read_text()
    assert text.count('layer_map = "sky130_layer_map.toml"') == 1
    path = write_table(tmp_path, text.replace('layer_map = "sky130_layer_map.toml"', "layer_map = 3"))
    with pytest.raises(RuleError) as caught:
        RuleTable(path)
    assert str(caught.value) == f"{path}: layer_map 3 is not a file name", caught.value
    say(str(caught.value))


@pytest.mark.parametrize("name", BROKEN_MAP)
def test_broken_map_fails(tmp_path, name):
    edit, words = BROKEN_MAP[name]
    path = write_table(tmp_path, DEFAULT_TABLE.read_text())
    map_path = tmp_path / COMMITTED.name
    text = edit(map_path.read_text())
    assert text != map_path.read_text(), f"edit {name} changed nothing"
    map_path.write_text(text)
    with pytest.raises(RuleError) as caught:
        RuleTable(path)
    message = str(caught.value)
    assert message.startswith(f"{map_path}: ") and words in message, message
    say(message)


def test_lyp_that_is_a_folder_fails(tmp_path):
    path = tmp_path / "sky130A.lyp"
    path.mkdir()
    with pytest.raises(MapError) as caught:
        read_lyp(path)
    assert str(caught.value).startswith(f"{path}: "), caught.value
    say(f"folder refused: {caught.value}")
