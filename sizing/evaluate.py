"""Candidate scoring: a tt batch for every candidate, then a second batch and the extreme corners for the elite."""

import math
from pathlib import Path

import numpy as np

from model import equations as eq

from . import circuit, cost, decks, limits, measure, runner

MIM_F_PER_UM2 = 2e-15
LOAD_STEP_A = decks.STEP
MARGIN_UNIT_MV = 10.0
WINDOW_ROOM_MV = 5.0
ERROR_BUDGET_MV = round(1e3 * min(limits.OUTPUT_HIGH_V - 1.0, 1.0 - limits.OUTPUT_LOW_V) - WINDOW_ROOM_MV, 6)
SCREEN_PENALTY = 1e3

# The schematic's phase margin must clear the specification's floor by this much, because the
# extracted gate and output wiring take a few degrees at ff_hot.
PHASE_ROOM_DEG = 5.0


class OutputError(RuntimeError):
    """A run finished but left a file or figure that can't be read."""


def _table(path, columns):
    """wrdata output with one scale column and `columns` data columns."""
    path = Path(path)
    if not path.exists():
        raise OutputError(f"{path} is missing")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise OutputError(f"{path} can't be read: {error}") from None
    if data.shape[1] != columns + 1 or data.shape[0] < 3 or not np.all(np.isfinite(data)):
        raise OutputError(f"{path} holds {data.shape} values, expected {columns + 1} finite columns")
    return data[:, 0], data[:, 1:]


def _figure(figures, name, folder):
    values = figures.get(name)
    if not values or len(values) != 1 or not math.isfinite(values[0]):
        raise OutputError(f"{folder}: figure {name} is missing or garbled: {values!r}")
    return values[0]


def loop_gain(v_out, v_feedback, i_out, i_feedback):
    """Double injection at the vout to vfb joint. Voltages are those on either side of the series
    source; currents are the ones that flow from the joint into the vout side and into the vfb side."""
    tv = -np.asarray(v_out) / np.asarray(v_feedback)
    ti = np.asarray(i_out) / np.asarray(i_feedback)
    return measure.double_injection(tv, ti)


def deck_figures(folder, figures, batch):
    """Per-copy figures of one candidate deck, or None where the deck screened the candidate out.

    Four figures are read differently from the tests of "An Evolutionary-Algorithm-Based Tool
    for CMOS Voltage Regulator Design" (Section II.2). The output error is the largest
    |Vout - 1 V| over the nominal point and the four line and load points, not Test A's mean
    distance over a supply sweep, because the specification holds every point inside the output
    window. The dropout is the output lost from 1.8 V at 1 uA to 1.4 V at 100 uA, because the
    supply range is fixed and only the bottom of it matters. The output deviation is the peak
    undershoot of the load step, not Test D's mean distance from the target, because the
    specification bounds the undershoot and a mean shrinks as the record grows. The quiescent
    current is measured at the supply rather than taken as three times the bias current.
    """
    folder = Path(folder)
    if _figure(figures, "screened", folder) != 1:
        return None
    copies = range(batch)
    nominal = np.array([_figure(figures, f"vnom{k}", folder) for k in copies])
    quiescent = np.array([_figure(figures, f"iq{k}", folder) for k in copies])
    lines = np.array([[_figure(figures, f"line{j}_{k}", folder) for k in copies] for j in range(len(decks.LINE_LOAD))])
    margin = np.array([_figure(figures, f"margin{k}", folder) for k in copies]) * 1e3
    rejection = -np.array([_figure(figures, f"psrr{k}", folder) for k in copies])

    # loop gain by double injection
    frequency, voltages = _table(folder / "loop_voltage.txt", 4 * batch)
    frequency_i, currents = _table(folder / "loop_current.txt", 4 * batch)
    if frequency.shape != frequency_i.shape or not np.allclose(frequency, frequency_i):
        raise OutputError(f"{folder}: the two injection sweeps have different frequencies")
    voltages = voltages[:, 0::2] + 1j * voltages[:, 1::2]
    currents = currents[:, 0::2] + 1j * currents[:, 1::2]
    margins = []
    for k in copies:
        gain = loop_gain(voltages[:, 2 * k], voltages[:, 2 * k + 1], currents[:, 2 * k], currents[:, 2 * k + 1])
        # A copy without a unity crossing does not regulate and scores -90 deg. A negative DC loop
        # gain in a copy that passed the screen means miswired injection, which stops the sizing.
        try:
            margins.append(measure.phase_margin(frequency, gain)[0])
        except measure.NoCrossing:
            margins.append(-90.0)

    # load step
    time, outputs = _table(folder / "step.txt", batch)
    under = np.array([measure.undershoot(time, outputs[:, k], decks.STEP_START) for k in copies])

    error = np.max(np.abs(np.vstack([lines, nominal[None, :]]) - 1.0), axis=0)
    dropout = np.maximum(0.0, lines[2] - lines[1])
    return {"nominal": nominal, "quiescent": quiescent, "error": error, "dropout": dropout, "margin_mv": margin,
            "rejection_db": rejection, "phase_margin": np.array(margins), "undershoot": under}


