"""From a sizing deck's output to the candidate's cost."""

import gzip
import math
from pathlib import Path

import numpy as np
import pytest

from sizing import circuit, evaluate, measure, runner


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


# Deck output to cost, on the stored outputs of one real deck (tt, seed 1, two copies)

CASE = Path(__file__).parent / "cases" / "deck_tt_batch2"
GENES = {"pair_w": 1.92, "pair_l": 6.59, "load_w": 5.57, "load_l": 2.64, "bias_w": 1.94, "bias_l": 2.28,
         "mirror_w": 1.56, "mirror_l": 4.07, "pass_w": 144.32, "res_l": 100.47, "rz_l": 39.06,
         "tail_ratio": 12, "bleed_ratio": 7, "cm_side": 38.38}

# printed by the deck, as its log holds them
VNOM = [0.9966334, 0.9995296]
IQ = [3.08983e-07, 4.038092e-07]
LINES = [[0.9978545, 1.000692], [0.9945177, 0.9975108], [0.9981673, 1.000994], [0.9949331, 0.9979014]]
MARGIN_V = [0.232035, 0.2435567]
PSRR_DB = [-37.69624, -39.98067]


@pytest.fixture
def case(tmp_path):
    """The stored deck outputs, unpacked into a run folder, and the deck's figures."""
    for path in CASE.glob("*.gz"):
        (tmp_path / path.stem).write_bytes(gzip.decompress(path.read_bytes()))
    return tmp_path, runner.parse_figures((CASE / runner.LOG_NAME).read_text())


def columns(folder, name):
    with open(folder / name) as stream:
        next(stream)
        return np.array([[float(word) for word in line.split()] for line in stream if line.strip()])


def margin_by_hand(frequency, gain):
    magnitude = np.abs(gain)
    index = int(np.argmax(magnitude < 1.0))
    phase = np.degrees(np.unwrap(np.angle(gain[: index + 1])))
    share = math.log(magnitude[index - 1]) / (math.log(magnitude[index - 1]) - math.log(magnitude[index]))
    return 180.0 + phase[index - 1] + share * (phase[index] - phase[index - 1])


def spread(pair):
    # mean plus three sample deviations of two values
    return (pair[0] + pair[1]) / 2 + 3 * abs(pair[0] - pair[1]) / math.sqrt(2)


def test_case_figures_are_the_printed_ones(case):
    _, figures = case
    assert [figures[f"vnom{k}"][0] for k in range(2)] == VNOM
    assert [figures[f"iq{k}"][0] for k in range(2)] == IQ
    assert [[figures[f"line{j}_{k}"][0] for k in range(2)] for j in range(4)] == LINES
    assert [figures[f"margin{k}"][0] for k in range(2)] == MARGIN_V
    assert [figures[f"psrr{k}"][0] for k in range(2)] == PSRR_DB


def test_deck_figures_of_a_real_deck(case):
    folder, figures = case
    part = evaluate.deck_figures(folder, figures, 2)
    points = np.vstack([LINES, [VNOM]])

    np.testing.assert_allclose(part["quiescent"], IQ, rtol=1e-12)
    np.testing.assert_allclose(part["error"], np.max(np.abs(points - 1.0), axis=0), rtol=1e-9)
    np.testing.assert_allclose(part["error"], [5.4823e-3, 2.4892e-3], rtol=1e-6)
    np.testing.assert_allclose(part["dropout"], [3.6496e-3, 3.4832e-3], rtol=1e-6)
    np.testing.assert_allclose(part["margin_mv"], np.array(MARGIN_V) * 1e3, rtol=1e-12)
    np.testing.assert_allclose(part["rejection_db"], [37.69624, 39.98067], rtol=1e-12)

    # loop gain by double injection, worked here from the raw columns
    voltage = columns(folder, "loop_voltage.txt")
    current = columns(folder, "loop_current.txt")
    for k in range(2):
        v_out, v_feedback = (voltage[:, 1 + 4 * k + 2 * j] + 1j * voltage[:, 2 + 4 * k + 2 * j] for j in range(2))
        i_out, i_feedback = (current[:, 1 + 4 * k + 2 * j] + 1j * current[:, 2 + 4 * k + 2 * j] for j in range(2))
        tv, ti = -v_out / v_feedback, i_out / i_feedback
        gain = (tv * ti - 1) / (tv + ti + 2)
        assert part["phase_margin"][k] == pytest.approx(margin_by_hand(voltage[:, 0], gain), abs=1e-6)
    np.testing.assert_allclose(part["phase_margin"], [56.94, 54.17], atol=0.01)

    # load step from 20 us
    step = columns(folder, "step.txt")
    for k in range(2):
        after = step[step[:, 0] >= 20e-6, 1 + k]
        assert part["undershoot"][k] == pytest.approx(np.interp(20e-6, step[:, 0], step[:, 1 + k]) - after.min(), rel=1e-9)
    np.testing.assert_allclose(part["undershoot"], [0.039733, 0.033001], rtol=1e-4)


