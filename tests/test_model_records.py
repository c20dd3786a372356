"""The model records' budget, readers and resistor scaling, on made-up figures."""

import math
from pathlib import Path

import pytest

from model import records
from sizing.limits import merged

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

CASES = ROOT / "tests" / "cases"
BODIES = {"leith_rail_core": 4, "leith_rail_bias": 3, "leith_rail_amp": 0, "leith_rail_pass": 2}


@pytest.fixture
def made_up_kit(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(CASES / "kit"))
    monkeypatch.setattr(records.resistor_temperature, "BODIES", CASES / "resistor_bodies.toml")


def test_scaling_is_the_shared_script_at_the_corners_passives(made_up_kit):
    assert Path(records.resistor_temperature.__file__) == ROOT / "spice" / "resistor_temperature.py"
    assert records.scale({"temp": 0, "res": "high"}) == pytest.approx(1.0534375)
    assert records.scale({"temp": 27}) == pytest.approx(0.9960708)
    assert records.scale({"temp": 70, "res": "low"}) == pytest.approx(0.9213175)


def write_cells(folder, short=None):
    folder.mkdir()
    for cell in records.CELLS:
        count = BODIES[cell] - (cell == short)
        strips = [f"X{k} a{k} b{k} vss sky130_fd_pr__res_xhigh_po_0p35 l=58.01" for k in range(count)]
        (folder / f"{cell}.spice").write_text("\n".join([f".subckt {cell} a b vss", *strips, ".ends"]) + "\n")


def test_each_corner_gets_its_own_scaled_netlists(made_up_kit, tmp_path):
    write_cells(tmp_path / "extracted")
    table = records.corners("temperature")
    records.scaled_netlists(tmp_path / "extracted", tmp_path / "netlists", table)
    assert sorted(path.name for path in (tmp_path / "netlists").iterdir()) == sorted(table)
    text = (tmp_path / "netlists" / "ff_70c" / "leith_rail_bias.spice").read_text()
    assert text.count(f"l={58.01 * 0.9213175:.6g}") == 3
    text = (tmp_path / "netlists" / "ss_0c" / "leith_rail_pass.spice").read_text()
    assert text.count(f"l={58.01 * 1.0534375:.6g}") == 2


@pytest.mark.parametrize("short", ["leith_rail_core", "leith_rail_bias", "leith_rail_pass"])
def test_a_cell_one_body_short_fails(made_up_kit, tmp_path, short):
    write_cells(tmp_path / "extracted", short=short)
    with pytest.raises(SystemExit, match=short):
        records.scaled_netlists(tmp_path / "extracted", tmp_path / "netlists", records.corners("mismatch"))


def test_a_missing_netlist_or_body_count_fails(made_up_kit, tmp_path, monkeypatch):
    write_cells(tmp_path / "extracted")
    (tmp_path / "extracted" / "leith_rail_pass.spice").unlink()
    with pytest.raises(SystemExit, match="missing"):
        records.scaled_netlists(tmp_path / "extracted", tmp_path / "netlists", records.corners("mismatch"))
    write_cells(tmp_path / "again")
    monkeypatch.setattr(records.resistor_temperature, "BODIES", CASES / "resistor_bodies_short.toml")
    with pytest.raises(SystemExit, match="body count"):
        records.scaled_netlists(tmp_path / "again", tmp_path / "netlists", records.corners("mismatch"))


# corners, supplies, passives and the batch from the limits file

MADE_UP = merged(CASES / "limits" / "records.limits.toml")


def test_each_process_keeps_its_own_supply_and_passives():
    assert records.processes(MADE_UP) == {
        "tt": {"process": "tt", "vdd": 1.75},
        "ss": {"process": "ss", "vdd": 1.45, "res": "high", "cap": "high"},
        "ff": {"process": "ff", "vdd": 1.9, "res": "low", "cap": "low"},
    }


def test_temperature_corners_span_the_files_coldest_to_hottest():
    table = records.corners("temperature", MADE_UP)
    assert records.temperatures(MADE_UP) == [5, 15, 25, 35, 45, 55, 65]
    assert len(table) == 3 * 7
    assert table["ss_5c"] == {"process": "ss", "vdd": 1.45, "res": "high", "cap": "high", "temp": 5}
    assert table["ff_65c"] == {"process": "ff", "vdd": 1.9, "res": "low", "cap": "low", "temp": 65}
    assert table["tt_35c"] == {"process": "tt", "vdd": 1.75, "temp": 35}
    assert records.temperature_spots(MADE_UP) == [("ss", 5), ("ff", 65)]


def test_mismatch_runs_at_the_typical_corners_own_temperature():
    assert records.corners("mismatch", MADE_UP) == {"tt": {"process": "tt", "vdd": 1.75, "temp": 31}}


def test_spot_batch_is_the_three_sigma_rows_sample_count():
    assert records.spot_samples(MADE_UP) == 24
    rows = [dict(row) for row in MADE_UP["spec"]]
    rows[0]["samples"] = 23
    with pytest.raises(SystemExit):
        records.spot_samples(dict(MADE_UP, spec=rows))


def test_a_process_with_two_supplies_fails():
    corners = MADE_UP["corner"] + [{"name": "ss_hot", "process": "ss", "vdd": 1.8, "temp": 65,
                                    "res": "high", "cap": "high"}]
    with pytest.raises(SystemExit):
        records.processes(dict(MADE_UP, corner=corners))


def test_the_records_read_the_sign_off_limits():
    limits = merged(ROOT / "signoff" / "leith_rail.limits.toml")
    assert records.PROCESSES == records.processes(limits)
    assert records.TEMPERATURES == records.temperatures(limits)
    assert records.TEMPERATURE_SPOTS == records.temperature_spots(limits)
    assert records.SPOT_SAMPLES == records.spot_samples(limits)
    assert records.corners("mismatch") == records.corners("mismatch", limits)


def test_corners_in_words():
    table = records.processes(MADE_UP)
    assert [records.described(settings) for settings in table.values()] == [
        "tt at 1.75 V", "ss at 1.45 V with high resistors and capacitors", "ff at 1.9 V with low resistors and capacitors"]
    assert records.described({"process": "ss", "vdd": 1.4, "res": "high", "cap": "low"}) == \
        "ss at 1.4 V with high resistors and low capacitors"


def test_the_written_configuration_carries_each_corners_supply(tmp_path, monkeypatch):
    monkeypatch.setattr(records, "BUILD", tmp_path)
    monkeypatch.setattr(records, "CONFIG", tmp_path / "records.toml")
    records.write_config(records.corners("mismatch", MADE_UP) | records.corners("temperature", MADE_UP))
    corners = {corner["name"]: corner for corner in merged(tmp_path / "records.toml")["corner"]}
    assert corners["tt"] == {"name": "tt", "process": "tt", "vdd": 1.75, "temp": 31}
    assert corners["ss_5c"]["vdd"] == 1.45 and corners["ss_5c"]["res"] == "high"
