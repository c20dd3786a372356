"""The reference's and the top's share of the model, on made-up code tables and logs with known answers."""

import math

import numpy as np
import pytest

from model import bench
from model import equations as eq
from model.spice import SimulationError
from sizing.reference import RESET_CODE

from test_model_figures import (CELLS, CLOSED, DC_GAIN, FREQUENCY, LEVELS, MICRO, POLE, blocks,
                                closed_loop_rms, corner_environment, suppressed_rms, write_table)

# 32 codes 3.5 mV apart from 0.95 V: 1.0 V falls between code 14 (0.999) and code 15 (1.0025)
LINEAR = 0.95 + 3.5e-3 * np.arange(32)


# trim residual, trimmed code and drift

@pytest.mark.parametrize("order", ["rising", "falling", "shuffled"])
def test_residual_of_an_even_code_table_is_half_its_step(order):
    table = {"rising": LINEAR, "falling": LINEAR[::-1],
             "shuffled": np.random.default_rng(1).permutation(LINEAR)}[order]
    residual, step = eq.trim_residual(table, 1.0)
    assert step == pytest.approx(3.5e-3)
    assert residual == pytest.approx(1.75e-3)


@pytest.mark.parametrize("first", [True, False])
def test_residual_is_the_local_step_not_the_average(first):
    # one 6 mV step around 1.0 V among 2 mV steps, in either order
    table = np.array([0.990, 0.992, 0.994, 0.996, 0.998, 1.004, 1.006, 1.008])
    residual, step = eq.trim_residual(table if first else table[::-1], 1.0)
    assert step == pytest.approx(6e-3)
    assert residual == pytest.approx(3e-3)


@pytest.mark.parametrize("target, distance", [(1.1, 1.1 - LINEAR[-1]), (0.9, 0.05)])
def test_a_trim_that_cannot_reach_shows_the_distance(target, distance):
    residual, step = eq.trim_residual(LINEAR, target)
    assert residual == pytest.approx(distance)
    assert step == pytest.approx(3.5e-3)


@pytest.mark.parametrize("table", [[1.0], [1.0, math.nan], []])
def test_a_short_or_garbled_code_table_fails(table):
    with pytest.raises(ValueError):
        eq.trim_residual(table, 1.0)


def test_trimmed_code_is_the_nearest_in_either_order():
    assert eq.trimmed_code(LINEAR, 1.0) == 14
    assert eq.trimmed_code(LINEAR[::-1], 1.0) == 31 - 14
    assert eq.trimmed_code(LINEAR, 1.002) == 15


def test_drift_is_the_corner_less_the_trim_temperature():
    hot = LINEAR + 4e-3
    assert eq.drift(hot, LINEAR, 14) == pytest.approx(4e-3)
    assert eq.drift(LINEAR, hot, 14) == pytest.approx(-4e-3)
    with pytest.raises(ValueError):
        eq.drift(LINEAR, LINEAR[:-1], 14)


# the reference's noise in series with vref

def test_reference_noise_adds_in_power_through_the_closed_loop():
    gain = DC_GAIN / (1 + 1j * FREQUENCY / POLE)
    rest = 20e-9 * np.ones_like(FREQUENCY)
    reference = 300e-9 * np.ones_like(FREQUENCY)
    total = eq.series_noise(rest, gain, reference)
    expected = math.hypot(20e-9 * math.sqrt(100e3 - 10), closed_loop_rms(300e-9))
    assert eq.rms(FREQUENCY, total, 10, 100e3) == pytest.approx(expected, rel=2e-3)
    assert total[0] == pytest.approx(math.hypot(20e-9, 300e-9 * DC_GAIN / (1 + DC_GAIN)), rel=1e-6)


# the reference's and the top's figures from made-up blocks

def made_up_reference(outputs=LINEAR, trimmed=None, low=0.9980, high=0.9992, noise=300e-9):
    return {"outputs": np.asarray(outputs), "trimmed": np.asarray(outputs if trimmed is None else trimmed),
            "line": {1.4: low, 1.8: high}, "current": 25e-9, "frequency": FREQUENCY,
            "noise": noise * np.ones_like(FREQUENCY)}


