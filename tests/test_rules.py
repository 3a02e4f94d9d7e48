# ==============================================================================
# test_rules.py  Rule table against the installed deck
# ==============================================================================

import dataclasses
import shutil

import pytest

from muster.tech import deckcheck, rules


@pytest.fixture
def deck(tmp_path):
    """A copy of the kit's deck folder that a test may damage."""
    root = tmp_path / "drc"
    shutil.copytree(deckcheck.drc_root() / "rule_decks", root / "rule_decks")
    lef = tmp_path / "tech.lef"
    shutil.copy(deckcheck.lef_root() / rules.TECH_LEF, lef)
    return root, lef


def replaced(name, **change):
    return [dataclasses.replace(rule, **change) if rule.name == name else rule for rule in rules.TABLE]


# ------------------------------------------------------------------------------
# Installed deck
# ------------------------------------------------------------------------------

def test_table_matches_installed_deck():
    assert deckcheck.check() == []


def test_every_key_once():
    keys = [rule.key for rule in rules.TABLE if rule.key]
    assert len(keys) == len(set(keys))


# ------------------------------------------------------------------------------
# Planted wrong entries
# ------------------------------------------------------------------------------

def test_changed_value_fails(deck):
    root, lef = deck
    problems = deckcheck.check(root, replaced("Cnt.b", value=0.17), lef=lef)
    assert problems == ["Cnt.b: table 0.17, value file 0.18"]


def test_changed_printed_value_fails(deck):
    root, lef = deck
    problems = deckcheck.check(root, replaced("M2.c1", value=0.06), lef=lef)
    assert problems == ["M2.c1: deck does not print 0.06"]


def test_wrong_line_fails(deck):
    root, lef = deck
    problems = deckcheck.check(root, replaced("Gat.b", line=40), lef=lef)
    assert any(p.startswith("Gat.b:") and "line 40" in p for p in problems)


def test_line_past_end_fails(deck):
    root, lef = deck
    problems = deckcheck.check(root, replaced("LU.b", line=100000), lef=lef)
    assert any(p.startswith("LU.b:") for p in problems)


def test_missing_deck_file_fails(deck):
    root, lef = deck
    (root / "rule_decks" / "feol" / "5_14_cont.drc").unlink()
    with pytest.raises(FileNotFoundError, match="5_14_cont.drc"):
        deckcheck.check(root, lef=lef)


def test_missing_value_file_fails(deck):
    root, lef = deck
    (root / rules.VALUE_FILE).unlink()
    with pytest.raises(FileNotFoundError):
        deckcheck.check(root, lef=lef)


def test_garbled_value_file_fails(deck):
    root, lef = deck
    path = root / rules.VALUE_FILE
    path.write_text(path.read_text()[:500])
    with pytest.raises(ValueError, match="cannot be read"):
        deckcheck.check(root, lef=lef)


def test_changed_deck_value_fails(deck):
    root, lef = deck
    path = root / rules.VALUE_FILE
    path.write_text(path.read_text().replace('"M1_b": 0.18', '"M1_b": 0.19'))
    assert deckcheck.check(root, lef=lef) == ["M1.b: table 0.18, value file 0.19"]


def test_wrong_pitch_fails(deck):
    root, lef = deck
    pitches = [dataclasses.replace(p, value=0.46) if p.layer == "Metal2" else p for p in rules.PITCHES]
    problems = deckcheck.check(root, pitches=pitches, lef=lef)
    assert problems == [f"Metal2 pitch: {rules.TECH_LEF} line 116 does not give 0.46"]


def test_missing_tech_lef_fails(deck):
    root, lef = deck
    lef.unlink()
    with pytest.raises(FileNotFoundError):
        deckcheck.check(root, lef=lef)
