import math

import numpy as np
import pytest

from sizing import measure

DC_GAIN = 1000.0
POLE_LOW_HZ = 100.0
POLE_HIGH_HZ = 1e5


def two_pole(freq):
    return DC_GAIN / ((1 + 1j * freq / POLE_LOW_HZ) * (1 + 1j * freq / POLE_HIGH_HZ))


def two_pole_crossover():
    # |T| = 1 is a quadratic in f**2
    a = 1.0 / (POLE_LOW_HZ**2 * POLE_HIGH_HZ**2)
    b = 1.0 / POLE_LOW_HZ**2 + 1.0 / POLE_HIGH_HZ**2
    c = 1.0 - DC_GAIN**2
    square = (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)
    crossover = math.sqrt(square)
    margin = 180.0 - math.degrees(math.atan(crossover / POLE_LOW_HZ) + math.atan(crossover / POLE_HIGH_HZ))
    return margin, crossover


# Double injection

def test_double_injection_recovers_loop_gain():
    freq = np.logspace(-1, 7, 400)
    loop_gain = two_pole(freq)

    # Loading ratio Zs/Zl, frequency dependent and complex
    ratio = 0.3 + 0.05j + 1j * freq / 2e6
    tv = loop_gain + (1 + loop_gain) * ratio
    ti = loop_gain + (1 + loop_gain) / ratio
    np.testing.assert_allclose(measure.double_injection(tv, ti), loop_gain, rtol=1e-10)
    np.testing.assert_allclose(measure.double_injection(ti, tv), loop_gain, rtol=1e-10)


def test_double_injection_known_numbers():
    np.testing.assert_allclose(measure.double_injection([3.0], [5.0]), [1.4])
    np.testing.assert_allclose(measure.double_injection([1j], [-1j]), [0.0])


@pytest.mark.parametrize("tv, ti", [([], []), ([1.0, 2.0], [1.0]), ([1.0, math.nan], [1.0, 2.0])])
def test_double_injection_rejects_bad_input(tv, ti):
    with pytest.raises(ValueError):
        measure.double_injection(tv, ti)


# Phase margin

def test_phase_margin_of_two_pole_loop():
    freq = np.logspace(-1, 7, 8 * 50 + 1)
    margin, crossover = measure.phase_margin(freq, two_pole(freq))
    expected_margin, expected_crossover = two_pole_crossover()
    assert 50.0 < expected_margin < 55.0
    assert margin == pytest.approx(expected_margin, abs=0.05)
    assert crossover == pytest.approx(expected_crossover, rel=2e-3)


def test_phase_margin_interpolates_in_log_frequency():
    # One decade of -40 dB and -100 degrees between two points: unity gain at 10 Hz, phase -80 degrees
    gain = np.array([10.0, 0.1]) * np.exp(1j * np.radians([-30.0, -130.0]))
    margin, crossover = measure.phase_margin([1.0, 100.0], gain)
    assert crossover == pytest.approx(10.0, rel=1e-12)
    assert margin == pytest.approx(100.0, abs=1e-9)


def test_phase_margin_takes_first_crossing():
    magnitude = np.array([10.0, 0.5, 4.0, 0.1])
    phase = np.radians([-10.0, -60.0, -120.0, -170.0])
    margin, crossover = measure.phase_margin([1.0, 10.0, 100.0, 1000.0], magnitude * np.exp(1j * phase))
    share = math.log(10.0) / (math.log(10.0) - math.log(0.5))
    assert crossover == pytest.approx(10.0**share, rel=1e-12)
    assert margin == pytest.approx(180.0 - 10.0 - 50.0 * share, abs=1e-9)


def test_phase_margin_rejects_swapped_sign():
    freq = np.logspace(-1, 7, 401)
    with pytest.raises(ValueError, match="sign"):
        measure.phase_margin(freq, -two_pole(freq))


