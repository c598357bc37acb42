# Rule table reader tests

import os
import tomllib
from pathlib import Path

import pytest

from conftest import rule_table_copy, write_table
from knurlcell.rules import DEFAULT_TABLE, RuleError, RuleTable, to_nm

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def table():
    return RuleTable()


def raises_naming(path, *words):
    with pytest.raises(RuleError) as caught:
        RuleTable(path)
    message = str(caught.value)
    for word in (str(path),) + words:
        assert word in message, f"message {message!r} does not name {word!r}"
    return message


# Real table

def test_real_table_loads_on_5nm_grid(table):
    assert table.path == DEFAULT_TABLE
    assert table.grid == 5, f"grid is {table.grid} nm, expected 5"
    assert table.rules and table.layers and table.devices, "table loaded empty"


@pytest.mark.parametrize("name, nm, kit", [
    ("diff_space", 270, "difftap.3"),
    ("licon_size", 170, "licon.1"),
    ("poly_width", 150, "poly.1a"),
    ("li_width", 170, "li.1"),
    ("mcon_size", 170, "ct.1"),
    ("m1_space", 140, "m1.2"),
])
def test_rule_has_kit_value_and_name(table, name, nm, kit):
    assert table.rule(name) == nm, f"{name} is {table.rule(name)} nm, the kit says {nm}"
    assert table.kit_names[name] == kit, f"{name} is named {table.kit_names[name]}, the kit says {kit}"


@pytest.mark.parametrize("name, gds", [("diff", (65, 20)), ("licon", (66, 44)), ("li1", (67, 20)),
                                       ("met1", (68, 20)), ("areaid_sc", (81, 4))])
def test_layer_has_kit_gds_number(table, name, gds):
    assert table.layer(name).gds == gds, f"{name} is {table.layer(name).gds}, the kit says {gds}"


def test_drp272_template_values_on_grid(table):
    with open(DEFAULT_TABLE, "rb") as handle:
        raw = tomllib.load(handle)["template"]["drp272"]
    numbers = {key: value for key, value in raw.items() if not isinstance(value, str)}
    assert numbers, "drp272 has no numeric values"
    for key, value in numbers.items():
        nm = value * 1000
        assert abs(nm - round(nm)) < 1e-6 and round(nm) % 5 == 0, f"drp272.{key} = {value} um is off the 5 nm grid"
        assert table.template("drp272")[key] == round(nm), f"drp272.{key} read as {table.template('drp272')[key]} nm"


def test_device_names_exist_in_kit(table):
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_pr" / "spice"
    for device in table.devices:
        assert (models / f"{device.name}.pm3.spice").exists(), f"{device.name} has no model in {models}"


# Grid conversion

@pytest.mark.parametrize("value, nm", [(0.27, 270), (0.275, 275), (0.005, 5), (1010.0, 1010000), (0, 0)])
def test_to_nm_on_grid_passes(value, nm):
    assert to_nm(value, "rule.x.value", 5) == nm, f"{value} um did not read as {nm} nm"


@pytest.mark.parametrize("value", [0.272, 0.268, 0.0025, 0.001, -0.003, True, "0.27"])
def test_to_nm_off_grid_or_not_number_fails(value):
    with pytest.raises(RuleError, match="rule.x.value"):
        to_nm(value, "rule.x.value", 5)


# Rule values

def test_rule_value_off_grid_names_file_key_value():
    raises_naming(CASES / "rules_offgrid.toml", "rule.diff_space.value", "0.272")


def test_rule_value_on_grid_next_to_it_passes():
    table = RuleTable(CASES / "rules_ongrid.toml")
    assert table.rule("diff_space") == 270, f"diff_space read as {table.rule('diff_space')} nm"


def test_missing_rule_names_rule(table):
    with pytest.raises(RuleError, match="no_such_rule"):
        table.rule("no_such_rule")


# Files

def test_garbled_toml_names_file():
    raises_naming(CASES / "rules_garbled.toml", "not valid TOML")


def test_missing_file_names_file():
    path = CASES / "rules_absent.toml"
    assert not path.exists(), f"{path} must not exist"
    raises_naming(path, "not found")


# Layers

def test_unknown_layer_names_layer(table):
    with pytest.raises(RuleError, match="'metal9'"):
        table.layer("metal9")


def test_largest_gds_numbers_pass():
    table = RuleTable(CASES / "rules_gds_edge.toml")
    assert table.layer("nwell").gds == (65535, 65535), f"nwell read as {table.layer('nwell').gds}"


