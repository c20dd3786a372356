"""Measurements on simulated waveforms and mismatch batches."""

import math

import numpy as np


def _array(name, values, dtype=float):
    array = np.asarray(values, dtype=dtype)
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinite values")
    return array


def _pair(first_name, first, second_name, second, second_dtype=float):
    first = _array(first_name, first)
    second = _array(second_name, second, second_dtype)
    if first.shape != second.shape:
        raise ValueError(f"{first_name} has {first.size} points but {second_name} has {second.size}")
    return first, second


def _time_axis(t):
    if np.any(np.diff(t) < 0.0):
        raise ValueError("time must not decrease")


class NoCrossing(ValueError):
    """|T| never falls through 1 in the sweep: the loop does not regulate there."""


def double_injection(tv, ti):
    """Loop gain from the voltage and current injection ratios (Middlebrook)."""
    tv = _array("tv", tv, complex)
    ti = _array("ti", ti, complex)
    if tv.shape != ti.shape:
        raise ValueError(f"tv has {tv.size} points but ti has {ti.size}")
    return (tv * ti - 1.0) / (tv + ti + 2.0)


def phase_margin(freq, loop_gain):
    """Return (phase margin in degrees, crossover frequency in Hz) at the first unity-gain crossing."""
    freq, loop_gain = _pair("freq", freq, "loop_gain", loop_gain, complex)
    if freq.size < 2 or np.any(freq <= 0.0) or np.any(np.diff(freq) <= 0.0):
        raise ValueError("freq must hold at least two positive, increasing points")

    # Loop gain is positive real at low frequency for negative feedback, so PM = 180 + phase(T)
    if loop_gain[0].real <= 0.0:
        raise ValueError(
            f"loop gain at {freq[0]:g} Hz is {loop_gain[0]:.3g}, not positive; "
            "the injection sign is swapped or the loop is positive feedback"
        )

    magnitude = np.abs(loop_gain)
    if np.any(magnitude == 0.0):
        raise ValueError("loop gain is zero at some frequency")
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    above = magnitude >= 1.0
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    if not above[0] or falls.size == 0:
        raise NoCrossing(
            f"|T| never crosses 1 (from {magnitude[0]:.3g} to {magnitude[-1]:.3g} over the sweep)"
        )

    # Interpolate log|T| and phase in log f
    index = falls[0]
    log_freq = np.log(freq[index : index + 2])
    log_magnitude = np.log(magnitude[index : index + 2])
    share = log_magnitude[0] / (log_magnitude[0] - log_magnitude[1])
    crossover = math.exp(log_freq[0] + share * (log_freq[1] - log_freq[0]))
    phase_at_crossover = phase[index] + share * (phase[index + 1] - phase[index])
    return 180.0 + phase_at_crossover, crossover


def undershoot(t, y, t_start, baseline=None):
    """Largest drop of y below the baseline (y at t_start by default) from t_start on."""
    t, y = _pair("t", t, "y", y)
    _time_axis(t)
    t_start = float(t_start)
    if not (t[0] <= t_start < t[-1]):
        raise ValueError(f"t_start {t_start:g} lies outside the record [{t[0]:g}, {t[-1]:g})")
    if baseline is None:
        baseline = float(np.interp(t_start, t, y))
    baseline = float(baseline)
    if not math.isfinite(baseline):
        raise ValueError(f"baseline must be finite, got {baseline}")
    after = y[t >= t_start]
    return max(0.0, float(np.max(baseline - after)))


def worst(values, kind="min"):
    """Smallest value for kind='min', largest for kind='max'."""
    values = _array("values", values)
    if kind == "min":
        return float(np.min(values))
    if kind == "max":
        return float(np.max(values))
    raise ValueError(f"kind must be 'min' or 'max', got {kind!r}")