def test_cost_of_a_real_deck(case):
    folder, figures = case
    value, terms = evaluate.score(GENES, [evaluate.deck_figures(folder, figures, 2)])

    error = spread([5.4823e-3, 2.4892e-3])
    dropout = spread([3.6496e-3, 3.4832e-3])
    undershoot = spread([0.039733469, 0.033000659])
    quiescent = (IQ[0] + IQ[1]) / 2
    assert terms["vout_error_v"] == pytest.approx(error, rel=1e-6)
    assert terms["dropout_v"] == pytest.approx(dropout, rel=1e-6)
    assert terms["undershoot_v"] == pytest.approx(undershoot, rel=1e-6)
    assert terms["quiescent_a"] == pytest.approx(quiescent, rel=1e-12)
    assert terms["phase_margin_deg"] == pytest.approx(54.17, abs=0.01)
    assert terms["supply_rejection_db"] == pytest.approx(37.69624, rel=1e-12)
    assert terms["gate_margin_mv"] == pytest.approx(232.035, rel=1e-9)

    # every floor is met, so the cost is the bare product
    total_capacitance = 50e-12 + 2e-15 * 38.38**2
    fom = total_capacitance * undershoot * quiescent / 4e-6**2
    # gate areas are checked against the netlist with the decks
    areas = circuit.gate_areas(GENES)
    # 539.3904 um2 of sized devices over the 0.42 um2 start-up pull-down was 1284.2629; the boost's
    # fixed devices add 94.0812 um2 and its mirror units set the smallest gate, 0.21 um2
    assert sum(areas) / min(areas) == pytest.approx((1284.2629 * 0.42 + 94.0812) / 0.21, rel=1e-7)
    expected = math.sqrt(sum(areas) / min(areas)) * ((1 + dropout) * (1 + error)) ** 2 * fom
    assert [terms[name] for name in ("phase_penalty", "supply_penalty", "margin_penalty", "window_penalty")] == [1.0] * 4
    assert value == pytest.approx(expected, rel=1e-5)
    # 2.20230e-6 before the boost, times the square root of the area ratio's growth
    assert value == pytest.approx(2.20230e-6 * math.sqrt(3016.5315 / 1284.2629), rel=1e-5)


def test_flipped_quiescent_sign_raises(case):
    folder, figures = case
    figures = figures | {f"iq{k}": [-figures[f"iq{k}"][0]] for k in range(2)}
    with pytest.raises(ValueError, match="quiescent"):
        evaluate.score(GENES, [evaluate.deck_figures(folder, figures, 2)])


def test_zero_undershoot_raises(case):
    folder, figures = case
    step = columns(folder, "step.txt")
    step[:, 1:] = 1.0
    np.savetxt(folder / "step.txt", step, header="time v(out0) v(out1)", comments="")
    with pytest.raises(ValueError, match="output_deviation"):
        evaluate.score(GENES, [evaluate.deck_figures(folder, figures, 2)])


