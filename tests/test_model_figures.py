"""The model bench's figures, readers and resistor noise on made-up block figures with known answers."""

import json
import math
import os
import re
from pathlib import Path

import numpy as np
import pytest

from model import bench
from model import equations as eq
from model import spice
from model.spice import SimulationError

ROOT = Path(__file__).resolve().parents[1]
MICRO = 1e-6

# output levels at 1.4 and 1.8 V and 1, 10 and 100 uA
LEVELS = {
    (1.4, 1e-6): 0.9990, (1.4, 10e-6): 0.9985, (1.4, 100e-6): 0.9970,
    (1.8, 1e-6): 0.9995, (1.8, 10e-6): 0.9992, (1.8, 100e-6): 0.9980,
}


def offsets(levels):
    return {key: value - 1.0 for key, value in levels.items()}


# output error

def test_error_line_and_load_of_known_levels():
    assert bench.output_error(LEVELS, 1.8) == pytest.approx(-0.8)
    assert bench.output_error(LEVELS, 1.4) == pytest.approx(-1.5)
    assert bench.line_regulation(LEVELS) == pytest.approx(0.7)
    assert bench.load_regulation(LEVELS, 1.8) == pytest.approx(-1.5)
    assert bench.load_regulation(LEVELS, 1.4) == pytest.approx(-2.0)
    assert bench.error_budget(-0.8, 0.7, -1.5) == pytest.approx(3.0)


def test_line_and_load_keep_their_sign_the_other_way_round():
    # output falling with supply and rising with load
    levels = {(supply, load): 2.0 - value for (supply, load), value in LEVELS.items()}
    assert bench.line_regulation(levels) == pytest.approx(-0.7)
    assert bench.load_regulation(levels, 1.8) == pytest.approx(1.5)


@pytest.mark.parametrize("worst", [+3.0, -3.0])
@pytest.mark.parametrize("first", [True, False])
def test_worst_output_error_in_either_order(worst, first):
    others = [0.4, -0.2, 1.1, -2.5, 0.0]
    errors = [worst] + others if first else others + [worst]
    keys = [(supply, load) for supply in (1.4, 1.8) for load in (1e-6, 10e-6, 100e-6)]
    levels = {key: 1.0 + error * 1e-3 for key, error in zip(keys, errors)}
    assert bench.worst_output_error(levels) == pytest.approx(3.0)


def test_a_missing_output_level_fails():
    levels = dict(LEVELS)
    del levels[(1.4, 10e-6)]
    with pytest.raises(SimulationError):
        bench.line_regulation(levels)
    with pytest.raises(SimulationError):
        bench.load_regulation(LEVELS, 1.6)
    with pytest.raises(SimulationError):
        bench.worst_output_error({})


# loop and noise on a one-pole loop
#
# The amplifier is gm = 10 uS into 10 MOhm (gain 100), the pass cell a gain of -10 into a gate
# admittance j w C that puts the loop's pole at 10 Hz: T = 1000 / (1 + j f / 10 Hz).

FREQUENCY = np.logspace(-1, 7, 1601)
DC_GAIN, POLE = 1000.0, 10.0
CLOSED = POLE * (1 + DC_GAIN)
AMP_GAIN, AMP_RESISTANCE, PASS_GAIN = 100.0, 1e7, -10.0


