"""The regulator's output error and noise, written from its blocks' small-signal parameters."""

import numpy as np

BOLTZMANN = 1.380649e-23


def crossing(x, y, level):
    """x where y first crosses level, interpolated between the two samples around it."""
    x = np.asarray(x, dtype=float)
    offset = np.asarray(y, dtype=float) - level
    signs = np.sign(offset)
    changes = np.nonzero(signs[:-1] * signs[1:] <= 0)[0]
    if len(changes) == 0:
        raise ValueError(f"no crossing of {level:g} between {offset.min() + level:g} and {offset.max() + level:g}")
    k = changes[0]
    if offset[k] == offset[k + 1]:
        return x[k]
    return x[k] - offset[k] * (x[k + 1] - x[k]) / (offset[k + 1] - offset[k])


def slope(x1, y1, x2, y2):
    if x1 == x2:
        raise ValueError("a slope needs two distinct points")
    return (y2 - y1) / (x2 - x1)


def null_input(balanced, tilted, step):
    """Input that brings an amplifier's output current to zero, from its current at balanced
    inputs and at one input raised by step."""
    transconductance = (tilted - balanced) / step
    if transconductance == 0:
        raise ValueError("the amplifier's output does not move with its input")
    return -balanced / transconductance


def loop_gain(transconductance, pass_gain, amp_admittance, pass_admittance):
    """Loop gain with the loop broken at the amplifier's input.

    The amplifier is a Norton source gm v_in with output admittance Y_amp, and it drives the pass
    cell's gate, whose admittance Y_pass already holds the Miller current through Cm and Rz. The
    pass cell turns the gate voltage into vout by H, which is negative at low frequency, so
    T = -gm H / (Y_amp + Y_pass) is positive for negative feedback."""
    return -transconductance * pass_gain / (amp_admittance + pass_admittance)


def unity_crossing(frequency, gain):
    """Unity-gain frequency of a loop gain, and its phase margin in degrees."""
    magnitude = np.abs(gain)
    above = np.nonzero(magnitude >= 1)[0]
    if len(above) == 0 or above[-1] == len(magnitude) - 1:
        raise ValueError("the loop gain does not fall through one inside the frequency range")
    k = above[-1]
    weight = np.log(magnitude[k]) / (np.log(magnitude[k]) - np.log(magnitude[k + 1]))
    unity = np.exp(np.log(frequency[k]) + weight * (np.log(frequency[k + 1]) - np.log(frequency[k])))
    phase = np.unwrap(np.angle(gain))
    margin = 180 + np.degrees(np.interp(np.log(unity), np.log(frequency), phase))
    return unity, margin


def closed_loop(gain):
    """From the reference (and any noise in series with an input) to vout: T / (1 + T)."""
    return gain / (1 + gain)


def suppressed(gain):
    """From a disturbance at vout with the loop open to vout with it closed: 1 / (1 + T)."""
    return 1 / (1 + gain)


def series_noise(density, gain, reference):
    """Output noise with a reference's noise in series with vref: it reaches vout by T/(1+T) and
    adds in power to the rest."""
    return np.sqrt(np.abs(density) ** 2 + np.abs(closed_loop(gain)) ** 2 * np.abs(reference) ** 2)


def trim_residual(outputs, target):
    """Half the gap between the two outputs of a code table around target, and the gap. Outside
    the table's span the residual is the distance to its nearer end, so a trim that can't reach
    target shows it."""
    levels = np.sort(np.asarray(outputs, dtype=float))
    if levels.size < 2 or not np.all(np.isfinite(levels)):
        raise ValueError("a trim needs two or more finite outputs")
    if target < levels[0] or target > levels[-1]:
        nearer = levels[0] if target < levels[0] else levels[-1]
        step = levels[1] - levels[0] if target < levels[0] else levels[-1] - levels[-2]
        return float(abs(target - nearer)), float(step)
    k = min(int(np.searchsorted(levels, target, side="right")), levels.size - 1)
    step = levels[k] - levels[k - 1]
    return float(step / 2), float(step)


def trimmed_code(outputs, target):
    """The code whose output is nearest target; the lower code where two are as near."""
    outputs = np.asarray(outputs, dtype=float)
    if outputs.size == 0 or not np.all(np.isfinite(outputs)):
        raise ValueError("a trim needs finite outputs")
    return int(np.argmin(np.abs(outputs - target)))


def drift(outputs, trimmed, code):
    """A code's output at the corner less its output where it was trimmed."""
    if len(outputs) != len(trimmed):
        raise ValueError(f"code tables of {len(outputs)} and {len(trimmed)} codes")
    return float(outputs[code] - trimmed[code])


def rms(frequency, density, low, high):
    """RMS of a density in V/sqrt(Hz) from low to high, with trapezoids in log frequency."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if not np.all(power > 0) or not np.all(np.isfinite(power)):
        raise ValueError("a noise density must be positive and finite at every frequency")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("frequencies must rise")
    if low < frequency[0] or high > frequency[-1]:
        raise ValueError(f"{low:g} to {high:g} Hz is outside the simulated {frequency[0]:g} to {frequency[-1]:g} Hz")
    grid = np.exp(np.linspace(np.log(low), np.log(high), 2001))
    on_grid = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(power)))
    integrand = on_grid * grid
    steps = np.diff(np.log(grid))
    return float(np.sqrt(np.sum(steps * (integrand[1:] + integrand[:-1]) / 2)))


def thermal_current(resistance, kelvin):
    """Short-circuit noise current density of a resistor, A/sqrt(Hz)."""
    return np.sqrt(4 * BOLTZMANN * kelvin / resistance)


def noise_resistance(density, kelvin):
    """Resistance whose thermal noise voltage is density, in V/sqrt(Hz)."""
    return density**2 / (4 * BOLTZMANN * kelvin)


def mean_and_sigma(sample):
    """Mean and sample standard deviation (n - 1)."""
    sample = np.asarray(sample, dtype=float)
    if sample.size < 2:
        raise ValueError("a standard deviation needs two or more values")
    if not np.all(np.isfinite(sample)):
        raise ValueError("a sample holds a value that is not finite")
    return float(sample.mean()), float(sample.std(ddof=1))


def mean_plus_three_sigma(sample):
    """Mean plus three sample standard deviations, the bound a 3-sigma row reads."""
    mean, sigma = mean_and_sigma(sample)
    return mean + 3 * sigma


def mean_minus_three_sigma(sample):
    mean, sigma = mean_and_sigma(sample)
    return mean - 3 * sigma