def write_loop(folder, frequency, loops):
    """Loop tables as the deck writes them, one (v_out, v_feedback, i_out, i_feedback) per copy."""
    def table(pairs):
        rows = [frequency]
        for values in pairs:
            rows += [np.real(values), np.imag(values)]
        return np.column_stack(rows)

    voltage = table([values for v_out, v_feedback, _, _ in loops for values in (v_out, v_feedback)])
    current = table([values for _, _, i_out, i_feedback in loops for values in (i_out, i_feedback)])
    np.savetxt(folder / "loop_voltage.txt", voltage, header="frequency", comments="")
    np.savetxt(folder / "loop_current.txt", current, header="frequency", comments="")


def two_pole_loop(frequency, dc_gain):
    s = 2j * np.pi * frequency
    gain = dc_gain / (1 + s / (2 * np.pi * 1e2)) / (1 + s / (2 * np.pi * 2e5))
    return loop(gain, 1e6 * np.ones_like(s), 3e5 * np.ones_like(s))


def test_copy_without_unity_crossing_scores_minus_90(case):
    folder, figures = case
    frequency = np.logspace(2, 7, 101)
    good, flat = two_pole_loop(frequency, 1e3), two_pole_loop(frequency, 0.5)
    margin = measure.phase_margin(frequency, good[4])[0]
    assert 40.0 < margin < 80.0
    for order, expected in (((good, flat), [margin, -90.0]), ((flat, good), [-90.0, margin])):
        write_loop(folder, frequency, [values[:4] for values in order])
        part = evaluate.deck_figures(folder, figures, 2)
        np.testing.assert_allclose(part["phase_margin"], expected, atol=1e-6)


def test_negative_loop_gain_in_a_screened_copy_raises(case):
    folder, figures = case
    frequency = np.logspace(2, 7, 101)
    write_loop(folder, frequency, [two_pole_loop(frequency, 1e3)[:4], two_pole_loop(frequency, -1e3)[:4]])
    with pytest.raises(ValueError, match="sign"):
        evaluate.deck_figures(folder, figures, 2)


def test_screened_out_deck_gives_none(case):
    folder, figures = case
    assert evaluate.deck_figures(folder, figures | {"screened": [0.0]}, 2) is None


@pytest.mark.parametrize("name", ["loop_voltage.txt", "loop_current.txt", "step.txt"])
def test_missing_or_garbled_table_fails(case, name):
    folder, figures = case
    text = (folder / name).read_text().splitlines()
    (folder / name).write_text("\n".join(text[:5] + [text[5].replace("e-", "x-", 1)] + text[6:]) + "\n")
    with pytest.raises(evaluate.OutputError):
        evaluate.deck_figures(folder, figures, 2)
    (folder / name).write_text("\n".join(text[:2]) + "\n")
    with pytest.raises(evaluate.OutputError):
        evaluate.deck_figures(folder, figures, 2)
    (folder / name).unlink()
    with pytest.raises(evaluate.OutputError, match="missing"):
        evaluate.deck_figures(folder, figures, 2)


@pytest.mark.parametrize("name", ["vnom1", "iq0", "line2_1", "margin0", "psrr1", "screened"])
def test_missing_or_garbled_figure_fails(case, name):
    folder, figures = case
    with pytest.raises(evaluate.OutputError, match=name):
        evaluate.deck_figures(folder, {key: value for key, value in figures.items() if key != name}, 2)
    with pytest.raises(evaluate.OutputError, match=name):
        evaluate.deck_figures(folder, figures | {name: [math.nan]}, 2)
    with pytest.raises(evaluate.OutputError, match=name):
        evaluate.deck_figures(folder, figures | {name: [1.0, 1.0]}, 2)


# Worst over the decks of one candidate

def deck_part(**values):
    base = {"nominal": [1.0, 1.0], "quiescent": [1e-6, 1e-6], "error": [0.01, 0.01], "dropout": [0.01, 0.01],
            "margin_mv": [100.0, 100.0], "rejection_db": [40.0, 40.0], "phase_margin": [60.0, 60.0],
            "undershoot": [0.05, 0.05]}
    return {key: np.array(value, dtype=float) for key, value in (base | values).items()}