def blocks(amp_noise=0.0, pass_noise=0.0, nbias_noise=0.0, tail=0.0, bleed=0.0, levels=LEVELS):
    ones = np.ones_like(FREQUENCY)
    capacitance = 1 / (2 * math.pi * AMP_RESISTANCE * POLE)
    bias = {"frequency": FREQUENCY, "noise": nbias_noise * ones,
            "unit": {1.4: 14e-9, 1.8: 15e-9}, "nbias": {1.4: 0.55, 1.8: 0.56}}
    passing = {"frequency": FREQUENCY, "gain": PASS_GAIN * ones + 0j,
               "admittance": 2j * math.pi * FREQUENCY * capacitance, "bleed": bleed * ones + 0j,
               "noise": pass_noise * ones, "gate": {(1.4, 10e-6): 0.81, (1.8, 10e-6): 1.21},
               "gm": 160e-6, "gds": 8e-6, "pole": 140e3}
    amp = {"frequency": FREQUENCY, "gain": AMP_GAIN * ones + 0j, "impedance": AMP_RESISTANCE * ones + 0j,
           "tail": tail * ones + 0j, "noise": amp_noise * ones, "offset": offsets(levels)}
    return bias, passing, amp


def closed_loop_rms(density, low=10.0, high=100e3):
    """White density through T/(1+T) of the one-pole loop."""
    return density * DC_GAIN / (1 + DC_GAIN) * math.sqrt(CLOSED * (math.atan(high / CLOSED) - math.atan(low / CLOSED)))


def suppressed_rms(density, low=10.0, high=100e3):
    """White density through 1/(1+T) of the one-pole loop."""
    power = high - low - DC_GAIN * (DC_GAIN + 2) * POLE / (1 + DC_GAIN) * (
        math.atan(high / CLOSED) - math.atan(low / CLOSED))
    return density * math.sqrt(power)


def test_loop_figures_of_a_one_pole_loop():
    figures, _ = bench.block_figures(*blocks(amp_noise=50e-9), 1.8)
    assert figures["amp_gain_db"] == pytest.approx(40.0)
    assert figures["amp_gm_us"] == pytest.approx(10.0)
    assert figures["loop_gain_db"] == pytest.approx(60.0, abs=1e-3)
    unity = POLE * math.sqrt(DC_GAIN**2 - 1)
    assert figures["ugf_khz"] == pytest.approx(unity / 1e3, rel=1e-3)
    assert figures["phase_margin_deg"] == pytest.approx(180 - math.degrees(math.atan(unity / POLE)), abs=0.05)


def test_amplifier_noise_reaches_vout_through_the_closed_loop():
    figures, density = bench.block_figures(*blocks(amp_noise=50e-9), 1.8)
    assert figures["noise_uvrms"] == pytest.approx(closed_loop_rms(50e-9) / MICRO, rel=2e-3)
    assert density[0] == pytest.approx(50e-9 * DC_GAIN / (1 + DC_GAIN), rel=1e-4)
    assert figures["amp_noise_nv_1khz"] == pytest.approx(50.0)


def test_pass_noise_is_divided_by_the_loop():
    figures, density = bench.block_figures(*blocks(pass_noise=20e-9), 1.8)
    assert figures["noise_uvrms"] == pytest.approx(suppressed_rms(20e-9) / MICRO, rel=2e-3)
    assert density[-1] == pytest.approx(20e-9, rel=1e-3)


def test_bias_noise_reaches_vout_through_the_tail_and_the_bleed():
    # the tail's share rides the reference: gain 0.5 from nbias to the gate is 5 mV/V at the input
    figures, _ = bench.block_figures(*blocks(nbias_noise=2e-6, tail=0.5), 1.8)
    assert figures["noise_uvrms"] == pytest.approx(closed_loop_rms(2e-6 * 0.5 / AMP_GAIN) / MICRO, rel=2e-3)
    figures, _ = bench.block_figures(*blocks(nbias_noise=2e-6, bleed=0.01), 1.8)
    assert figures["noise_uvrms"] == pytest.approx(suppressed_rms(2e-6 * 0.01) / MICRO, rel=2e-3)


def test_independent_noise_adds_in_power():
    figures, _ = bench.block_figures(*blocks(amp_noise=50e-9, pass_noise=20e-9), 1.8)
    expected = math.hypot(closed_loop_rms(50e-9), suppressed_rms(20e-9))
    assert figures["noise_uvrms"] == pytest.approx(expected / MICRO, rel=2e-3)


