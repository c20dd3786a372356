import math

import pytest

from sizing import cost

NOMINAL = dict(
    total_capacitance=60e-12,
    output_deviation=0.02,
    quiescent_current=5e-6,
    load_step=4e-6,
    dropout=0.2,
    line_error=0.01,
    phase_margin_deg=60.0,
    supply_rejection_db=40.0,
    gate_areas=[1.0, 2.0, 4.0, 9.0],
)

FOM = 60e-12 * 0.02 * 5e-6 / (4e-6) ** 2
REGULATION = (1.2 * 1.01) ** 2


def test_figure_of_merit():
    assert cost.figure_of_merit(60e-12, 0.02, 5e-6, 4e-6) == pytest.approx(3.75e-7, rel=1e-12)
    assert FOM == pytest.approx(3.75e-7, rel=1e-12)


def test_area_ratio_uses_smallest_device():
    assert cost.area_ratio([4.0, 1.0, 2.0, 9.0]) == pytest.approx(16.0)
    assert cost.area_ratio([3.0]) == pytest.approx(1.0)


def test_cost_without_penalties():
    value, terms = cost.sizing_cost(**NOMINAL)
    assert value == pytest.approx(4.0 * REGULATION * FOM, rel=1e-12)
    assert terms["fom"] == pytest.approx(FOM)
    assert terms["area_ratio"] == pytest.approx(16.0)
    assert terms["regulation"] == pytest.approx(REGULATION)
    assert terms["phase_penalty"] == 1.0
    assert terms["supply_penalty"] == 1.0
    assert terms["cost"] == value


@pytest.mark.parametrize(
    "margin, penalty", [(60.0, 1.0), (45.0, 1.0), (44.5, 2.25), (40.0, 36.0), (-10.0, 56.0**2)]
)
def test_phase_penalty(margin, penalty):
    value, terms = cost.sizing_cost(**{**NOMINAL, "phase_margin_deg": margin})
    assert terms["phase_penalty"] == pytest.approx(penalty)
    assert value == pytest.approx(4.0 * REGULATION * penalty * FOM, rel=1e-12)


@pytest.mark.parametrize("rejection, penalty", [(30.0, 1.0), (25.0, 36.0), (-6.0, 37.0**2)])
def test_supply_penalty(rejection, penalty):
    value, terms = cost.sizing_cost(**{**NOMINAL, "supply_rejection_db": rejection})
    assert terms["supply_penalty"] == pytest.approx(penalty)
    assert value == pytest.approx(4.0 * REGULATION * penalty * FOM, rel=1e-12)


def test_penalties_multiply():
    value, _ = cost.sizing_cost(**{**NOMINAL, "phase_margin_deg": 43.0, "supply_rejection_db": 29.0})
    assert value == pytest.approx(4.0 * REGULATION * 9.0 * 4.0 * FOM, rel=1e-12)


def test_zero_dropout_and_line_error_are_allowed():
    value, terms = cost.sizing_cost(**{**NOMINAL, "dropout": 0.0, "line_error": 0.0})
    assert terms["regulation"] == 1.0
    assert value == pytest.approx(4.0 * FOM)


@pytest.mark.parametrize(
    "name, value",
    [
        ("total_capacitance", 0.0),
        ("total_capacitance", -1e-12),
        ("output_deviation", 0.0),
        ("output_deviation", -0.01),
        ("quiescent_current", 0.0),
        ("load_step", 0.0),
        ("load_step", math.inf),
        ("dropout", -0.1),
        ("dropout", math.nan),
        ("line_error", -1e-3),
        ("phase_margin_deg", math.nan),
        ("phase_margin_deg", -math.inf),
        ("supply_rejection_db", math.inf),
        ("gate_areas", []),
        ("gate_areas", [1.0, 0.0]),
        ("gate_areas", [1.0, -2.0]),
        ("gate_areas", [1.0, math.nan]),
    ],
)
def test_bad_inputs_raise(name, value):
    with pytest.raises(ValueError):
        cost.sizing_cost(**{**NOMINAL, name: value})
