import json
import re

import pytest

from virtloop import tech

# rules that the kit's rule values file does not carry, with their value from the DRC deck
DECK_ONLY = {"npnG2.c"}
AREAS = {"M1.d", "Mn.d"}


def kit_rules():
    path = tech.kit_root() / "libs.tech" / "klayout" / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json"
    return json.loads(path.read_text())["drc_rules"]


def deck_value(rule):
    folder = tech.kit_root() / "libs.tech" / "klayout" / "tech" / "drc" / "rule_decks"
    pattern = re.compile(r'output\("' + re.escape(rule) + r'", "[^"]*= ([0-9.]+)"\)')
    for deck in folder.rglob("*.drc"):
        found = pattern.search(deck.read_text(errors="replace"))
        if found:
            return float(found.group(1))
    raise AssertionError(f"no DRC deck of the kit states {rule}")


@pytest.mark.parametrize("rule", sorted(tech.RULES))
def test_rule_values_match_the_kit(rule):
    value = tech.RULES[rule]
    if rule in DECK_ONLY:
        kit = deck_value(rule)
    else:
        # the rule values file spells the layout rules document's MIM.c as Mim_c
        kit = kit_rules()[rule.replace(".", "_").replace("MIM_", "Mim_")]
    scale = 1e6 if rule in AREAS else 1e3
    assert value == round(kit * scale)


def test_layer_numbers_match_the_layer_file():
    text = (tech.kit_root() / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp").read_text()
    sources = dict(re.findall(r"<name>([^<]+)</name>\s*<source>(\d+/\d+)</source>", text))
    assert sources, "the layer file lists no layers"
    for name, purposes in tech.LAYERS.items():
        for purpose, (number, datatype) in purposes.items():
            assert sources.get(f"{name}.{purpose}") == f"{number}/{datatype}", f"{name}.{purpose}"


def test_an_unknown_layer_fails():
    with pytest.raises(KeyError):
        tech.layer("Metal9")
