"""Sizing cost after "An Evolutionary-Algorithm-Based Tool for CMOS Voltage Regulator Design", Eq. II.5 and Section III.1.1."""

import math

from . import limits


def _finite(name, value):
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite, got {value}")
    return value


def _positive(name, value):
    # Zero is refused as well, because a zero in the product would give a perfect cost to a broken measurement.
    value = _finite(name, value)
    if value <= 0.0:
        raise ValueError(f"{name} must be positive, got {value}")
    return value


def _non_negative(name, value):
    value = _finite(name, value)
    if value < 0.0:
        raise ValueError(f"{name} must not be negative, got {value}")
    return value


def figure_of_merit(total_capacitance, output_deviation, quiescent_current, load_step):
    """C_tot * dV_out * I_Q / dI_load**2 in seconds (SI inputs)."""
    total_capacitance = _positive("total_capacitance", total_capacitance)
    output_deviation = _positive("output_deviation", output_deviation)
    quiescent_current = _positive("quiescent_current", quiescent_current)
    load_step = _positive("load_step", load_step)
    return total_capacitance * output_deviation * quiescent_current / load_step**2


def area_ratio(gate_areas):
    """Summed gate area over the smallest device's gate area."""
    areas = [_positive("gate area", area) for area in gate_areas]
    if not areas:
        raise ValueError("gate_areas is empty")
    return sum(areas) / min(areas)


def floor_penalty(value, floor):
    """(1 + (floor - value))**2 below the floor, 1 at or above it."""
    value = _finite("penalised value", value)
    if value >= floor:
        return 1.0
    return (1.0 + (floor - value)) ** 2


def sizing_cost(
    *,
    total_capacitance,
    output_deviation,
    quiescent_current,
    load_step,
    dropout,
    line_error,
    phase_margin_deg,
    supply_rejection_db,
    gate_areas,
    phase_margin_floor_deg=limits.PHASE_MARGIN_FLOOR_DEG,
    supply_rejection_floor_db=limits.SUPPLY_REJECTION_FLOOR_DB,
):
    """Return (FoM_c, terms).

    Inputs are C_tot in farads, dV_out (output_deviation) in volts, I_Q and dI_load
    (load_step) in amperes, V_do (dropout) and V_LR (line_error) in volts, phase margin in
    degrees, supply rejection in decibels, and W*L per device in any one unit. Phase margin
    and supply rejection may take any finite value, because an unstable loop has a negative
    margin and a supply that gains at the output has negative rejection. Dropout and line
    error may be zero, and the other inputs must be above zero.

    The constant A_c of Eq. III.1 is left out. It multiplies the whole regulation term, so it
    scales every cost alike and cannot change a ranking. The supply rejection term has no test behind it in the dissertation. We add it
    because the specification sets a floor on the rejection at 1 kHz, and it is applied as the
    phase term is.
    """
    fom = figure_of_merit(total_capacitance, output_deviation, quiescent_current, load_step)
    dropout = _non_negative("dropout", dropout)
    line_error = _non_negative("line_error", line_error)
    ratio = area_ratio(gate_areas)

    # Regulation, phase and supply terms
    regulation = ((1.0 + dropout) * (1.0 + line_error)) ** 2
    phase = floor_penalty(phase_margin_deg, phase_margin_floor_deg)
    supply = floor_penalty(supply_rejection_db, supply_rejection_floor_db)

    cost = math.sqrt(ratio) * regulation * phase * supply * fom
    terms = {
        "fom": fom,
        "area_ratio": ratio,
        "regulation": regulation,
        "phase_penalty": phase,
        "supply_penalty": supply,
        "cost": cost,
    }
    return cost, terms