def test_phase_margin_unwraps_past_minus_180():
    # Three poles: the margin is negative and must not wrap to +300
    freq = np.logspace(0, 6, 601)
    loop_gain = 1000.0 / (1 + 1j * freq / 1e3) ** 3
    margin, crossover = measure.phase_margin(freq, loop_gain)
    expected_crossover = 1e3 * math.sqrt(1000.0 ** (2.0 / 3.0) - 1.0)
    assert crossover == pytest.approx(expected_crossover, rel=2e-3)
    assert margin == pytest.approx(180.0 - 3.0 * math.degrees(math.atan(expected_crossover / 1e3)), abs=0.05)
    assert margin < 0


@pytest.mark.parametrize("scale", [1e-4, 1e9])
def test_phase_margin_without_crossing_raises(scale):
    freq = np.logspace(-1, 3, 41)
    with pytest.raises(ValueError, match="never crosses"):
        measure.phase_margin(freq, scale / (1 + 1j * freq / 1e9))


@pytest.mark.parametrize(
    "freq, gain",
    [
        ([], []),
        ([1.0, 10.0], [10.0]),
        ([1.0, math.nan], [10.0, 0.1]),
        ([1.0, 10.0], [10.0, complex(math.nan, 0.0)]),
        ([10.0, 1.0], [10.0, 0.1]),
        ([0.0, 1.0], [10.0, 0.1]),
    ],
)
def test_phase_margin_rejects_bad_input(freq, gain):
    with pytest.raises(ValueError):
        measure.phase_margin(freq, gain)


# Undershoot

def dip_record(depth, centre, sign=-1.0):
    t = np.linspace(0.0, 10.0, 1001)
    return t, 1.0 + sign * depth * np.exp(-(((t - centre) / 0.2) ** 2))


def test_undershoot_of_known_dip():
    t, y = dip_record(0.05, 3.0)
    assert measure.undershoot(t, y, 2.0) == pytest.approx(0.05, rel=1e-9)
    assert measure.undershoot(t, y, 2.0, baseline=1.01) == pytest.approx(0.06, rel=1e-9)


def test_undershoot_ignores_bump():
    t, y = dip_record(0.03, 6.0, sign=1.0)
    assert measure.undershoot(t, y, 5.0) == pytest.approx(0.0, abs=1e-12)

    # a bump ahead of a smaller dip must not be read as the excursion
    _, dip = dip_record(0.01, 8.0)
    assert measure.undershoot(t, y + dip - 1.0, 5.0) == pytest.approx(0.01, rel=1e-6)


def test_undershoot_ignores_dip_before_start():
    t, early = dip_record(0.2, 1.0)
    _, late = dip_record(0.05, 3.0)
    y = early + late - 1.0
    assert measure.undershoot(t, y, 2.0) == pytest.approx(0.05, rel=1e-6)
    assert measure.undershoot(t, y, 0.0) == pytest.approx(0.2, rel=1e-6)


@pytest.mark.parametrize("t_start", [-1.0, 10.0, 11.0])
def test_undershoot_rejects_start_outside_record(t_start):
    t, y = dip_record(0.05, 3.0)
    with pytest.raises(ValueError, match="outside"):
        measure.undershoot(t, y, t_start)


@pytest.mark.parametrize("t, y", [([], []), ([0.0, 1.0], [1.0]), ([0.0, 1.0], [1.0, math.nan])])
def test_undershoot_rejects_bad_input(t, y):
    with pytest.raises(ValueError):
        measure.undershoot(t, y, 0.0)


# Batch statistics

@pytest.mark.parametrize("values", [[52.0, 47.5], [47.5, 52.0]])
def test_worst_in_both_orders(values):
    assert measure.worst(values, "min") == 47.5
    assert measure.worst(values, "max") == 52.0


def test_worst_rejects_nan_empty_and_unknown_kind():
    with pytest.raises(ValueError):
        measure.worst([1.0, math.nan])
    with pytest.raises(ValueError):
        measure.worst([])
    with pytest.raises(ValueError, match="kind"):
        measure.worst([1.0], "median")
