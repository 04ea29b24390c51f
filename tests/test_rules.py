import json
import math

import pytest

from snarl.rules import USED_RULES, RuleError, load_rules, rule_name

# Mn.c and Mn.d are stated in the deck as M2.c and M2.d
WITHOUT_TEXT = {"grid", "M1.e_w", "M1.e_cr", "Mn.c", "Mn.d"}
ENDCAP_LINE = 'x.output("M2.c1", "Min. Metal2 endcap enclosure of Via1 = 0.05")\n'



@pytest.fixture(scope="module")
def kit_rules():
    return load_rules()


@pytest.fixture(scope="module")
def kit_json(kit_rules):
    return json.loads(kit_rules.source.read_text(encoding="utf-8"))


def write_copy(tmp_path, document):
    path = tmp_path / "rules.json"
    path.write_text(json.dumps(document), encoding="utf-8")
    return path


def with_entry(document, key, value):
    copy = json.loads(json.dumps(document))
    copy["drc_rules"][key] = value
    return copy


def small_deck(tmp_path, table_text="", maximal_text=""):
    decks = tmp_path / "deck" / "rule_decks"
    (decks / "feol").mkdir(parents=True)
    (decks / "beol").mkdir()
    (tmp_path / "deck" / "ihp-sg13g2.drc").write_text("", encoding="utf-8")
    (decks / "feol" / "table.drc").write_text(table_text, encoding="utf-8")
    (decks / "sg13g2_maximal.drc").write_text(maximal_text + ENDCAP_LINE, encoding="utf-8")
    return tmp_path / "deck"


# kit file

def test_kit_file_loads(kit_rules):
    assert kit_rules.kit == "ihp-sg13g2"
    assert kit_rules.source.name == "sg13g2_tech_default.json"
    assert kit_rules.names() == USED_RULES
    assert kit_rules.value("M1.b") == 0.18
    assert kit_rules.value("Cnt.e") == 0.14
    assert kit_rules.value("M1.e_w") == 0.3
    assert "Metal1" in kit_rules.text("M1.b")
    assert all(type(kit_rules.value(name)) is float for name in USED_RULES)


def test_kit_file_has_non_number_that_is_not_used(kit_rules, kit_json):
    assert kit_json["drc_rules"]["LBE_h"] == "No value"
    assert "LBE.h" not in USED_RULES
    assert kit_rules.value("M1.b") == 0.18


def test_used_rules_with_text(kit_rules):
    have_text = {name for name in USED_RULES if kit_rules.text(name)}
    assert have_text == set(USED_RULES) - WITHOUT_TEXT
    assert kit_rules.text("grid") == ""


def test_two_line_comment_is_joined(kit_rules):
    text = kit_rules.text("M1.e")
    assert "wider than 0.3" in text and "parallel run" in text


# name mapping

@pytest.mark.parametrize("key, name", [
    ("M1_b", "M1.b"),
    ("M1_e_w", "M1.e_w"),
    ("Cnt_c_digibnd", "Cnt.c_digibnd"),
    ("grid", "grid"),
])
def test_rule_name(key, name):
    assert rule_name(key) == name


# bad values

def test_no_value_in_used_rule_fails(tmp_path, kit_json):
    path = write_copy(tmp_path, with_entry(kit_json, "M1_b", "No value"))
    with pytest.raises(RuleError, match=r"M1\.b"):
        load_rules(json_path=path)


def test_removed_rule_fails(tmp_path, kit_json):
    document = json.loads(json.dumps(kit_json))
    del document["drc_rules"]["M1_b"]
    with pytest.raises(RuleError, match=r"M1\.b"):
        load_rules(json_path=write_copy(tmp_path, document))


@pytest.mark.parametrize("value", ["0.18", True, None, [0.18], -0.001, math.nan, math.inf])
def test_value_that_is_not_a_length_fails(tmp_path, kit_json, value):
    path = write_copy(tmp_path, with_entry(kit_json, "Cnt_e", value))
    with pytest.raises(RuleError, match=r"Cnt\.e"):
        load_rules(json_path=path)


def test_zero_and_integer_values_load(tmp_path, kit_json):
    document = with_entry(with_entry(kit_json, "Cnt_e", 0), "M1_b", 1)
    rules = load_rules(json_path=write_copy(tmp_path, document))
    assert rules.value("Cnt.e") == 0.0 and type(rules.value("Cnt.e")) is float
    assert rules.value("M1.b") == 1.0


# bad files

def test_missing_json_fails(tmp_path):
    path = tmp_path / "absent.json"
    with pytest.raises(RuleError, match="absent.json"):
        load_rules(json_path=path)


