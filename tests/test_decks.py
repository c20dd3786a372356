"""Candidate decks: every candidate meets the same devices in the same order."""

import re
import tomllib
from pathlib import Path

import pytest

from sizing import circuit, cost, decks, evaluate

SIGNOFF = Path(__file__).resolve().parent.parent / "signoff"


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


def test_corners_are_the_limits_file_s():
    with open(SIGNOFF / "leith_rail.limits.toml", "rb") as stream:
        rows = tomllib.load(stream)["corner"]
    assert set(decks.CORNERS) == {row["name"] for row in rows} == {"tt", "ss_cold", "ff_hot"}
    for row in rows:
        assert decks.CORNERS[row["name"]] == (row["process"], row["vdd"], row["temp"], row.get("res", "typical"))
        assert row.get("res") == row.get("cap")
    assert set(decks.RES_SCALE) == set(decks.CORNERS)


def test_floors_are_the_specification_s():
    value, terms = cost.sizing_cost(total_capacitance=1e-12, output_deviation=0.01, quiescent_current=1e-6,
                                    load_step=1e-6, dropout=0.0, line_error=0.0, phase_margin_deg=44.0,
                                    supply_rejection_db=29.5, gate_areas=[1.0])
    assert terms["phase_penalty"] == 4.0
    assert terms["supply_penalty"] == 2.25
    assert evaluate.ERROR_BUDGET_MV == pytest.approx(30.0 - evaluate.WINDOW_ROOM_MV)


def test_quiescent_current_reads_the_sense_resistor(tmp_path):
    text, _ = decks.deck(tmp_path, circuit.START, batch=2)
    [ohms] = {float(line.split()[3]) for line in text.splitlines() if line.startswith("rs")}
    [divisor] = {float(line.rsplit("/", 1)[1]) for line in text.splitlines() if line.startswith("let iq")}
    assert ohms == divisor == 10.0


def test_gate_areas_are_the_netlist_s():
    genes = dict(circuit.START, tail_ratio=11, bleed_ratio=5)
    areas = []
    for line in circuit.leaves(genes).splitlines():
        if line.startswith("XM"):
            words = dict(word.split("=") for word in line.split() if "=" in word)
            areas.append(float(words["W"]) * float(words["L"]))
    assert sorted(circuit.gate_areas(genes)) == pytest.approx(sorted(areas), rel=1e-9)


def test_settings_follow_nested_includes(tmp_path):
    from sizing import limits

    (tmp_path / "inner.toml").write_text('[library]\ncells = ["x"]\n[[corner]]\nname = "a"\n[[spec]]\nname = "first"\n')
    (tmp_path / "middle.toml").write_text('include = "inner.toml"\n[[spec]]\nname = "second"\n')
    (tmp_path / "top.toml").write_text('include = ["middle.toml"]\n[library]\nnetlist = "n"\n[[spec]]\nname = "third"\n')
    original = limits.ROOT
    limits.ROOT = tmp_path
    try:
        settings = limits.signoff(tmp_path / "top.toml")
        whole = limits.merged(tmp_path / "top.toml")
    finally:
        limits.ROOT = original
    assert [row["name"] for row in settings["spec"]] == ["first", "second", "third"]
    assert [row["name"] for row in settings["corner"]] == ["a"]
    assert whole["library"] == {"cells": ["x"], "netlist": "n"}
    assert "include" not in whole

    # the project's own: the locked rows and the shared benches' rows both arrive
    names = {row["name"] for row in limits.signoff()["spec"]}
    assert {"phase_margin", "big_step_undershoot"} <= names


def test_missing_include_fails(tmp_path):
    from sizing import limits

    (tmp_path / "top.toml").write_text('include = "absent.toml"\n')
    original = limits.ROOT
    limits.ROOT = tmp_path
    try:
        with pytest.raises(FileNotFoundError):
            limits.signoff(tmp_path / "top.toml")
    finally:
        limits.ROOT = original
