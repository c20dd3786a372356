"""The model's equations and readers on signals with known answers."""

import math
import os
import stat

import numpy as np
import pytest

from model import bench
from model import equations as eq
from model import spice
from model.spice import SimulationError


# a one-pole loop: T(f) = T0 / (1 + j f / fp)

def one_pole(frequency, dc_gain, pole):
    return dc_gain / (1 + 1j * frequency / pole)


def test_closed_loop_noise_of_a_one_pole_loop_has_its_closed_form():
    # White input noise e through T/(1+T) = T0/(1+T0) / (1 + j f/fc) with fc = fp (1 + T0):
    # v^2 = (e T0/(1+T0))^2 fc (atan(f2/fc) - atan(f1/fc))
    dc_gain, pole, e = 1000.0, 100.0, 50e-9
    frequency = np.logspace(0, 7, 1401)
    density = e * np.abs(eq.closed_loop(one_pole(frequency, dc_gain, pole)))
    corner = pole * (1 + dc_gain)
    low, high = 10.0, 100e3
    exact = e * dc_gain / (1 + dc_gain) * math.sqrt(corner * (math.atan(high / corner) - math.atan(low / corner)))
    assert eq.rms(frequency, density, low, high) == pytest.approx(exact, rel=2e-3)


def test_suppressed_noise_of_a_one_pole_loop_has_its_closed_form():
    # White noise at vout through 1/(1+T): |1/(1+T)|^2 = (1 + (f/fp)^2) / ((1+T0)^2 + (f/fp)^2)
    # integrates to f2 - f1 - T0 (T0+2) fp / (1+T0) (atan(f2/fc) - atan(f1/fc)), fc = fp (1+T0)
    dc_gain, pole, e = 100.0, 1e3, 20e-9
    frequency = np.logspace(0, 6, 1201)
    density = e * np.abs(eq.suppressed(one_pole(frequency, dc_gain, pole)))
    corner = pole * (1 + dc_gain)
    low, high = 10.0, 100e3
    power = high - low - dc_gain * (dc_gain + 2) * pole / (1 + dc_gain) * (
        math.atan(high / corner) - math.atan(low / corner))
    assert eq.rms(frequency, density, low, high) == pytest.approx(e * math.sqrt(power), rel=2e-3)


def test_white_noise_integral_is_not_off_by_a_factor():
    frequency = np.logspace(0, 6, 61)
    density = np.full_like(frequency, 1e-6)
    assert eq.rms(frequency, density, 10, 100e3) == pytest.approx(1e-6 * math.sqrt(100e3 - 10), rel=1e-4)


def test_noise_outside_the_simulated_band_fails():
    frequency = np.logspace(2, 5, 31)
    with pytest.raises(ValueError):
        eq.rms(frequency, np.ones_like(frequency), 10, 100e3)


def test_noise_density_of_zero_fails():
    frequency = np.logspace(0, 6, 61)
    density = np.full_like(frequency, 1e-6)
    density[10] = 0
    with pytest.raises(ValueError):
        eq.rms(frequency, density, 10, 100e3)


def test_unity_crossing_of_a_one_pole_loop():
    # |T| = 1 at f = fp sqrt(T0^2 - 1); the phase there is -atan(f/fp)
    dc_gain, pole = 1000.0, 100.0
    frequency = np.logspace(0, 7, 701)
    unity, margin = eq.unity_crossing(frequency, one_pole(frequency, dc_gain, pole))
    expected = pole * math.sqrt(dc_gain**2 - 1)
    assert unity == pytest.approx(expected, rel=1e-3)
    assert margin == pytest.approx(180 - math.degrees(math.atan(expected / pole)), abs=0.05)


def test_loop_gain_is_positive_for_negative_feedback():
    # the pass cell inverts (H < 0): T must come out positive at DC, and negative if H is not
    gm, admittance = 10e-6, 1e-7
    assert eq.loop_gain(gm, -20.0, admittance, admittance) == pytest.approx(1000.0)
    assert eq.loop_gain(gm, 20.0, admittance, admittance) == pytest.approx(-1000.0)
    assert eq.loop_gain(-gm, -20.0, admittance, admittance) < 0