def test_noise_band_is_10_hz_to_100_khz():
    # flicker noise has the same power in every decade: four decades of e^2 fc ln 10
    corner, white = 1e3, 30e-9
    density = white * np.sqrt(corner / FREQUENCY)
    expected = white * math.sqrt(corner * math.log(100e3 / 10.0))
    assert bench.output_noise(FREQUENCY, density) == pytest.approx(expected / MICRO, rel=1e-3)


def test_block_figures_at_the_corner_supply():
    figures, _ = bench.block_figures(*blocks(amp_noise=50e-9), 1.8)
    assert figures["vout_v"] == pytest.approx(0.9992)
    assert figures["error_mv"] == pytest.approx(-0.8)
    assert figures["error_max_mv"] == pytest.approx(3.0)
    assert figures["line_mv"] == pytest.approx(0.7)
    assert figures["load_mv"] == pytest.approx(-1.5)
    assert figures["budget_mv"] == pytest.approx(3.0)
    assert figures["unit_na"] == pytest.approx(15.0)
    assert figures["gate_v"] == pytest.approx(1.21)
    assert figures["pass_gm_us"] == pytest.approx(160.0)
    assert figures["pass_gds_us"] == pytest.approx(8.0)
    assert figures["output_pole_khz"] == pytest.approx(140.0)

    figures, _ = bench.block_figures(*blocks(amp_noise=50e-9), 1.4)
    assert figures["vout_v"] == pytest.approx(0.9985)
    assert figures["load_mv"] == pytest.approx(-2.0)
    assert figures["budget_mv"] == pytest.approx(1.5 + 0.7 + 2.0)


def test_positive_feedback_has_no_margin_and_no_noise():
    bias, passing, amp = blocks(amp_noise=50e-9)
    passing["gain"] = -passing["gain"]
    figures, _ = bench.block_figures(bias, passing, amp, 1.8)
    assert figures["phase_margin_deg"] is None
    assert figures["noise_uvrms"] is None


def test_tail_and_bleed_carry_the_same_bias_noise_and_add_in_amplitude():
    # With the bleed at T0 times the tail's input share, the two cancel at DC:
    # (bleed - T tail_input) / (1 + T) = tail_input T0 (j f/fp) / (1 + T0 + j f/fp)
    tail = 0.5
    tail_input = tail / AMP_GAIN
    bias, passing, amp = blocks(nbias_noise=2e-6, tail=tail, bleed=DC_GAIN * tail_input)
    _, density = bench.block_figures(bias, passing, amp, 1.8)
    ratio = FREQUENCY / POLE
    expected = 2e-6 * tail_input * DC_GAIN * ratio / np.sqrt((1 + DC_GAIN) ** 2 + ratio**2)
    assert density == pytest.approx(expected, rel=1e-6)
    assert density[0] < 1e-3 * density[-1]


def test_negative_feedback_with_a_negative_margin_has_its_margin_and_no_noise(capsys):
    # two more poles at 100 Hz: |T| falls through one near 450 Hz with about -64 degrees left
    bias, passing, amp = blocks(amp_noise=50e-9)
    second = 100.0
    passing["gain"] = PASS_GAIN / (1 + 1j * FREQUENCY / second) ** 2
    figures, _ = bench.block_figures(bias, passing, amp, 1.8)

    def magnitude(frequency):
        return DC_GAIN / (math.hypot(1, frequency / POLE) * (1 + (frequency / second) ** 2))

    low, high = 100.0, 1e4
    for _ in range(100):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if magnitude(middle) > 1 else (low, middle)
    margin = 180 - math.degrees(math.atan(low / POLE) + 2 * math.atan(low / second))
    assert margin < -60
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=0.5)
    assert figures["noise_uvrms"] is None
    assert "no noise estimate" in capsys.readouterr().out


# the whole bench on made-up blocks

def corner_environment(tmp_path, netlist_text):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(netlist_text)
    return {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27",
            "SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(netlist),
            "SIGNOFF_DIR": str(tmp_path)}