def test_summary_takes_the_worst_deck_in_either_order():
    wide = deck_part(error=[0.004, 0.006], dropout=[0.002, 0.010], undershoot=[0.03, 0.05], phase_margin=[55.0, 62.0],
                rejection_db=[35.0, 41.0], margin_mv=[80.0, 120.0], quiescent=[1e-6, 3e-6])
    narrow = deck_part(error=[0.008, 0.008], dropout=[0.009, 0.009], undershoot=[0.09, 0.09], phase_margin=[48.0, 70.0],
                  rejection_db=[44.0, 33.0], margin_mv=[60.0, 200.0], quiescent=[5e-6, 5e-6])
    for parts, quiescent in (([wide, narrow], 2e-6), ([narrow, wide], 5e-6)):
        summary = evaluate._summary(parts)
        assert summary["vout_error_v"] == pytest.approx(0.005 + 3 * 0.002 / math.sqrt(2))
        assert summary["dropout_v"] == pytest.approx(0.006 + 3 * 0.008 / math.sqrt(2))
        assert summary["undershoot_v"] == pytest.approx(0.09)
        assert summary["phase_margin_deg"] == 48.0
        assert summary["supply_rejection_db"] == 33.0
        assert summary["gate_margin_mv"] == 60.0
        # I_Q is the first tt batch's
        assert summary["quiescent_a"] == pytest.approx(quiescent)


# Elite rule, with the runner replaced by figures made from one gene

RES_L = [name for name, *_ in circuit.GENES].index("res_l")


def stub(evaluator, screened=()):
    calls = []

    def run(requests):
        calls.append([(genes["res_l"], corner, seed) for genes, corner, seed in requests])
        return [None if genes["res_l"] in screened else deck_part(quiescent=[genes["res_l"] * 1e-8] * 2)
                for genes, _, _ in requests]

    evaluator._run = run
    return calls


def rows(values):
    return [np.array([value if index == RES_L else circuit.START[name] for index, (name, *_) in enumerate(circuit.GENES)])
            for value in values]


def test_elite_rule_checks_every_candidate_that_would_enter_the_elite(tmp_path):
    evaluator = evaluate.Evaluator(tmp_path, elite=4, batch=2)
    calls = stub(evaluator)

    # until the elite is full, every candidate goes to the corners
    first = evaluator(rows([90.0, 50.0, 70.0, 60.0, 100.0, 80.0]))
    assert calls[0] == [(value, "tt", 1) for value in [90.0, 50.0, 70.0, 60.0, 100.0, 80.0]]
    assert calls[1] == [(value, corner, seed) for value in [90.0, 50.0, 70.0, 60.0, 100.0, 80.0]
                        for corner, seed in [("tt", 2), ("ss_cold", 1), ("ff_hot", 1)]]
    assert all(terms["elite"] == 1 for _, terms in first)

    # then only those that beat the fourth best checked cost
    second = evaluator(rows([85.0, 55.0, 110.0, 75.0, 79.0]))
    assert [value for value, _, _ in calls[3]] == [55.0] * 3 + [75.0] * 3 + [79.0] * 3
    assert [terms.get("elite", 0) for _, terms in second] == [0, 1, 0, 1, 1]
    costs = np.array([value for value, _ in first + second])
    np.testing.assert_allclose(costs / [90, 50, 70, 60, 100, 80, 85, 55, 110, 75, 79], costs[0] / 90, rtol=1e-12)


def test_elite_count_is_the_optimizer_s(tmp_path):
    evaluator = evaluate.Evaluator(tmp_path, elite=2, batch=2)
    calls = stub(evaluator)
    evaluator(rows([90.0, 50.0, 70.0, 60.0]))
    evaluator(rows([85.0, 55.0, 65.0, 40.0]))
    assert [value for value, _, _ in calls[3]] == [55.0] * 3 + [40.0] * 3


def test_screened_elite_gets_the_penalty(tmp_path):
    evaluator = evaluate.Evaluator(tmp_path, elite=4, batch=2)
    calls = stub(evaluator, screened={70.0})
    results = evaluator(rows([90.0, 70.0]))
    assert results[1] == (evaluate.SCREEN_PENALTY * 2, {"screened": 0})
    assert [value for value, _, _ in calls[1]] == [90.0] * 3
    assert results[0][1]["elite"] == 1