def test_reference_figures_of_a_known_reference():
    bias, passing, amp = blocks(amp_noise=50e-9, pass_noise=20e-9)
    core, density = bench.block_figures(bias, passing, amp, 1.8)
    _, gain = bench.loop_gain(amp, passing)
    hot = LINEAR + 4e-3
    figures, top_density = bench.reference_figures(made_up_reference(hot, LINEAR), FREQUENCY, gain, density,
                                                   LEVELS, 1.8, stable=True)
    assert figures["ref_vref_v"] == pytest.approx(hot[RESET_CODE])
    assert figures["ref_code_min_v"] == pytest.approx(0.954)
    assert figures["ref_code_max_v"] == pytest.approx(0.954 + 31 * 3.5e-3)
    assert figures["trim_code"] == 14
    assert figures["ref_drift_mv"] == pytest.approx(4.0)
    assert figures["ref_step_mv"] == pytest.approx(3.5)
    assert figures["trim_residual_mv"] == pytest.approx(1.75)
    assert figures["ref_line_mv_per_v"] == pytest.approx(3.0)
    assert figures["ref_supply_na"] == pytest.approx(25.0)

    # core line 0.7 mV and the reference's 1.2 mV over 1.4 to 1.8 V
    assert figures["top_line_mv"] == pytest.approx(1.9)
    assert figures["top_budget_mv"] == pytest.approx(0.8 + 1.9 + 1.5 + 1.75 + 4.0)
    assert figures["top_vout_v"] == pytest.approx(hot[RESET_CODE] - 0.8e-3)

    assert figures["ref_noise_nv_1khz"] == pytest.approx(300.0)
    assert figures["ref_noise_uvrms"] == pytest.approx(300e-9 * math.sqrt(100e3 - 10) / MICRO, rel=1e-4)
    expected = math.sqrt(closed_loop_rms(50e-9) ** 2 + suppressed_rms(20e-9) ** 2 + closed_loop_rms(300e-9) ** 2)
    assert figures["top_noise_uvrms"] == pytest.approx(expected / MICRO, rel=2e-3)
    assert core["noise_uvrms"] < figures["top_noise_uvrms"]
    assert top_density.shape == FREQUENCY.shape


def test_a_drift_downward_costs_the_budget_as_much():
    bias, passing, amp = blocks(amp_noise=50e-9)
    _, density = bench.block_figures(bias, passing, amp, 1.8)
    _, gain = bench.loop_gain(amp, passing)
    up, _ = bench.reference_figures(made_up_reference(LINEAR + 4e-3, LINEAR), FREQUENCY, gain, density, LEVELS, 1.8, True)
    down, _ = bench.reference_figures(made_up_reference(LINEAR - 4e-3, LINEAR), FREQUENCY, gain, density, LEVELS, 1.8, True)
    assert down["ref_drift_mv"] == pytest.approx(-4.0)
    assert down["top_budget_mv"] == pytest.approx(up["top_budget_mv"])


def test_an_unstable_loop_gives_no_top_noise_and_a_stray_grid_fails():
    bias, passing, amp = blocks(amp_noise=50e-9)
    _, density = bench.block_figures(bias, passing, amp, 1.8)
    _, gain = bench.loop_gain(amp, passing)
    figures, _ = bench.reference_figures(made_up_reference(), FREQUENCY, gain, density, LEVELS, 1.8, stable=False)
    assert figures["top_noise_uvrms"] is None
    stray = made_up_reference()
    stray["frequency"] = FREQUENCY * 1.01
    with pytest.raises(SimulationError):
        bench.reference_figures(stray, FREQUENCY, gain, density, LEVELS, 1.8, True)


# the reference's transient

def source_at(line, time):
    numbers = [float(word) for word in line.split("pwl(")[1].rstrip(")").split()]
    return np.interp(time, numbers[0::2], numbers[1::2])


