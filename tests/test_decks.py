"""Candidate decks: every candidate meets the same devices in the same order."""

import re

from sizing import circuit, decks


def devices(text):
    return [(line.split()[0], line.split()[-1] if line.startswith("C") else re.search(r"sky130_fd_pr__\w+", line)[0])
            for line in text.splitlines() if line[:1] in ("X", "C")]


def test_padding_keeps_device_order(tmp_path):
    few = dict(circuit.START, tail_ratio=4, bleed_ratio=4)
    many = dict(circuit.START, tail_ratio=14, bleed_ratio=16)
    decks.deck(tmp_path / "few", few)
    decks.deck(tmp_path / "many", many)
    first = devices((tmp_path / "few" / "leaves.spice").read_text())
    second = devices((tmp_path / "many" / "leaves.spice").read_text())
    assert first == second


def test_padding_units_are_tied_off():
    text = circuit.amp(dict(circuit.START, tail_ratio=5), tail_slots=14)
    units = [line.split()[:5] for line in text.splitlines() if line.startswith("XM5[")]
    assert len(units) == 14
    assert all(unit[1:] == ["tail", "nbias", "vss", "vss"] for unit in units[:5])
    assert all(unit[1:] == ["vss", "vss", "vss", "vss"] for unit in units[5:])


def test_unpadded_leaf_has_exactly_the_ratio():
    text = circuit.pass_device(dict(circuit.START, bleed_ratio=7))
    assert sum(line.startswith("XM2[") for line in text.splitlines()) == 7


def test_deck_seed_and_corner(tmp_path):
    text, expected = decks.deck(tmp_path / "ss", circuit.START, "ss_cold", seed=2, batch=3)
    assert ".option seed=2" in text
    assert ".temp 0" in text
    assert "vsup sup 0 dc 1.4" in text
    assert "vnom2" in expected and "vnom3" not in expected
    models = (tmp_path / "ss" / "models_ss_cold.spice").read_text()
    assert "res_high" in models and "res_nom" not in models