CELLS = "\n".join([
    ".subckt leith_rail_bias vdd vss nbias",
    "X6 net_5 net_4 vss sky130_fd_pr__res_xhigh_po_0p35 l=58.01",
    "X8 vss vss vss sky130_fd_pr__res_xhigh_po_0p35 l=58.01",
    "X11 net_6 src vss sky130_fd_pr__res_xhigh_po_0p35 l=58.01",
    ".ends",
])


def test_model_builds_every_figure_from_its_blocks(tmp_path, monkeypatch):
    bias, passing, amp = blocks(amp_noise=50e-9, pass_noise=20e-9)
    transistors = 60e-9 * np.ones_like(FREQUENCY)
    monkeypatch.setattr(bench, "resistor_line", lambda corner: ((lambda length: 5e3 * length), 0.02))
    monkeypatch.setattr(bench, "bias_block", lambda corner, netlist, sizes: bias)
    monkeypatch.setattr(bench, "pass_block", lambda corner, netlist, bias: passing)
    monkeypatch.setattr(bench, "amp_block", lambda corner, netlist, bias, passing: amp)
    monkeypatch.setattr(bench, "regulator", lambda corner, netlist: 0.99935)
    monkeypatch.setattr(bench, "regulator_noise", lambda corner, netlist: (FREQUENCY, transistors))

    figures = bench.model(bench.Corner(corner_environment(tmp_path, CELLS)), with_reference=False)
    assert figures["vout_v"] == pytest.approx(0.9992)
    assert figures["regulator_vout_v"] == pytest.approx(0.99935)
    assert figures["dc_error_mv"] == pytest.approx(0.15)
    assert figures["kit_resistor_noise_ratio"] == pytest.approx(0.02)
    expected = math.hypot(closed_loop_rms(50e-9), suppressed_rms(20e-9))
    assert figures["noise_uvrms"] == pytest.approx(expected / MICRO, rel=2e-3)
    assert figures["device_noise_uvrms"] == pytest.approx(60e-9 * math.sqrt(100e3 - 10) / MICRO, rel=1e-3)

    noisy = (tmp_path / "cells_with_resistor_noise.spice").read_text().splitlines()
    assert "rx6_noise nx6_noise 0 290050" in noisy
    assert "fx11_noise net_6 src vx11_noise 1" in noisy
    assert not any(line.startswith("rx8_noise") for line in noisy)
    columns = np.loadtxt(tmp_path / "noise_density.txt")
    assert columns.shape == (len(FREQUENCY), 3)

    figures = bench.model(bench.Corner(corner_environment(tmp_path, CELLS)), with_regulator=False,
                          with_reference=False)
    assert "dc_error_mv" not in figures and figures["vout_v"] == pytest.approx(0.9992)
    assert np.loadtxt(tmp_path / "noise_density.txt").shape == (len(FREQUENCY), 2)


@pytest.mark.parametrize("cells", [
    ".subckt leith_rail_amp vdd vss\nX0 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends",
    CELLS + "\nX12 net_7 net_8 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35\n+ l=58.01",
])
def test_model_fails_unless_every_strip_gets_its_noise(tmp_path, monkeypatch, cells):
    monkeypatch.setattr(bench, "resistor_line", lambda corner: ((lambda length: 5e3 * length), 0.02))
    with pytest.raises(SimulationError, match="res_xhigh_po"):
        bench.model(bench.Corner(corner_environment(tmp_path, cells)))