@pytest.mark.parametrize("vdd", [1.8, 1.4])
def test_each_hold_drives_its_code_and_supply(vdd):
    holds = bench.reference_holds(vdd)
    supply, trims = bench.reference_sources(holds, 1.0)
    trims = trims.splitlines()
    assert [line.split()[:4] for line in trims[1::2]] == [
        ["rtrim0", "drive0", "trim[0]", "10k"], ["rtrim1", "drive1", "trim[1]", "10k"],
        ["rtrim2", "drive2", "trim[2]", "10k"], ["rtrim3", "drive3", "trim[3]", "10k"],
        ["rtrim4", "drive4", "trim[4]", "10k"]]
    assert [hold[0] for hold in holds] == ["reset"] + [f"code{code}" for code in range(32)] + ["supply0", "supply1"]
    assert source_at("pwl(" + supply + ")", 0.0) == 0.0
    assert source_at("pwl(" + supply + ")", bench.RAMP / 2) == pytest.approx(vdd / 2)
    lengths = [end - start for _, _, _, start, end, _, _ in holds]
    long = [name for (name, *_), length in zip(holds, lengths) if length == pytest.approx(bench.LONG_HOLD)]
    assert lengths[0] == pytest.approx(bench.RAMP + bench.FIRST_HOLD)
    # code 16 to 0, code 31 back to 16, and 1.4 to 1.8 V
    assert long == ["code0", "supply0", "supply1"]
    assert lengths.count(pytest.approx(bench.HOLD)) == 34 - len(long)
    for name, code, level, start, end, _, _ in holds:
        for time in (start + 2 * bench.EDGE if name != "reset" else 0.0, end - bench.AVERAGE, end):
            bits = [source_at(line, time) for line in trims[0::2]]
            assert sum(round(bit) << k for k, bit in enumerate(bits)) == code
        assert source_at("pwl(" + supply + ")", end - bench.AVERAGE) == pytest.approx(level)
    assert [hold[2] for hold in holds[-2:]] == [1.4, 1.8]
    assert holds[0][1] == holds[-1][1] == RESET_CODE


def test_reset_code_is_10000():
    assert RESET_CODE == 0b10000
    assert bench.static_trims(RESET_CODE, 1.0).splitlines()[::2] == [
        "vtrim0 drive0 0 dc 0", "vtrim1 drive1 0 dc 0", "vtrim2 drive2 0 dc 0", "vtrim3 drive3 0 dc 0",
        "vtrim4 drive4 0 dc 1"]


def test_top_drives_a_1_from_vout_and_a_0_from_vss():
    assert bench.top_trims(0b10010).splitlines() == [
        "rtrim0 0 trim[0] 10k", "rtrim1 vout trim[1] 10k", "rtrim2 0 trim[2] 10k", "rtrim3 0 trim[3] 10k",
        "rtrim4 vout trim[4] 10k"]
    with pytest.raises(SimulationError):
        bench.bits(32)


def test_each_hold_is_measured_and_echoed_in_order():
    lines = bench.reference_measures(bench.reference_holds(1.8), NETS).splitlines()
    echoes = [line for line in lines if line.startswith('echo "model: ref_hold ')]
    assert [int(line.split()[3]) for line in echoes] == list(range(35))
    assert "meas tran code5_vref avg v(vref) from=" in "\n".join(lines)
    assert [line for line in lines if "ref_net" in line] == [f'echo "model: ref_net {k} $&held{k}"' for k in range(3)]
    assert "meas tran held2 avg v(xref.src) from=" in "\n".join(lines)


REFERENCE_CELL = "\n".join([
    ".subckt leith_rail_amp vdd vss vfb vref nbias gate tail",
    "XM1 gate vfb tail vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'",
    ".ends",
    ".subckt leith_rail_ref vdd vss trim[4] trim[3] trim[2] trim[1] trim[0] vref",
    "XMG1[0] pg pg vdd vdd sky130_fd_pr__pfet_01v8 L=16 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='1'",
    "+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W'",
    "XMG3 ng ng vss vss sky130_fd_pr__nfet_01v8 L=16 W=4",
    "XRG[0] rg1 src vss sky130_fd_pr__res_xhigh_po W=0.35 L=125 mult=1 m=1",
    "rxrg[0]_noise nxrg[0]_noise 0 1e6",
    "XQ1 vss base e sky130_fd_pr__pnp_05v5_W0p68L0p68",
    "XMW0 d0 trim[0] base vss sky130_fd_pr__nfet_01v8 L=0.5 W=1",
    "Cwire_vref vref vss 5f m=1",
    ".ends",
    ".subckt leith_rail_ref vdd vss trim[4] trim[3] trim[2] trim[1] trim[0] vref",
    "XMZ later later vss vss sky130_fd_pr__nfet_01v8 L=1 W=1",
    ".ends",
])


