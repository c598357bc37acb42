# Rule table against the kit's decks

import shutil
from pathlib import Path

import pytest

from knurlcell import kitdeck
from knurlcell.kitdeck import DeckError, check_rule, compare, read_deck
from knurlcell.rules import DEFAULT_TABLE, RuleError, RuleTable

from conftest import rule_table_copy, write_table

TABLE = RuleTable()
DECK_CACHE: dict = {}


def table_with(tmp_path: Path, name: str, key: str, value: str | None) -> RuleTable:
    return RuleTable(rule_table_copy(tmp_path, name, key, value))


def fails_naming(table: RuleTable, name: str, *words: str, root: Path | None = None) -> str:
    with pytest.raises(DeckError) as caught:
        check_rule(table, name, {}, root)
    message = str(caught.value)
    for word in (f"rule.{name}",) + words:
        assert word in message, f"message {message!r} does not name {word!r}"
    return message


def fake_root(tmp_path: Path, deck: str, text: str) -> Path:
    path = kitdeck.deck_path(deck, tmp_path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return tmp_path


# Every rule of the real table

@pytest.mark.parametrize("name", list(TABLE.entries))
def test_rule_matches_its_deck_line(name):
    print(check_rule(TABLE, name, DECK_CACHE))


def test_whole_table_matches():
    lines = compare(TABLE)
    assert len(lines) == len(TABLE.entries) > 70, f"only {len(lines)} rules compared"


def test_command_line_passes(capsys):
    assert kitdeck.main([]) == 0
    assert "PASS" in capsys.readouterr().out


# Values one grid step off

@pytest.mark.parametrize("name, value", [
    ("m1_space", "0.135"),
    ("m1_space", "0.145"),
    ("licon_gate_space_sc", "0.045"),
    ("licon_gate_space_sc", "0.055"),
    ("diff_enclose_licon_end", "0.055"),
    ("diff_enclose_licon_end", "0.065"),
])
def test_value_one_step_off_fails(tmp_path, name, value):
    table = table_with(tmp_path, name, "value", value)
    fails_naming(table, name, "gives", str(table.entry(name).check))


def test_area_off_fails(tmp_path):
    table = table_with(tmp_path, "m1_area", "value", '0.0825')
    fails_naming(table, "m1_area", "82500 nm2", "83000 nm2")


def test_the_other_command_line_fails(tmp_path, capsys):
    table = table_with(tmp_path, "m1_space", "value", '0.135')
    assert kitdeck.main(["--rules", str(table.path)]) == 1
    assert "rule.m1_space" in capsys.readouterr().out


# Citations that do not hold

def test_name_the_deck_does_not_have_fails(tmp_path):
    table = table_with(tmp_path, "m1_space", "check", '"m1.99"')
    fails_naming(table, "m1_space", "has no rule m1.99")


def test_text_that_picks_nothing_fails(tmp_path):
    table = table_with(tmp_path, "fet_width", "text", '"nokit"')
    fails_naming(table, "fet_width", "has no rule difftap.2 with 'nokit'")


def test_name_on_several_lines_fails(tmp_path):
    table = table_with(tmp_path, "fet_width", "text", None)
    fails_naming(table, "fet_width", "2 rules difftap.2", "266", "267")


def test_line_without_value_fails(tmp_path):
    # sky130A_mr.drc checks licon.1 only as a rectangle test
    table = table_with(tmp_path, "licon_size", "deck", '"sky130A_mr.drc"')
    fails_naming(table, "licon_size", "gives no value")


def test_line_that_disagrees_with_itself_fails(tmp_path):
    # the kit's lvtn.3b message says 0.18 while its code uses 0.235
    table = table_with(tmp_path, "hvtp_gate_space", "check", '"lvtn.3b"')
    fails_naming(table, "hvtp_gate_space", "message gives 0.18 but the code uses 0.235")


def test_magic_line_with_open_quote_fails(tmp_path):
    # the kit's capm.7 message has no closing quote
    table = table_with(tmp_path, "tap_area", "check", '"capm.7"')
    fails_naming(table, "tap_area", "quotes not closed")


def test_unknown_deck_fails(tmp_path):
    table = table_with(tmp_path, "m1_space", "deck", '"nokit.drc"')
    fails_naming(table, "m1_space", "unknown deck 'nokit.drc'")


def test_missing_deck_file_fails(tmp_path):
    fails_naming(TABLE, "m1_space", "deck not found", str(tmp_path), root=tmp_path)


def test_no_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(DeckError, match="PDK_ROOT is not set"):
        check_rule(TABLE, "m1_space", {})


@pytest.mark.parametrize("key", ["kind", "layers", "deck", "check"])
def test_entry_without_citation_fails(tmp_path, key):
    with pytest.raises(RuleError, match=rf"rule\.m1_space: no '{key}'"):
        table_with(tmp_path, "m1_space", key, None)


@pytest.mark.parametrize("key, value, words", [
    ("kind", '"gap"', "'gap' is not one of"),
    ("layers", '["met1"]', "a spacing rule binds 2 to 2 layers"),
    ("layers", '["met1", "nokit"]', "unknown layer or shape 'nokit'"),
])
def test_bad_kind_or_layers_fail(tmp_path, key, value, words):
    with pytest.raises(RuleError) as caught:
        table_with(tmp_path, "m1_space", key, value)
    assert "rule.m1_space" in str(caught.value) and words in str(caught.value), str(caught.value)


def test_shape_of_unknown_layer_fails(tmp_path):
    text = DEFAULT_TABLE.read_text().replace('[shape.gate]\nfrom = ["poly", "diff"]',
                                             '[shape.gate]\nfrom = ["poly", "nokit"]')
    path = write_table(tmp_path, text)
    with pytest.raises(RuleError, match=r"shape\.gate: unknown layer 'nokit'"):
        RuleTable(path)


# Deck readers on small decks

def test_klayout_value_from_message(tmp_path):
    root = fake_root(tmp_path, "sky130A_mr.drc",
                     'm1.space(0.14, euclidian).output("m1.2", "m1.2 : min. m1 spacing : 0.14um")\n')
    [statement] = read_deck("sky130A_mr.drc", root)
    assert (statement.tag, statement.value, statement.line) == ("m1.2", 0.14, 1)


def test_klayout_garbled_output_fails(tmp_path):
    root = fake_root(tmp_path, "sky130A_mr.drc", 'm1.space(0.14).output("m1.2", 14)\n')
    with pytest.raises(DeckError, match=r"sky130A_mr.drc:1: output statement not understood"):
        read_deck("sky130A_mr.drc", root)


def test_klayout_deck_without_rules_fails(tmp_path):
    root = fake_root(tmp_path, "sky130A.lydrc", "# nothing here\n")
    with pytest.raises(DeckError, match="no output statements"):
        read_deck("sky130A.lydrc", root)


MAGIC = """tech
end
drc
 style drc
 scalefactor {scale}
 spacing *locali *locali 170 touching_ok \\
\t"Local interconnect spacing < %d (li.3)"
 area allm1 83000 140 "Metal1 minimum area < %a (met1.6)"
end
"""


def test_magic_joins_lines_and_reads_nm(tmp_path):
    root = fake_root(tmp_path, "sky130A.tech", MAGIC.format(scale=10))
    space, area = read_deck("sky130A.tech", root)
    assert (space.tag, space.value, space.line) == ("li.3", 0.17, 6)
    assert (area.tag, area.value) == ("met1.6", 0.083)


def test_magic_other_scale_fails(tmp_path):
    root = fake_root(tmp_path, "sky130A.tech", MAGIC.format(scale=1))
    with pytest.raises(DeckError, match="scalefactor is not 10"):
        read_deck("sky130A.tech", root)


def test_magic_without_drc_section_fails(tmp_path):
    root = fake_root(tmp_path, "sky130A.tech", "tech\nend\n")
    with pytest.raises(DeckError, match="no drc section"):
        read_deck("sky130A.tech", root)


def test_magic_value_not_a_number_fails(tmp_path):
    root = fake_root(tmp_path, "sky130A.tech",
                     MAGIC.format(scale=10).replace("83000", "8e4"))
    with pytest.raises(DeckError, match=r"sky130A.tech:8: area value '8e4'"):
        read_deck("sky130A.tech", root)


def test_real_decks_copied_elsewhere_still_match(tmp_path):
    for deck in kitdeck.DECKS:
        target = kitdeck.deck_path(deck, tmp_path)
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(kitdeck.deck_path(deck), target)
    assert len(compare(TABLE, tmp_path)) == len(TABLE.entries)