def test_garbled_json_fails(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text('{"drc_rules": {"M1_b": 0.18,', encoding="utf-8")
    with pytest.raises(RuleError, match="garbled.json"):
        load_rules(json_path=path)


@pytest.mark.parametrize("document", [[1, 2], {"rules": {}}, {"drc_rules": [0.18]}])
def test_json_without_rule_table_fails(tmp_path, document):
    with pytest.raises(RuleError, match="drc_rules"):
        load_rules(json_path=write_copy(tmp_path, document))


def test_missing_deck_fails(tmp_path, kit_rules):
    with pytest.raises(RuleError, match="ihp-sg13g2.drc"):
        load_rules(deck_dir=tmp_path, json_path=kit_rules.source)


def test_missing_maximal_deck_fails(tmp_path, kit_rules):
    deck = small_deck(tmp_path)
    (deck / "rule_decks" / "sg13g2_maximal.drc").unlink()
    with pytest.raises(RuleError, match="sg13g2_maximal.drc"):
        load_rules(deck_dir=deck, json_path=kit_rules.source)


def test_garbled_deck_fails(tmp_path, kit_rules):
    deck = small_deck(tmp_path)
    (deck / "rule_decks" / "sg13g2_maximal.drc").write_bytes(b"\xff\xfe\x00output(")
    with pytest.raises(RuleError, match="sg13g2_maximal.drc"):
        load_rules(deck_dir=deck, json_path=kit_rules.source)


def test_wrong_kit_fails():
    with pytest.raises(RuleError, match="nokit"):
        load_rules(kit="nokit")


def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(RuleError, match="PDK_ROOT"):
        load_rules()


def test_pdk_root_without_kit_fails(tmp_path):
    with pytest.raises(RuleError, match="ihp-sg13g2.drc"):
        load_rules(pdk_root=tmp_path)


# deck descriptions

def test_table_comment_is_preferred_to_maximal_deck(tmp_path, kit_rules):
    deck = small_deck(
        tmp_path,
        table_text="  # Rule Act.a: from the table\n  # second line\n  act_a = 1\n",
        maximal_text='x.output("Act.a", "from maximal")\nx.output("Act.b", "only maximal = 0.21")\n',
    )
    rules = load_rules(deck_dir=deck, json_path=kit_rules.source)
    assert rules.text("Act.a") == "from the table second line"
    assert rules.text("Act.b") == "only maximal = 0.21"
    assert rules.text("Gat.a") == ""


# lookups and copies

@pytest.mark.parametrize("name", ["LBE.h", "M1_b", "M9.z", ""])
def test_name_outside_used_rules_fails(kit_rules, name):
    with pytest.raises(RuleError):
        kit_rules.value(name)
    with pytest.raises(RuleError):
        kit_rules.text(name)


def test_with_values_returns_changed_copy(kit_rules):
    raised = kit_rules.with_values({"Cnt.e": 0.235})
    assert raised.value("Cnt.e") == 0.235
    assert kit_rules.value("Cnt.e") == 0.14
    assert raised.value("M1.b") == kit_rules.value("M1.b")
    assert raised.text("M1.b") == kit_rules.text("M1.b")
    assert raised.source == kit_rules.source


@pytest.mark.parametrize("changes", [{"LBE.h": 1.0}, {"Cnt.e": "No value"}, {"Cnt.e": -0.001}])
def test_with_values_refuses_bad_change(kit_rules, changes):
    with pytest.raises(RuleError):
        kit_rules.with_values(changes)


# rules stated only in the maximal deck

def test_metal2_endcap_comes_from_the_deck(kit_rules):
    assert kit_rules.value("M2.c1") == 0.05
    assert "endcap" in kit_rules.text("M2.c1")


@pytest.mark.parametrize("line, message", [
    ("", "M2.c1 is missing"),
    ('x.output("M2.c1", "Min. Metal2 endcap enclosure of Via1")\n', "M2.c1 .* states no value"),
    ('x.output("M2.c1", "Min. Metal2 endcap enclosure of Via1 = lots")\n', "M2.c1 .* states no value"),
])
def test_metal2_endcap_missing_or_garbled_fails(tmp_path, kit_rules, line, message):
    deck = small_deck(tmp_path)
    maximal = deck / "rule_decks" / "sg13g2_maximal.drc"
    maximal.write_text(line, encoding="utf-8")
    with pytest.raises(RuleError, match=message):
        load_rules(json_path=kit_rules.source, deck_dir=deck)