def test_slope_from_two_points():
    assert eq.slope(1.4, 0.99800, 1.8, 0.99900) == pytest.approx(2.5e-3)
    assert eq.slope(1.8, 0.99900, 1.4, 0.99800) == pytest.approx(2.5e-3)
    assert eq.slope(1e-6, 1.000, 100e-6, 0.997) == pytest.approx(-0.003 / 99e-6)
    with pytest.raises(ValueError):
        eq.slope(1.4, 0.99, 1.4, 0.98)


def test_mean_plus_three_sigma_of_a_known_sample():
    # mean 5, sample standard deviation sqrt(32/7) with n - 1 = 7
    sample = [2, 4, 4, 4, 5, 5, 7, 9]
    sigma = math.sqrt(32 / 7)
    assert eq.mean_plus_three_sigma(sample) == pytest.approx(5 + 3 * sigma)
    assert eq.mean_minus_three_sigma(sample) == pytest.approx(5 - 3 * sigma)
    with pytest.raises(ValueError):
        eq.mean_plus_three_sigma([1.0])


def test_three_sigma_uses_sample_deviation_in_either_order():
    spread = 3.0 * math.sqrt(5.0 / 3.0)
    assert eq.mean_plus_three_sigma([1.0, 2.0, 3.0, 4.0]) == pytest.approx(2.5 + spread)
    assert eq.mean_plus_three_sigma([4.0, 3.0, 2.0, 1.0]) == pytest.approx(2.5 + spread)


@pytest.mark.parametrize("values", [[], [1.0], [1.0, math.nan]])
def test_three_sigma_rejects_bad_batches(values):
    with pytest.raises(ValueError):
        eq.mean_plus_three_sigma(values)


def test_null_input_of_a_linear_amplifier():
    # output current 2 nA at balance, gm 10 uS: zero at -0.2 mV, whichever the sign of the step
    assert eq.null_input(2e-9, 2e-9 + 10e-6 * 1e-3, 1e-3) == pytest.approx(-0.2e-3)
    assert eq.null_input(-2e-9, -2e-9 - 10e-6 * 1e-3, -1e-3) == pytest.approx(0.2e-3)
    with pytest.raises(ValueError):
        eq.null_input(2e-9, 2e-9, 1e-3)


def test_crossing_interpolates_and_fails_without_one():
    x = np.array([0.0, 1.0, 2.0, 3.0])
    assert eq.crossing(x, [0.0, 1.0, 3.0, 7.0], 2.0) == pytest.approx(1.5)
    assert eq.crossing(x, [7.0, 3.0, 1.0, 0.0], 2.0) == pytest.approx(1.5)
    with pytest.raises(ValueError):
        eq.crossing(x, [0.0, 1.0, 3.0, 7.0], 10.0)


def test_thermal_current_of_a_resistor():
    assert eq.thermal_current(1e6, 300.0) == pytest.approx(math.sqrt(4 * 1.380649e-23 * 300 / 1e6))


# reading what ngspice printed and wrote

def test_printed_rows_are_read():
    log = "ngspice\nmodel: amp 0 1e-9 2e-9\nnoise\nmodel: amp 1 3e-9 4e-9\n"
    assert spice.printed(log, "amp", 3).tolist() == [[0, 1e-9, 2e-9], [1, 3e-9, 4e-9]]


@pytest.mark.parametrize("log", [
    "",
    "model: bias 1.8 0.5\n",
    "model: bias 1.8 0.5 nan 0.2\n",
    "model: bias 1.8 0.5 1e-8 garbled\n",
    "model: biases 1.8 0.5 1e-8 0.2\n",
])
def test_missing_or_garbled_printed_rows_fail(log):
    with pytest.raises(SimulationError):
        spice.printed(log, "bias", 4)