@pytest.mark.parametrize("case", ["short", "long", "range", "negative", "float", "text", "bool", "missing"])
def test_malformed_gds_fails_naming_layer(case):
    raises_naming(CASES / f"rules_gds_{case}.toml", "layer.nwell")


def test_layer_as_bare_pair_fails_naming_layer():
    raises_naming(CASES / "rules_layer_bare.toml", "layer.nwell")


# Kit device names (DR6)

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
PFET_HVT = "sky130_fd_pr__pfet_01v8_hvt"
SPECIAL_NFET = "sky130_fd_pr__special_nfet_01v8"
SPECIAL_PFET_HVT = "sky130_fd_pr__special_pfet_01v8_hvt"


@pytest.mark.parametrize("kind, vt, w, l, name", [
    ("nfet", "standard", 420, 150, NFET),
    ("nfet", "standard", 415, 150, SPECIAL_NFET),
    ("nfet", "standard", 360, 150, SPECIAL_NFET),
    ("nfet", "standard", 415, 175, SPECIAL_NFET),
    ("nfet", "standard", 420, 180, NFET),
    ("nfet", "standard", 1010000, 150, NFET),
    ("nfet", "standard", 420, 20200, NFET),
    ("pfet", "standard", 420, 150, PFET),
    ("pfet", "standard", 1010000, 20200, PFET),
    ("pfet", "hvt", 420, 150, PFET_HVT),
    ("pfet", "hvt", 415, 150, SPECIAL_PFET_HVT),
    ("pfet", "hvt", 360, 150, SPECIAL_PFET_HVT),
    ("pfet", "hvt", 415, 175, SPECIAL_PFET_HVT),
    ("pfet", "hvt", 1010000, 20200, PFET_HVT),
])
def test_device_name_inside_bin(table, kind, vt, w, l, name):
    found = table.device_name(kind, vt, w, l)
    assert found == name, f"{kind} {vt} W {w} nm L {l} nm gave {found}, expected {name}"


@pytest.mark.parametrize("kind, vt, w, l", [
    ("nfet", "standard", 355, 150),
    ("nfet", "standard", 415, 180),
    ("nfet", "standard", 420, 145),
    ("nfet", "standard", 1010005, 150),
    ("nfet", "standard", 420, 20205),
    ("nfet", "hvt", 420, 150),
    ("pfet", "standard", 415, 150),
    ("pfet", "hvt", 355, 150),
    ("pfet", "hvt", 415, 180),
    ("pfet", "hvt", 420, 145),
    ("pfet", "hvt", 1010005, 150),
    ("pfet", "hvt", 420, 20205),
])
def test_device_name_outside_bins_fails(table, kind, vt, w, l):
    with pytest.raises(RuleError) as caught:
        table.device_name(kind, vt, w, l)
    message = str(caught.value)
    expected = f"{kind} {vt} w={w / 1000:g} l={l / 1000:g}"
    assert expected in message, f"message {message!r} does not name {expected!r}"


# sides of enclosure and extension rules
def test_every_enclosure_rule_states_its_sides(table):
    for name, entry in table.entries.items():
        if entry.kind in ("enclosure", "extension"):
            assert entry.sides in ("every", "opposite"), f"{name} has sides {entry.sides!r}"
        else:
            assert entry.sides is None, f"{name} is a {entry.kind} rule with sides {entry.sides!r}"
    assert table.entry("li_enclose_licon").sides == "opposite"
    assert table.entry("diff_enclose_licon").sides == "every"


@pytest.mark.parametrize("rule, value, message", [
    ("li_enclose_licon", None, "li_enclose_licon.sides: a enclosure rule holds on every or opposite sides"),
    ("li_enclose_licon", '"both"', "found 'both'"),
    ("poly_endcap", "2", "found 2"),
])
def test_bad_sides_fail_naming_the_rule(tmp_path, rule, value, message):
    with pytest.raises(RuleError, match=message):
        RuleTable(rule_table_copy(tmp_path, rule, "sides", value))


def test_sides_on_a_spacing_rule_fails(tmp_path):
    text = DEFAULT_TABLE.read_text()
    path = write_table(tmp_path, text.replace('[rule.li_space]\n', '[rule.li_space]\nsides = "every"\n'))
    with pytest.raises(RuleError, match="li_space.sides: only enclosure and extension rules have sides"):
        RuleTable(path)