def test_reference_nets_are_the_first_definitions_plain_inner_nets():
    assert bench.reference_nets(REFERENCE_CELL) == ["pg", "ng", "rg1", "src", "base", "e", "d0"]


def test_a_netlist_without_the_reference_fails():
    with pytest.raises(SimulationError, match="no leith_rail_ref"):
        bench.reference_nets(CELLS)


def test_a_reference_without_src_or_ng_fails():
    with pytest.raises(SimulationError, match="src"):
        bench.reference_nets(REFERENCE_CELL.replace(" src ", " other "))
    with pytest.raises(SimulationError, match="ng"):
        bench.reference_nets(".subckt leith_rail_ref vdd vss vref\nXM1 src gate vss vss nfet\n.ends\n")


# readers of the reference's decks

def hold_log(outputs=LINEAR, reset=None, src=0.042, current=-25e-9, move=0.1e-3, first_move=0.5e-3, line=(0.998, 0.9992),
             change=None):
    reset = outputs[RESET_CODE] if reset is None else reset
    rows = [(reset, first_move, src, current)] + [(value, move, src, current) for value in outputs]
    rows += [(value, move, src, current) for value in line]
    if change:
        index, values = change
        rows[index] = values
    text = "".join(f"model: ref_hold {k} {vref:.9g} {vref - moved:.9g} {vref:.9g} {source:.9g} {drawn:.9g}\n"
                   for k, (vref, moved, source, drawn) in enumerate(rows))
    return text + "model: ref_net 0 1.2\nmodel: ref_net 1 0.34\nmodel: ref_net 2 0.042\n"


NETS = ["pg", "ng", "src"]


def test_hold_reader():
    held = bench.read_reference_holds(hold_log(LINEAR), bench.reference_holds(1.8), NETS, "tt")
    assert held["outputs"] == pytest.approx(LINEAR)
    assert held["line"] == {1.4: pytest.approx(0.998), 1.8: pytest.approx(0.9992)}
    assert held["vref"] == pytest.approx(LINEAR[RESET_CODE])
    assert held["current"] == pytest.approx(25e-9)
    assert held["nodes"] == {"pg": 1.2, "ng": 0.34, "src": 0.042}


@pytest.mark.parametrize("values", [{"src": 0.0101}, {"src": 0.199}, {"current": -0.99e-6}, {"current": 0.99e-6},
                                    {"move": 0.99e-3}, {"first_move": 0.99e-3}])
def test_a_live_settled_reference_just_inside_passes(values):
    held = bench.read_reference_holds(hold_log(**values), bench.reference_holds(1.8), NETS, "tt")
    assert held["outputs"] == pytest.approx(LINEAR)


@pytest.mark.parametrize("values", [{"src": 0.0099}, {"src": 0.201}, {"src": -0.8}, {"current": -1.01e-6},
                                    {"current": 1.01e-6}, {"move": 1.01e-3}, {"first_move": 1.01e-3},
                                    {"change": (7, (0.97, 0.1e-3, -0.8, -150e-6))}])
def test_a_dead_false_or_moving_reference_fails(values):
    with pytest.raises(SimulationError, match="not alive|does not settle"):
        bench.read_reference_holds(hold_log(**values), bench.reference_holds(1.8), NETS, "tt")


@pytest.mark.parametrize("case", ["short", "order", "nodes", "garbled"])
def test_a_short_or_garbled_hold_log_fails(case):
    log = hold_log()
    if case == "short":
        log = "".join(line + "\n" for line in log.splitlines() if " ref_hold 34 " not in line)
    if case == "order":
        log = log.replace("model: ref_hold 3 ", "model: ref_hold 30 ")
    if case == "nodes":
        log = log.replace("model: ref_net 2 0.042\n", "")
    if case == "garbled":
        log = log.replace("model: ref_hold 5 ", "model: ref_hold 5 $&code4_vref ")
    with pytest.raises(SimulationError):
        bench.read_reference_holds(log, bench.reference_holds(1.8), NETS, "tt")