def test_complex_table_is_read(tmp_path):
    path = tmp_path / "gain.txt"
    path.write_text("10 1 -1 10 2 0\n100 0.5 -2 100 3 1\n")
    frequency, (first, second) = spice.table(path, complex_columns=True)
    assert frequency.tolist() == [10, 100]
    assert first.tolist() == [1 - 1j, 0.5 - 2j]
    assert second.tolist() == [2 + 0j, 3 + 1j]


@pytest.mark.parametrize("text", [
    None,
    "",
    "10 1 -1\n",
    "10 1 -1\n100 0.5 garbled\n",
    "10 1 -1\n100 nan -2\n",
    "10 1 -1 10 2\n100 0.5 -2 100 3\n",
    "10 1 -1 10 2 0\n100 0.5 -2 200 3 1\n",
])
def test_missing_garbled_or_empty_tables_fail(tmp_path, text):
    path = tmp_path / "gain.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(SimulationError):
        spice.table(path, complex_columns=True)


def fake_ngspice(tmp_path, monkeypatch, body):
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text("#!/bin/sh\n" + body)
    program.chmod(program.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


@pytest.mark.parametrize("body", [
    "echo 'model: resistor 1 2'\nexit 1\n",
    "echo 'Error: no such vector vout'\necho 'model: resistor 1 2'\n",
    "echo 'doAnalyses: TRAN:  Timestep too small'\n",
    "echo 'Using KLU as direct linear solver'\necho 'model: resistor 1 2'\n",
])
def test_a_failed_simulation_fails(tmp_path, monkeypatch, body):
    fake_ngspice(tmp_path, monkeypatch, body)
    with pytest.raises(SimulationError, match="ngspice exited|no such vector|Timestep|KLU"):
        spice.run("resistor", tmp_path, header="* header", short_length=10, long_length=100)


def test_a_clean_simulation_returns_its_log(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "echo 'model: resistor 1 2'\n")
    log = spice.run("resistor", tmp_path, header="* header", short_length=10, long_length=100)
    assert spice.printed(log, "resistor", 2).tolist() == [[1, 2]]
    assert (tmp_path / "model_resistor.sp").read_text().count("* header") == 1


def test_a_deck_without_its_values_fails(tmp_path):
    with pytest.raises(SimulationError):
        spice.render("bias", header="* header")


# the resistor bodies' noise put back

def test_each_resistor_body_gets_its_noise_source():
    text = "\n".join([
        ".subckt leith_rail_core vdd vout",
        "X0 a b vss sky130_fd_pr__res_xhigh_po_0p35 l=50",
        "X1 c c vss sky130_fd_pr__res_xhigh_po_0p35 l=50",
        "X2 d e vss sky130_fd_pr__nfet_01v8 w=1 l=1",
        ".ends",
    ])
    noisy, count = bench.with_resistor_noise(text, lambda length: 1e3 * length)
    assert count == 1
    lines = noisy.splitlines()
    at = lines.index("X0 a b vss sky130_fd_pr__res_xhigh_po_0p35 l=50")
    assert lines[at + 1:at + 4] == [
        "rx0_noise nx0_noise 0 50000",
        "vx0_noise nx0_noise 0 0",
        "fx0_noise a b vx0_noise 1",
    ]
    assert "X1 c c vss sky130_fd_pr__res_xhigh_po_0p35 l=50" in lines
    assert sum(line.startswith("f") for line in lines) == 1


def test_a_file_of_includes_is_read_through(tmp_path):
    (tmp_path / "bias.spice").write_text("X0 a b vss sky130_fd_pr__res_xhigh_po_0p35 l=50\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(f'* cells\n.include "{tmp_path / "bias.spice"}"\n')
    assert bench.expanded(cells).splitlines() == ["* cells", "X0 a b vss sky130_fd_pr__res_xhigh_po_0p35 l=50"]


def test_a_missing_include_fails(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text('.include "gone.spice"\n')
    with pytest.raises(SimulationError):
        bench.expanded(cells)
