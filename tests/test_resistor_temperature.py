"""Resistor lengths at temperature and the tc netlists, on the made-up kit and cells of tests/cases."""

import re
from pathlib import Path

import pytest

from model.records import shared_script

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
KIT = CASES / "kit"
EXTRACTED = CASES / "tc" / "extracted"

tc_netlists = shared_script(ROOT / "spice" / "tc_netlists.py")
resistor_temperature = tc_netlists.resistor_temperature

# the made-up kit's sheets, 1000 ohm/sq and 1000 +/- 0.5 * 400, through the combined card
SHEETS = {"typical": 1000.0, "high": 1200.0, "low": 800.0}
FACTORS = {"tt": 0.9960708, "ss_cold": 1.0534375, "ff_hot": 0.9213175}


@pytest.fixture
def made_up_kit(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(KIT))
    monkeypatch.setattr(resistor_temperature, "BODIES", CASES / "resistor_bodies.toml")


def lengths(path):
    """Every res_xhigh_po length of a netlist, comment lines included, in order."""
    return [float(found) for found in re.findall(r"res_xhigh_po\S*\s.*\bl=([0-9.eE+-]+)", Path(path).read_text())]


# sheet resistance and factor

@pytest.mark.parametrize("passives", ["typical", "high", "low"])
def test_sheet_resistance_is_the_corners_own(made_up_kit, passives):
    assert resistor_temperature.sheet_resistance(passives) == pytest.approx(SHEETS[passives])


@pytest.mark.parametrize("temp_c, passives, factor", [(27, "typical", FACTORS["tt"]),
                                                      (0, "high", FACTORS["ss_cold"]),
                                                      (70, "low", FACTORS["ff_hot"])])
def test_length_factor_at_the_corners_sheet(made_up_kit, temp_c, passives, factor):
    sheet = resistor_temperature.sheet_resistance(passives)
    assert resistor_temperature.length_factor(temp_c, sheet) == pytest.approx(factor, abs=1e-9)
    assert resistor_temperature.length_factor(25, sheet) == 1.0


def test_a_missing_kit_or_passives_corner_fails(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(CASES / "nokit"))
    with pytest.raises(ValueError, match="missing"):
        resistor_temperature.sheet_resistance("typical")
    monkeypatch.setenv("PDK_ROOT", str(KIT))
    with pytest.raises(ValueError, match="passives"):
        resistor_temperature.sheet_resistance("nominal")


def test_a_library_with_two_corner_factors_fails(tmp_path):
    models = tmp_path / "combined"
    (models / "continuous").mkdir(parents=True)
    source = KIT / "sky130A" / "libs.tech" / "combined"
    (models / "continuous" / "parameters_res_nom.spice").write_text(
        (source / "continuous" / "parameters_res_nom.spice").read_text())
    library = (source / "sky130.lib.spice").read_text()
    (models / "sky130.lib.spice").write_text(library.replace("corner_factor=0.5\n.include", "corner_factor=1\n.include", 1))
    with pytest.raises(ValueError, match="corner_factor"):
        resistor_temperature.sheet_resistance("typical", models)


@pytest.mark.skipif(not (resistor_temperature.combined_models() / "sky130.lib.spice").is_file(),
                    reason="the kit is not installed")
def test_the_kits_corners_run_the_resistor_high_cold_and_low_hot():
    sheets = {passives: resistor_temperature.sheet_resistance(passives) for passives in ("typical", "high", "low")}
    assert sheets == {"typical": 2000.0, "high": 2300.0, "low": 1700.0}
    assert resistor_temperature.length_factor(0, sheets["high"]) == pytest.approx(1.0671875)
    assert resistor_temperature.length_factor(70, sheets["low"]) == pytest.approx(0.9010675)
    assert resistor_temperature.length_factor(27, sheets["typical"]) == pytest.approx(0.9950708)


# the command line

def scale(source, target, temp_c, passives, *floor):
    return resistor_temperature.main([str(source), str(target), str(temp_c), passives, *map(str, floor)])


def test_a_comment_line_is_neither_scaled_nor_counted(made_up_kit, tmp_path, capsys):
    target = tmp_path / "leith_rail_bias.spice"
    assert scale(EXTRACTED / "leith_rail_bias.spice", target, 0, "high", 3) == 0
    assert "3 res_xhigh_po bodies" in capsys.readouterr().out
    comment = next(line for line in target.read_text().splitlines() if line.startswith("* X9"))
    assert comment == "* X9 a b vss sky130_fd_pr__res_xhigh_po_0p35 l=40"
    assert lengths(target) == pytest.approx([40, 50 * FACTORS["ss_cold"], 20 * FACTORS["ss_cold"],
                                             50 * FACTORS["ss_cold"]], rel=1e-5)