@pytest.mark.parametrize("vref, passes", [(1.0, True), (1.0 + 0.99e-3, True), (1.0 - 0.99e-3, True),
                                          (1.0 + 1.01e-3, False), (1.0 - 1.01e-3, False)])
def test_the_noise_operating_point_must_be_the_ramps(tmp_path, vref, passes):
    write_table(tmp_path / "ref_noise.txt", FREQUENCY, 300e-9 * np.ones_like(FREQUENCY))
    log = f"model: ref_noise_op {vref:.9g} 0.042 -2.5e-08\n"
    if passes:
        frequency, (noise,) = bench.read_reference_noise(log, tmp_path, "tt", 1.0)
        assert noise[0] == pytest.approx(300e-9)
    else:
        with pytest.raises(SimulationError, match="supply ramp"):
            bench.read_reference_noise(log, tmp_path, "tt", 1.0)


@pytest.mark.parametrize("log", ["model: ref_noise_op 1.0 -0.8 -1.5e-04\n", ""])
def test_a_false_or_missing_noise_operating_point_fails(tmp_path, log):
    write_table(tmp_path / "ref_noise.txt", FREQUENCY, 300e-9 * np.ones_like(FREQUENCY))
    with pytest.raises(SimulationError):
        bench.read_reference_noise(log, tmp_path, "tt", 1.0)


def test_a_missing_noise_table_fails(tmp_path):
    with pytest.raises(SimulationError):
        bench.read_reference_noise("model: ref_noise_op 1.0 0.042 -2.5e-08\n", tmp_path, "tt", 1.0)


def test_the_trim_temperature_table_runs_only_away_from_it(monkeypatch, tmp_path):
    runs = []

    def fake(corner, netlist, temperature=None):
        runs.append(temperature)
        return {"outputs": LINEAR + (0 if temperature is None else 2e-3), "line": {}, "vref": 1.0,
                "current": 25e-9, "nodes": {}}

    monkeypatch.setattr(bench, "reference_run", fake)
    monkeypatch.setattr(bench, "reference_noise", lambda corner, netlist, held: (FREQUENCY, [np.ones_like(FREQUENCY)]))
    for temperature, expected in (("27", [None]), ("70", [None, 27.0])):
        runs.clear()
        environment = dict(corner_environment(tmp_path, CELLS), SIGNOFF_TEMP=temperature)
        found = bench.reference_block(bench.Corner(environment), "cells.spice")
        assert runs == expected
        assert found["trimmed"] == pytest.approx(LINEAR + (2e-3 if temperature == "70" else 0))


# the extracted top

def top_line(late=1.0004, early=1.0, lowest=0.9999, highest=1.0005, drawn=-10.8e-6, src=0.0408):
    return f"model: top {late:.9g} {early:.9g} {lowest:.9g} {highest:.9g} {drawn:.9g} {src:.9g}\n"


@pytest.mark.parametrize("values", [{}, {"late": 1.00049}, {"late": 0.99951, "lowest": 0.9995},
                                    {"highest": 0.9999 + 0.99e-3}, {"drawn": -14.99e-6}])
def test_a_settled_top_passes(tmp_path, monkeypatch, values):
    monkeypatch.setattr(bench, "run", lambda name, workdir, **settings: top_line(**values))
    corner = bench.Corner(corner_environment(tmp_path, CELLS))
    assert bench.top(corner, corner.netlist) == pytest.approx(values.get("late", 1.0004))


def test_a_top_at_the_rail_is_a_figure(tmp_path, monkeypatch):
    """A top whose output sits at the rail, drawing far more than its load, has still settled: its
    level is the figure, and the agreement row fails on it."""
    values = {"late": 1.79967, "early": 1.79967, "lowest": 1.79966, "highest": 1.79968, "drawn": -300e-6}
    monkeypatch.setattr(bench, "run", lambda name, workdir, **settings: top_line(**values))
    corner = bench.Corner(corner_environment(tmp_path, CELLS))
    assert bench.top(corner, corner.netlist) == pytest.approx(1.79967)


