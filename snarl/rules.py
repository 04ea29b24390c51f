"""Rule table of the IHP SG13G2 kit, as read from its KLayout DRC deck.

Values come from the deck's sg13g2_tech_default.json and descriptions from the
deck's Ruby files. Only the rules in USED_RULES are read and checked, because the
kit's file also holds entries that are not numbers (LBE_h is "No value").
"""

import json
import math
import os
import re
from pathlib import Path

KIT = "ihp-sg13g2"

USED_RULES = (
    "grid",
    "Act.a", "Act.b",
    "Gat.a", "Gat.b", "Gat.c", "Gat.d",
    "Cnt.a", "Cnt.b", "Cnt.c", "Cnt.d", "Cnt.e", "Cnt.f", "Cnt.g1", "Cnt.g2",
    "M1.a", "M1.b", "M1.c", "M1.c1", "M1.d", "M1.e", "M1.e_w", "M1.e_cr",
    "V1.a", "V1.b", "V1.c", "V1.c1",
    "Mn.a", "Mn.b", "Mn.c", "Mn.d", "M2.c1",
    "NW.a", "NW.b", "NW.c", "NW.d", "NW.e", "NW.f",
    "pSD.a", "pSD.b", "pSD.c", "pSD.c1", "pSD.d", "pSD.d1", "pSD.e", "pSD.f", "pSD.g",
    "LU.a", "LU.b",
)

# rules that the JSON file leaves out and the maximal deck states in its output text
DECK_RULES = ("M2.c1",)
DECK_VALUE = re.compile(r"=\s*([0-9]+(?:\.[0-9]+)?)\s*$")

COMMENT_RULE = re.compile(r"^\s*#\s*Rule\s+([A-Za-z0-9_.]+)\s*:\s*(.*?)\s*$")
COMMENT_MORE = re.compile(r"^\s*#\s*(.*?)\s*$")
OUTPUT_RULE = re.compile(r'output\("([A-Za-z0-9_.]+)",\s*"((?:[^"\\]|\\.)*)"\)')


class RuleError(ValueError):
    pass


def rule_name(key):
    return key.replace("_", ".", 1)


class RuleTable:
    def __init__(self, kit, source, values, texts):
        self.kit = kit
        self.source = source
        self._values = dict(values)
        self._texts = dict(texts)

    def _check(self, name):
        if name not in USED_RULES:
            raise RuleError(f"rule {name} is not in the rule table (not in USED_RULES)")

    def value(self, name):
        self._check(name)
        return self._values[name]

    def text(self, name):
        self._check(name)
        return self._texts.get(name, "")

    def names(self):
        return USED_RULES

    def with_values(self, changes):
        values = dict(self._values)
        for name, value in changes.items():
            self._check(name)
            values[name] = _number(name, value, "with_values")
        return RuleTable(self.kit, self.source, values, self._texts)


def _number(name, value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise RuleError(f"rule {name} in {where} is {value!r}, not a number")
    if not math.isfinite(value) or value < 0:
        raise RuleError(f"rule {name} in {where} is {value!r}, not a length of 0 um or more")
    return float(value)


def _read_values(json_path):
    try:
        document = json.loads(json_path.read_text(encoding="utf-8"))
    except FileNotFoundError:
        raise RuleError(f"rule file {json_path} is missing") from None
    except (OSError, UnicodeDecodeError, ValueError) as error:
        raise RuleError(f"rule file {json_path} cannot be read as JSON: {error}") from None

    raw = document.get("drc_rules") if isinstance(document, dict) else None
    if not isinstance(raw, dict):
        raise RuleError(f"rule file {json_path} has no drc_rules table")
    by_name = {rule_name(key): value for key, value in raw.items()}

    values = {}
    for name in USED_RULES:
        if name in DECK_RULES:
            continue
        if name not in by_name:
            raise RuleError(f"rule {name} is missing from {json_path}")
        values[name] = _number(name, by_name[name], json_path)
    return values


def _read_deck(path):
    try:
        return path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise RuleError(f"DRC deck file {path} cannot be read: {error}") from None


def _read_texts(rule_decks):
    texts = {}

    # table files
    for path in sorted(rule_decks.glob("feol/*.drc")) + sorted(rule_decks.glob("beol/*.drc")):
        lines = _read_deck(path).splitlines()
        for i, line in enumerate(lines):
            match = COMMENT_RULE.match(line)
            if not match:
                continue
            parts = [match.group(2)]
            for following in lines[i + 1:]:
                more = COMMENT_MORE.match(following)
                if not more or COMMENT_RULE.match(following):
                    break
                parts.append(more.group(1))
            texts.setdefault(match.group(1), " ".join(p for p in parts if p))

    # maximal deck, for rules the table files leave without a comment
    maximal = _read_deck(rule_decks / "sg13g2_maximal.drc")
    for name, text in OUTPUT_RULE.findall(maximal):
        texts.setdefault(name, text)

    return {name: texts[name] for name in USED_RULES if name in texts}


def load_rules(kit=KIT, pdk_root=None, json_path=None, deck_dir=None):
    if kit != KIT:
        raise RuleError(f"kit {kit} is not supported, only {KIT}")

    if deck_dir is None:
        if pdk_root is None:
            pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise RuleError("PDK_ROOT is not set and no pdk_root was given")
        deck_dir = Path(pdk_root) / KIT / "libs.tech" / "klayout" / "tech" / "drc"
    deck_dir = Path(deck_dir)
    rule_decks = deck_dir / "rule_decks"
    if json_path is None:
        json_path = rule_decks / "sg13g2_tech_default.json"
    json_path = Path(json_path)

    # deck files
    for path in (deck_dir / "ihp-sg13g2.drc", rule_decks / "sg13g2_maximal.drc",
                 rule_decks / "feol", rule_decks / "beol"):
        if not path.exists():
            raise RuleError(f"DRC deck file {path} is missing")

    values = _read_values(json_path)
    texts = _read_texts(rule_decks)
    for name in DECK_RULES:
        values[name] = _deck_value(name, texts.get(name), rule_decks / "sg13g2_maximal.drc")
    return RuleTable(kit, json_path, values, texts)


def _deck_value(name, text, path):
    if text is None:
        raise RuleError(f"rule {name} is missing from {path}")
    match = DECK_VALUE.search(text)
    if not match:
        raise RuleError(f"rule {name} in {path} states no value: {text!r}")
    return _number(name, float(match.group(1)), path)