def _summary(parts):
    """Worst figures over the decks of one candidate (tt batches and corners)."""
    join = {key: np.concatenate([part[key] for part in parts]) for key in parts[0]}
    spread = [{key: eq.mean_plus_three_sigma(part[key]) for key in ("error", "dropout", "undershoot")} for part in parts]
    return {
        "vout_error_v": max(item["error"] for item in spread),
        "dropout_v": max(item["dropout"] for item in spread),
        "undershoot_v": max(item["undershoot"] for item in spread),
        "quiescent_a": float(np.mean(parts[0]["quiescent"])),
        "phase_margin_deg": measure.worst(join["phase_margin"], "min"),
        "supply_rejection_db": measure.worst(join["rejection_db"], "min"),
        "gate_margin_mv": measure.worst(join["margin_mv"], "min"),
    }


def score(genes, parts):
    """FoM_c of a candidate from its decks' figures, with the gate margin held as a further floor.

    C_tot is the 50 pF load plus the whole Miller capacitor, estimated from its area, where Test F
    of the dissertation measures the capacitance at the output. The Miller capacitor is the only
    on-chip capacitance a gene sets, and a measurement would need another AC run in every deck.
    """
    figures = _summary(parts)
    g = circuit.rounded(genes)
    value, terms = cost.sizing_cost(
        total_capacitance=decks.LOOP_CL + MIM_F_PER_UM2 * g["cm_side"] ** 2,
        output_deviation=figures["undershoot_v"],
        quiescent_current=figures["quiescent_a"],
        load_step=LOAD_STEP_A,
        dropout=figures["dropout_v"],
        line_error=figures["vout_error_v"],
        phase_margin_deg=figures["phase_margin_deg"],
        supply_rejection_db=figures["supply_rejection_db"],
        gate_areas=circuit.gate_areas(g),
        phase_margin_floor_deg=limits.PHASE_MARGIN_FLOOR_DEG + PHASE_ROOM_DEG,
    )
    # The regulation term hardly moves inside the output window, so the window's budget less the
    # selection margin is held as a floor too, in 1 mV steps, as the phase margin is in degrees.
    margin = cost.floor_penalty(figures["gate_margin_mv"] / MARGIN_UNIT_MV, limits.GATE_MARGIN_FLOOR_MV / MARGIN_UNIT_MV)
    window = cost.floor_penalty(-1e3 * figures["vout_error_v"], -ERROR_BUDGET_MV)
    terms |= figures | {"margin_penalty": margin, "window_penalty": window, "cost": value * margin * window}
    return value * margin * window, terms


class Evaluator:
    """Batched cost for sizing.genetic.minimize. Any failed or unreadable run stops the sizing."""

    def __init__(self, folder, elite, batch=8, workers=8, seeds=(1, 2), corners=("ss_cold", "ff_hot")):
        self.folder = Path(folder)
        self.batch, self.workers, self.seeds, self.corners, self.elite = batch, workers, seeds, corners, elite
        self.names = [name for name, *_ in circuit.GENES]
        self.decks = 0
        self.verified = []

    @property
    def circuits(self):
        return self.decks * self.batch

    def _run(self, requests):
        jobs = []
        for index, (genes, corner, seed) in enumerate(requests):
            folder = self.folder / f"deck{self.decks + index:05d}_{corner}_s{seed}"
            text, expected = decks.deck(folder, genes, corner, seed, self.batch)
            jobs.append((folder, text, expected))
        self.decks += len(jobs)
        outcomes = runner.run_decks(jobs, self.workers)
        return [deck_figures(folder, figures, self.batch) for (folder, _, _), figures in zip(jobs, outcomes)]

    def __call__(self, candidates):
        genes = [dict(zip(self.names, map(float, row))) for row in candidates]
        first = self._run([(one, "tt", self.seeds[0]) for one in genes])
        results = [(SCREEN_PENALTY * (1 + index), {"screened": 0}) if part is None else score(one, [part])
                   for index, (one, part) in enumerate(zip(genes, first))]

        # elite: a second batch and the extreme corners for every candidate whose tt cost would
        # enter it, so that a cost from tt alone never ranks among the optimizer's elite
        cutoff = sorted(self.verified)[self.elite - 1] if len(self.verified) >= self.elite else math.inf
        chosen = [index for index, (value, _) in enumerate(results) if value < min(cutoff, SCREEN_PENALTY)]
        requests = [(genes[index], corner, seed) for index in chosen
                    for corner, seed in [("tt", self.seeds[1])] + [(corner, self.seeds[0]) for corner in self.corners]]
        more = self._run(requests) if requests else []
        for number, index in enumerate(chosen):
            parts = [first[index]] + more[number * (1 + len(self.corners)):(number + 1) * (1 + len(self.corners))]
            if any(part is None for part in parts):
                results[index] = (SCREEN_PENALTY, {"screened": 0, "elite": 1})
            else:
                value, terms = score(genes[index], parts)
                results[index] = (value, terms | {"elite": 1})
            self.verified.append(results[index][0])
        return results
