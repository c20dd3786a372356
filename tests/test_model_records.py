"""The model records' budget, readers and resistor scaling, on made-up figures."""

import math
from pathlib import Path

import pytest

from model import records

ROOT = Path(__file__).resolve().parents[1]

# mean 5, sample standard deviation sqrt(32/7)
ERRORS = [2, 4, 4, 4, 5, 5, 7, 9]
SIGMA = math.sqrt(32 / 7)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("first", [True, False])
def test_mismatch_budget_of_a_known_batch(sign, first):
    lines = [0.30, -0.52, 0.10]
    loads = [-3.04, 2.90, -2.80]
    if not first:
        lines, loads = lines[::-1], loads[::-1]
    budget = records.mismatch_budget([sign * error for error in ERRORS], lines, loads)
    assert budget["error"] == pytest.approx(5 + 3 * SIGMA)
    assert budget["line"] == pytest.approx(0.52)
    assert budget["load"] == pytest.approx(3.04)
    assert budget["total"] == pytest.approx(5 + 3 * SIGMA + 0.52 + 3.04)


def test_mismatch_budget_of_a_centred_batch_is_three_sigma():
    budget = records.mismatch_budget([-1.0, 1.0, -1.0, 1.0], [0.0, 0.0], [0.0, 0.0])
    assert budget["error"] == pytest.approx(3 * math.sqrt(4 / 3))


@pytest.mark.parametrize("errors", [[], [1.0], [1.0, float("nan")]])
def test_a_batch_too_short_or_not_finite_fails(errors):
    with pytest.raises(ValueError):
        records.mismatch_budget(errors, [0.1], [0.1])


@pytest.mark.parametrize("first", [True, False])
def test_largest_figure_in_either_order(first):
    named = {"tt_0c": {"budget_mv": 4.6}, "ss_0c": {"budget_mv": 4.7}, "ff_70c": {"budget_mv": 5.5},
             "ff_60c": {"budget_mv": None}, "tt_70c": None}
    if not first:
        named = dict(reversed(list(named.items())))
    assert records.largest(named, "budget_mv") == ("ff_70c", 5.5)
    assert records.largest({"tt": None}, "budget_mv") is None


def write_log(folder, text):
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def test_printed_figures_are_read_by_run(tmp_path):
    write_log(tmp_path / "spec" / "blocks" / "tt_0c", "ngspice\nvout_v = 0.99854\nnoise_uvrms = failed\n")
    write_log(tmp_path / "spec" / "blocks" / "ss_0c", "model bench failed at ss_0c: no crossing\n")
    (tmp_path / "spec" / "blocks" / "ff_0c").mkdir()
    found = records.figures(tmp_path, "blocks")
    assert found == {"tt_0c": {"vout_v": 0.99854, "noise_uvrms": None}, "ss_0c": None, "ff_0c": None}


def test_a_garbled_figure_fails(tmp_path):
    write_log(tmp_path / "spec" / "blocks" / "tt_0c", "vout_v = 0.99g54\n")
    with pytest.raises(SystemExit):
        records.figures(tmp_path, "blocks")


# resistor scaling

def test_scaling_is_the_shared_script():
    assert Path(records.resistor_temperature.__file__) == ROOT / "spice" / "resistor_temperature.py"
    assert records.scale(0) == pytest.approx(1.0634, abs=1e-4)
    assert records.scale(27) == pytest.approx(0.9951, abs=1e-4)
    assert records.scale(70) == pytest.approx(0.8943, abs=1e-4)


def write_cells(folder, amp_resistor=False):
    folder.mkdir()
    strip = "X6 a b vss sky130_fd_pr__res_xhigh_po_0p35 l=58.01"
    for cell in records.CELLS:
        held = cell != "leith_rail_amp" or amp_resistor
        (folder / f"{cell}.spice").write_text(f".subckt {cell} a b vss\n{strip if held else ''}\n.ends\n")


def test_each_corner_gets_its_own_scaled_netlists(tmp_path):
    write_cells(tmp_path / "extracted")
    table = records.corners("temperature")
    records.scaled_netlists(tmp_path / "extracted", tmp_path / "netlists", table)
    assert sorted(path.name for path in (tmp_path / "netlists").iterdir()) == sorted(table)
    text = (tmp_path / "netlists" / "ff_70c" / "leith_rail_bias.spice").read_text()
    assert f"l={58.01 * records.scale(70):.6g}" in text
    text = (tmp_path / "netlists" / "ss_0c" / "leith_rail_pass.spice").read_text()
    assert f"l={58.01 * records.scale(0):.6g}" in text


def test_a_resistor_cell_without_resistors_or_a_missing_netlist_fails(tmp_path):
    write_cells(tmp_path / "extracted")
    (tmp_path / "extracted" / "leith_rail_pass.spice").write_text(".subckt leith_rail_pass a b vss\n.ends\n")
    with pytest.raises(SystemExit):
        records.scaled_netlists(tmp_path / "extracted", tmp_path / "netlists", records.corners("mismatch"))
    (tmp_path / "extracted" / "leith_rail_pass.spice").unlink()
    with pytest.raises(SystemExit):
        records.scaled_netlists(tmp_path / "extracted", tmp_path / "netlists", records.corners("mismatch"))