def test_model_fails_without_its_corner():
    with pytest.raises(SimulationError):
        bench.Corner({"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "high"})


# the extracted regulator's checks, each just inside and just outside

def regulator_corner(tmp_path, monkeypatch, log, noise=True):
    monkeypatch.setattr(bench, "run", lambda name, workdir, **values: log)
    if noise:
        np.savetxt(tmp_path / "regulator_noise.txt", np.column_stack([FREQUENCY, 60e-9 * np.ones_like(FREQUENCY)]))
    return bench.Corner(corner_environment(tmp_path, CELLS))


def regulator_line(late=1.0004, early=1.0, nbias=0.55, resistor=0.3, zero=1.2):
    return f"model: regulator {late:.9g} {early:.9g} {nbias:.9g} {resistor:.9g} {zero:.9g}\n"


@pytest.mark.parametrize("values", [
    {}, {"nbias": 0.201}, {"resistor": 0.999}, {"zero": 1.99},
    {"late": 1.00049}, {"late": 0.99951},
])
def test_a_settled_live_regulator_passes(tmp_path, monkeypatch, values):
    corner = regulator_corner(tmp_path, monkeypatch, regulator_line(**values))
    assert bench.regulator(corner, corner.netlist) == pytest.approx(values.get("late", 1.0004))


@pytest.mark.parametrize("values", [
    {"nbias": 0.199}, {"resistor": 1.001}, {"zero": 2.01},
    {"late": 1.00051}, {"late": 0.99949},
])
def test_a_regulator_just_unsettled_or_dead_fails(tmp_path, monkeypatch, values):
    corner = regulator_corner(tmp_path, monkeypatch, regulator_line(**values))
    with pytest.raises(SimulationError, match="not settled or not alive"):
        bench.regulator(corner, corner.netlist)


def regulator_operating_point(vout=1.0, nbias=0.55, resistor=0.3, zero=0.0):
    return f"model: regulator_op {vout:.9g} {nbias:.9g} {resistor:.9g} {zero:.9g}\n"


@pytest.mark.parametrize("values", [
    {}, {"nbias": 0.201}, {"resistor": 0.999}, {"zero": 0.099}, {"zero": -0.099},
    {"vout": 1.0299}, {"vout": 0.9701},
])
def test_a_regulating_operating_point_gives_its_noise(tmp_path, monkeypatch, values):
    corner = regulator_corner(tmp_path, monkeypatch, regulator_operating_point(**values))
    frequency, noise = bench.regulator_noise(corner, corner.netlist)
    assert frequency == pytest.approx(FREQUENCY)
    assert noise == pytest.approx(60e-9 * np.ones_like(FREQUENCY))


@pytest.mark.parametrize("values", [
    {"nbias": 0.199}, {"resistor": 1.001}, {"zero": 0.101}, {"zero": -0.101},
    {"vout": 1.0301}, {"vout": 0.9699},
])
def test_an_operating_point_just_off_gives_no_noise(tmp_path, monkeypatch, values, capsys):
    corner = regulator_corner(tmp_path, monkeypatch, regulator_operating_point(**values))
    assert bench.regulator_noise(corner, corner.netlist) is None
    assert "does not regulate" in capsys.readouterr().out


def test_regulator_noise_without_its_table_fails(tmp_path, monkeypatch):
    corner = regulator_corner(tmp_path, monkeypatch, regulator_operating_point(), noise=False)
    with pytest.raises(SimulationError):
        bench.regulator_noise(corner, corner.netlist)


# resistor bodies

KELVIN = 300.15


def test_noise_resistance_of_a_known_resistor():
    density = math.sqrt(4 * eq.BOLTZMANN * KELVIN * 50e3)
    assert eq.noise_resistance(density, KELVIN) == pytest.approx(50e3)


def test_resistor_body_takes_off_the_heads_that_the_kit_makes_noisy():
    heads = 50e3
    heard = math.sqrt(4 * eq.BOLTZMANN * KELVIN * heads)
    body = bench.resistor_body(1e6, 10e6, heard, KELVIN)
    per_um = 9e6 / (bench.LONG_STRIP - bench.SHORT_STRIP)
    assert body(bench.SHORT_STRIP) == pytest.approx(1e6 - heads)
    assert body(58.01) == pytest.approx(1e6 + per_um * (58.01 - bench.SHORT_STRIP) - heads)
    assert bench.kit_noise_ratio(10e6, heard, KELVIN) == pytest.approx(math.sqrt(heads / 10e6))


@pytest.mark.parametrize("short, long", [(1e6, 1e6), (2e6, 1e6), (0.0, 1e6)])
def test_an_insane_resistor_line_fails(short, long):
    with pytest.raises(SimulationError):
        bench.resistor_body(short, long, 1e-9, KELVIN)


def test_resistor_deck_holds_the_strips_of_the_line(tmp_path, monkeypatch):
    heads = 50e3
    heard = math.sqrt(4 * eq.BOLTZMANN * KELVIN * heads)
    program = tmp_path / "bin" / "ngspice"
    program.parent.mkdir()
    program.write_text(f"#!/bin/sh\necho 'model: resistor 1e6 1e7'\necho 'model: resistor_noise {heard:.9g}'\n")
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{program.parent}{os.pathsep}{os.environ['PATH']}")
    corner = bench.Corner({"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": f"{KELVIN - 273.15:g}",
                           "SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice",
                           "SIGNOFF_DIR": str(tmp_path)})
    body, ratio = bench.resistor_line(corner)

    deck = (tmp_path / "model_resistor.sp").read_text()
    lengths = {name: float(length) for name, length in re.findall(r"^(x\w+) .* L=([0-9.]+)", deck, re.MULTILINE)}
    assert lengths == {"xshort": bench.SHORT_STRIP, "xlong": bench.LONG_STRIP, "xprobe": bench.LONG_STRIP}
    assert body(lengths["xshort"]) == pytest.approx(1e6 - heads, rel=1e-6)
    assert body(lengths["xlong"]) == pytest.approx(1e7 - heads, rel=1e-6)
    assert ratio == pytest.approx(math.sqrt(heads / 1e7), rel=1e-6)


def test_strips_are_counted_without_dummies():
    assert bench.strips(CELLS) == 2
    noisy = bench.noisy_netlist(CELLS, lambda length: 1e3 * length)
    assert sum(line.startswith("f") for line in noisy.splitlines()) == 2


@pytest.mark.parametrize("body", [lambda length: 0.0, lambda length: -1e3])
def test_a_body_of_no_resistance_fails(body):
    with pytest.raises(SimulationError):
        bench.noisy_netlist(CELLS, body)


# the bias probe's size

def test_bias_probe_is_the_chosen_bias_unit():
    chosen = json.loads((ROOT / "runs" / "size" / "chosen.json").read_text())
    deck = spice.render("bias", header="h", netlist="n", vdd=1.8, supplies="1.4 1.8",
                        **bench.unit_geometry(bench.chosen_sizes()))
    line = next(line for line in deck.splitlines() if line.startswith("xunit "))
    sizes = {key: float(value) for key, value in re.findall(r"\b(W|L|ad|as|pd|ps)=([0-9.eE+-]+)", line)}
    assert sizes["W"] == chosen["bias_w"]
    assert sizes["L"] == chosen["bias_l"]
    assert sizes["ad"] == sizes["as"] == pytest.approx(0.29 * chosen["bias_w"])
    assert sizes["pd"] == sizes["ps"] == pytest.approx(2 * (chosen["bias_w"] + 0.29))


@pytest.mark.parametrize("text", [None, "", "{garbled", '{"bias_w": 1.58}', '{"bias_w": "wide", "bias_l": 1.82}',
                                  '{"bias_w": 0, "bias_l": 1.82}', "[1.58, 1.82]"])
def test_missing_or_garbled_sizes_fail(tmp_path, text):
    path = tmp_path / "chosen.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(SimulationError):
        bench.unit_geometry(bench.chosen_sizes(path))


# block readers on made-up deck output

def write_table(path, frequency, *vectors):
    columns = []
    for vector in vectors:
        vector = np.asarray(vector)
        columns += [frequency, vector.real, vector.imag] if np.iscomplexobj(vector) else [frequency, vector]
    np.savetxt(path, np.column_stack(columns))


GRID = np.logspace(0, 7, 141)


def test_bias_reader(tmp_path):
    write_table(tmp_path / "bias_noise.txt", GRID, 1e-6 * np.ones_like(GRID))
    log = "model: bias 1.4 0.55 1.4e-08 0.30\nmodel: bias 1.8 0.56 1.5e-08 0.31\n"
    bias = bench.read_bias(log, tmp_path, [1.4, 1.8])
    assert bias["nbias"] == {1.4: 0.55, 1.8: 0.56}
    assert bias["unit"] == {1.4: 1.4e-8, 1.8: 1.5e-8}
    assert bias["noise"].tolist() == [1e-6] * len(GRID)


@pytest.mark.parametrize("log, noise", [
    ("model: bias 1.8 0.56 1.5e-08 0.31\n", True),
    ("model: bias 1.4 0.55 1.4e-08 0.30\nmodel: bias 1.6 0.56 1.5e-08 0.31\n", True),
    ("model: bias 1.4 0.15 1.4e-08 0.30\nmodel: bias 1.8 0.56 1.5e-08 0.31\n", True),
    ("model: bias 1.4 0.55 1.4e-08 250\nmodel: bias 1.8 0.56 1.5e-08 0.31\n", True),
    ("model: bias 1.4 0.55 1.4e-08 0.30\nmodel: bias 1.8 0.56 1.5e-08 0.31\n", False),
])
def test_a_short_dead_or_incomplete_bias_fails(tmp_path, log, noise):
    if noise:
        write_table(tmp_path / "bias_noise.txt", GRID, 1e-6 * np.ones_like(GRID))
    with pytest.raises(SimulationError):
        bench.read_bias(log, tmp_path, [1.4, 1.8])


def write_pass(folder, supplies, transconductance=1e-3):
    # delivered current falls by gm per volt of gate from 0.5 V below the supply
    for point, supply in enumerate(supplies):
        sweep = np.arange(supply - 1.0, supply - 0.05 + 1e-9, 1e-3)
        write_table(folder / f"pass_dc_{point}", sweep, transconductance * (supply - 0.5 - sweep))
    write_table(folder / "pass_gate.txt", GRID, -10 * np.ones_like(GRID) + 0j, 1e-12j * GRID)
    write_table(folder / "pass_bias.txt", GRID, 0.01 * np.ones_like(GRID) + 0j)
    write_table(folder / "pass_output.txt", GRID, 1e5 / (1 + 1j * GRID / 150e3))
    write_table(folder / "pass_noise.txt", GRID, 20e-9 * np.ones_like(GRID))


def test_pass_reader(tmp_path):
    write_pass(tmp_path, [1.4, 1.8])
    passing = bench.read_pass("model: pass_op 1.0e-05 1.29 1.0\n", tmp_path, [1.4, 1.8], 1.8)
    for supply in (1.4, 1.8):
        for load in (1e-6, 10e-6, 100e-6):
            assert passing["gate"][(supply, load)] == pytest.approx(supply - 0.5 - load / 1e-3, abs=1e-9)
    assert passing["gm"] == pytest.approx(1e-3)
    assert passing["gds"] == pytest.approx(1e-5)
    assert passing["pole"] == pytest.approx(150e3, rel=0.02)


@pytest.mark.parametrize("log, vdd, missing", [
    ("model: pass_op 5.0e-06 1.2 1.0\n", 1.8, None),
    ("model: pass_op 1.0e-05 1.2 1.01\n", 1.8, None),
    ("model: pass_op 1.0e-05 1.2\n", 1.8, None),
    ("model: pass_op 1.0e-05 1.2 1.0\n", 1.6, None),
    ("model: pass_op 1.0e-05 1.2 1.0\n", 1.8, "pass_noise.txt"),
    ("model: pass_op 1.0e-05 1.2 1.0\n", 1.8, "pass_dc_1"),
])
def test_an_off_or_incomplete_pass_cell_fails(tmp_path, log, vdd, missing):
    write_pass(tmp_path, [1.4, 1.8])
    if missing:
        (tmp_path / missing).unlink()
    with pytest.raises(SimulationError):
        bench.read_pass(log, tmp_path, [1.4, 1.8], vdd)


@pytest.mark.parametrize("through, held_out", [(10.19e-6, 1.0), (9.81e-6, 1.0), (10e-6, 1.0009), (10e-6, 0.9991)])
def test_a_pass_cell_just_inside_its_operating_point_passes(tmp_path, through, held_out):
    write_pass(tmp_path, [1.4, 1.8])
    passing = bench.read_pass(f"model: pass_op {through:.9g} 1.29 {held_out:.9g}\n", tmp_path, [1.4, 1.8], 1.8)
    assert passing["gm"] == pytest.approx(1e-3)


@pytest.mark.parametrize("through, held_out", [(10.21e-6, 1.0), (9.79e-6, 1.0), (10e-6, 1.0011), (10e-6, 0.9989)])
def test_a_pass_cell_just_outside_its_operating_point_fails(tmp_path, through, held_out):
    write_pass(tmp_path, [1.4, 1.8])
    with pytest.raises(SimulationError, match="operating point"):
        bench.read_pass(f"model: pass_op {through:.9g} 1.29 {held_out:.9g}\n", tmp_path, [1.4, 1.8], 1.8)


def write_amp(folder, grid=GRID):
    write_table(folder / "amp_input.txt", grid, 100 * np.ones_like(grid) + 0j)
    write_table(folder / "amp_output.txt", grid, 1e7 * np.ones_like(grid) + 0j)
    write_table(folder / "amp_bias.txt", grid, 0.5 * np.ones_like(grid) + 0j)
    write_table(folder / "amp_noise.txt", grid, 50e-9 * np.ones_like(grid))


def amp_log(nulls, transconductance=10e-6):
    # output current gm (vfb - null), at balance and with vfb raised by the deck's step
    return "".join(f"model: amp {point} {-transconductance * null:.9g} {transconductance * (bench.STEP - null):.9g}\n"
                   for point, null in enumerate(nulls))


def test_amp_reader(tmp_path):
    write_amp(tmp_path)
    points = bench.amp_points([1.4, 1.8])
    nulls = [-1.0e-3, -1.5e-3, -3.0e-3, -0.5e-3, -0.8e-3, -2.0e-3]
    amp = bench.read_amp(amp_log(nulls), tmp_path, points, GRID)
    assert points == [(1.4, 1e-6), (1.4, 10e-6), (1.4, 100e-6), (1.8, 1e-6), (1.8, 10e-6), (1.8, 100e-6)]
    assert amp["offset"] == pytest.approx(dict(zip(points, nulls)))
    assert amp["gain"][0] == pytest.approx(100)
    assert amp["noise"][0] == pytest.approx(50e-9)


@pytest.mark.parametrize("case", ["short", "order", "flat", "missing", "grid"])
def test_a_short_or_mismatched_amplifier_fails(tmp_path, case):
    write_amp(tmp_path, GRID[:-1] if case == "grid" else GRID)
    points = bench.amp_points([1.4, 1.8])
    log = amp_log([-1e-3] * (5 if case == "short" else 6))
    if case == "order":
        log = log.replace("model: amp 0 ", "model: amp 9 ")
    if case == "flat":
        log = log.replace("model: amp 2 1e-08 2e-08", "model: amp 2 1e-08 1e-08")
    if case == "missing":
        (tmp_path / "amp_bias.txt").unlink()
    with pytest.raises((SimulationError, ValueError)):
        bench.read_amp(log, tmp_path, points, GRID)
