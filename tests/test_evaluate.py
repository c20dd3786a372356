"""Loop gain from the sizing deck's injection columns, on a loop with a known answer."""

import numpy as np
import pytest

from sizing import evaluate, measure


def loop(gain, z_feedback, z_out):
    """A transconductor-free loop: the vout side is a source -gain*v_fb behind z_out, the vfb side
    a load z_feedback. Returns the injection columns and the true loop gain."""
    ratio = z_out / z_feedback
    # voltage injection: unit source between the sides
    v_feedback = np.ones_like(ratio)
    v_out = -(gain + ratio) * v_feedback
    # current injection: joint at 1 V
    i_feedback = 1 / z_feedback
    i_out = (1 + gain) / z_out
    return v_out, v_feedback, i_out, i_feedback, gain * z_feedback / (z_feedback + z_out)


def test_recovers_loop_gain_with_finite_loading():
    frequency = np.logspace(1, 7, 121)
    s = 2j * np.pi * frequency
    gain = 1e3 / (1 + s / (2 * np.pi * 1e2)) / (1 + s / (2 * np.pi * 2e5))
    z_feedback = 1e6 / (1 + s * 1e6 * 1e-12)
    z_out = 3e5 * np.ones_like(s)
    v_out, v_feedback, i_out, i_feedback, true = loop(gain, z_feedback, z_out)
    found = evaluate.loop_gain(v_out, v_feedback, i_out, i_feedback)
    assert np.allclose(found, true, rtol=1e-9)

    # the loading is heavy here, so voltage injection alone misses by far
    tv_only = -v_out / v_feedback
    assert abs(measure.phase_margin(frequency, tv_only)[1] - measure.phase_margin(frequency, true)[1]) > 0.05 * measure.phase_margin(frequency, true)[1]


def test_swapped_current_sign_is_caught():
    frequency = np.logspace(1, 7, 121)
    s = 2j * np.pi * frequency
    gain = 1e3 / (1 + s / (2 * np.pi * 1e2)) / (1 + s / (2 * np.pi * 2e5))
    z_feedback = 1e6 * np.ones_like(s)
    z_out = 3e5 * np.ones_like(s)
    v_out, v_feedback, i_out, i_feedback, true = loop(gain, z_feedback, z_out)
    swapped = evaluate.loop_gain(v_out, v_feedback, -i_out, i_feedback)
    assert not np.allclose(swapped, true, rtol=1e-2)


def test_garbled_columns_fail():
    with pytest.raises(ValueError):
        evaluate.loop_gain([1.0, np.nan], [1.0, 1.0], [1.0, 1.0], [1.0, 1.0])