def test_the_floor_is_the_least_count_that_passes(made_up_kit, tmp_path):
    assert scale(EXTRACTED / "leith_rail_bias.spice", tmp_path / "three.spice", 27, "typical", 3) == 0
    assert scale(EXTRACTED / "leith_rail_bias.spice", tmp_path / "four.spice", 27, "typical", 4) == 1
    assert not (tmp_path / "four.spice").exists()
    assert scale(EXTRACTED / "leith_rail_amp.spice", tmp_path / "amp.spice", 27, "typical", 0) == 0
    assert scale(EXTRACTED / "leith_rail_amp.spice", tmp_path / "default.spice", 27, "typical") == 1


@pytest.mark.parametrize("case", ["no_length", "continued_length"])
def test_a_strip_without_its_own_length_fails(made_up_kit, tmp_path, case):
    target = tmp_path / f"{case}.spice"
    assert scale(CASES / "strips" / f"{case}.spice", target, 70, "low") == 1
    assert not target.exists()


def test_a_missing_source_or_short_command_writes_nothing(made_up_kit, tmp_path):
    target = tmp_path / "leith_rail_bias.spice"
    assert scale(EXTRACTED / "leith_rail_gone.spice", target, 27, "typical") == 1
    assert resistor_temperature.main([str(EXTRACTED / "leith_rail_bias.spice"), str(target), "27"]) == 2
    assert not target.exists()


# tc netlists

def run_tc(tmp_path, monkeypatch):
    monkeypatch.setattr(tc_netlists, "ROOT", tmp_path)
    return tc_netlists.main([str(CASES / "tc" / "tc.toml"), str(EXTRACTED)])


def test_a_correct_run_writes_every_cell_at_every_corner(made_up_kit, tmp_path, monkeypatch):
    assert run_tc(tmp_path, monkeypatch) == 0
    for corner, factor in FACTORS.items():
        folder = tmp_path / "build" / "tc" / corner
        assert sorted(path.name for path in folder.iterdir()) == [
            "leith_rail_amp.spice", "leith_rail_bias.spice", "leith_rail_pass.spice"]
        assert lengths(folder / "leith_rail_bias.spice") == pytest.approx([40, 50 * factor, 20 * factor, 50 * factor], rel=1e-5)
        assert lengths(folder / "leith_rail_pass.spice") == pytest.approx([10 * factor, 10 * factor], rel=1e-5)
        assert lengths(folder / "leith_rail_amp.spice") == []


def test_each_corner_takes_its_own_temperature(made_up_kit, tmp_path, monkeypatch):
    assert run_tc(tmp_path, monkeypatch) == 0
    firsts = {corner: lengths(tmp_path / "build" / "tc" / corner / "leith_rail_pass.spice")[0] for corner in FACTORS}
    assert firsts["ss_cold"] == pytest.approx(10.5344, abs=1e-4)
    assert firsts["ff_hot"] == pytest.approx(9.21318, abs=2e-5)
    assert firsts["tt"] == pytest.approx(9.96071, abs=2e-5)


def test_a_cell_without_a_body_count_fails(made_up_kit, tmp_path, monkeypatch):
    monkeypatch.setattr(resistor_temperature, "BODIES", CASES / "resistor_bodies_short.toml")
    with pytest.raises(SystemExit, match="leith_rail_pass"):
        run_tc(tmp_path, monkeypatch)


def test_a_cell_short_of_its_bodies_fails(made_up_kit, tmp_path, monkeypatch):
    short = tmp_path / "extracted"
    short.mkdir()
    for cell in ("leith_rail_bias", "leith_rail_amp", "leith_rail_pass"):
        text = (EXTRACTED / f"{cell}.spice").read_text()
        (short / f"{cell}.spice").write_text(text.replace("X2 vss vss vss", "* X2 vss vss vss"))
    monkeypatch.setattr(tc_netlists, "ROOT", tmp_path)
    with pytest.raises(SystemExit, match="leith_rail_pass"):
        tc_netlists.main([str(CASES / "tc" / "tc.toml"), str(short)])


@pytest.mark.parametrize("written", ["", None])
def test_an_unwritten_netlist_fails(made_up_kit, tmp_path, monkeypatch, written):
    def quiet(argv):
        if written is not None:
            Path(argv[1]).parent.mkdir(parents=True, exist_ok=True)
            Path(argv[1]).write_text(written)
        return 0

    monkeypatch.setattr(resistor_temperature, "main", quiet)
    with pytest.raises(SystemExit, match="not written"):
        run_tc(tmp_path, monkeypatch)


def test_the_shared_body_counts_cover_the_tc_configurations_cells():
    bodies = resistor_temperature.resistor_bodies()
    config = tc_netlists.merged(ROOT / "signoff" / "leith_rail_tc.toml")
    assert set(config["library"]["cells"]) <= set(bodies)
    assert all(isinstance(count, int) and count >= 0 for count in bodies.values())
