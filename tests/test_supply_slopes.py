import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import supply_slopes  # noqa: E402


def figures(low=0.99, high=1.01, vout_min=0.0, **nets):
    values = {"hold_v": [1.0], "low_v": [low], "high_v": [high], "end_v": [1.0], "vout_min": [vout_min]}
    for net in supply_slopes.SANE:
        low_net, high_net = nets.get(net, (0.0, 0.05))
        values[f"{net}_min"] = [low_net]
        values[f"{net}_max"] = [high_net]
    return values


def test_rail_inside_the_window():
    assert supply_slopes.judged(figures()).startswith("inside: rail 0.9900 to 1.0100 V")


@pytest.mark.parametrize("low, high", [(0.96, 1.0), (1.0, 1.031), (0.5, 0.5)])
def test_rail_outside_either_edge(low, high):
    assert supply_slopes.judged(figures(low, high)).startswith("OUTSIDE")


def test_resistor_beyond_any_state_is_not_judged():
    result = supply_slopes.judged(figures(xref_src=(0.0, 9.99e6)))
    assert result.startswith("not judged: xref_src")


def test_pnp_base_at_its_junction_is_judged():
    assert supply_slopes.judged(figures(xref_base=(0.0, 0.62))).startswith("inside")


def test_rail_below_ground_is_not_judged():
    assert supply_slopes.judged(figures(vout_min=-0.69)).startswith("not judged: the rail")


def test_missing_figure_fails():
    values = figures()
    del values["high_v"]
    with pytest.raises(KeyError):
        supply_slopes.judged(values)


def test_deck_ramps_and_reads_after_the_ramp():
    corner = {"name": "tt", "process": "tt", "temp": 27}
    text = supply_slopes.deck(corner, "top.spice", 3e-3, 1.6)
    assert "pwl(0 0 0.003 1.6)" in text
    assert "low_v min v(vout) from=0.0035 to=0.006" in text
    assert "parameters_fet_tt.spice" in text and ".temp 27" in text