@pytest.mark.parametrize("values", [{"late": 1.00051}, {"late": 0.99949, "lowest": 0.9994},
                                    {"highest": 0.9999 + 1.01e-3}])
def test_a_moving_top_fails(tmp_path, monkeypatch, values):
    monkeypatch.setattr(bench, "run", lambda name, workdir, **settings: top_line(**values))
    corner = bench.Corner(corner_environment(tmp_path, CELLS))
    with pytest.raises(SimulationError, match="top not settled"):
        bench.top(corner, corner.netlist)


@pytest.mark.parametrize("src", [0.0005, 0.0099, 0.201, -0.8])
def test_a_top_whose_reference_is_dead_or_off_range_fails(tmp_path, monkeypatch, src):
    monkeypatch.setattr(bench, "run", lambda name, workdir, **settings: top_line(src=src))
    corner = bench.Corner(corner_environment(tmp_path, CELLS))
    with pytest.raises(SimulationError, match="reference is not alive"):
        bench.top(corner, corner.netlist)


def test_top_deck_holds_the_reset_code_and_the_models_load(tmp_path, monkeypatch):
    seen = {}

    def fake(name, workdir, **settings):
        seen.update(settings, name=name)
        return top_line()

    monkeypatch.setattr(bench, "run", fake)
    corner = bench.Corner(corner_environment(tmp_path, CELLS))
    bench.top(corner, corner.netlist)
    assert seen["name"] == "top"
    assert seen["load"] == "1e-05" and seen["cload"] == "5p"
    assert "rtrim4 vout trim[4] 10k" in seen["trims"] and "rtrim3 0 trim[3] 10k" in seen["trims"]


# the whole bench with the reference and the top

def test_model_adds_the_reference_and_the_top(tmp_path, monkeypatch):
    bias, passing, amp = blocks(amp_noise=50e-9, pass_noise=20e-9)
    monkeypatch.setattr(bench, "resistor_line", lambda corner: ((lambda length: 5e3 * length), 0.02))
    monkeypatch.setattr(bench, "bias_block", lambda corner, netlist, sizes: bias)
    monkeypatch.setattr(bench, "pass_block", lambda corner, netlist, bias: passing)
    monkeypatch.setattr(bench, "amp_block", lambda corner, netlist, bias, passing: amp)
    monkeypatch.setattr(bench, "regulator", lambda corner, netlist: 0.99935)
    monkeypatch.setattr(bench, "regulator_noise", lambda corner, netlist: (FREQUENCY, 60e-9 * np.ones_like(FREQUENCY)))
    monkeypatch.setattr(bench, "reference_block", lambda corner, netlist: made_up_reference())
    monkeypatch.setattr(bench, "top", lambda corner, netlist: 1.0030)

    figures = bench.model(bench.Corner(corner_environment(tmp_path, CELLS)))
    assert figures["dc_error_mv"] == pytest.approx(0.15)
    assert figures["top_vout_v"] == pytest.approx(LINEAR[RESET_CODE] - 0.8e-3)
    assert figures["top_regulator_vout_v"] == pytest.approx(1.0030)
    assert figures["top_dc_error_mv"] == pytest.approx(abs(LINEAR[RESET_CODE] - 0.8e-3 - 1.0030) * 1e3)
    assert np.loadtxt(tmp_path / "noise_density.txt").shape == (len(FREQUENCY), 4)
    codes = np.loadtxt(tmp_path / "ref_codes.txt")
    assert codes[:, 0].tolist() == list(range(32)) and codes[:, 1] == pytest.approx(LINEAR)


@pytest.mark.parametrize("argv, regulator, reference", [([], True, True), (["--core"], True, False),
                                                         (["--blocks-only"], False, False)])
def test_command_line_picks_the_parts(tmp_path, monkeypatch, argv, regulator, reference):
    seen = []
    monkeypatch.setattr(bench, "model", lambda corner, *parts: seen.append(parts) or {"vout_v": 1.0})
    for key, value in corner_environment(tmp_path, CELLS).items():
        monkeypatch.setenv(key, value)
    assert bench.main(argv) == 0
    assert seen == [(regulator, reference)]
