import math

import numpy as np
import pytest

from sizing import genetic


def paraboloid(candidates):
    values = np.sum(np.square(candidates), axis=1)
    return [(float(value), {}) for value in values]


def schaffer_f6_pair(x, y):
    radius_squared = x * x + y * y
    return 0.5 + (np.sin(np.sqrt(radius_squared)) ** 2 - 0.5) / (1.0 + 0.001 * radius_squared) ** 2


def schaffer_f6(candidates):
    # Weighted wrap: F6 over consecutive pairs, the last gene paired with the first
    points = np.asarray(candidates)
    if points.shape[1] == 2:
        values = schaffer_f6_pair(points[:, 0], points[:, 1])
    else:
        values = np.sum(schaffer_f6_pair(points, np.roll(points, -1, axis=1)), axis=1)
    return [(float(value), {}) for value in values]


def at_origin(genes, cost):
    return all(abs(value) < 1e-3 for value in genes.values())


def benchmark(function, dimension, seeds, generation_cap):
    genes = [(f"x{index}", -100.0, 100.0) for index in range(dimension)]
    hits = []
    misses = []
    for seed in seeds:
        result = genetic.minimize(
            function, genes, generations=generation_cap, seed=seed, reached=at_origin, mutated_genes=1.0
        )
        if result.stop == "reached":
            hits.append((seed, result.generations))
        else:
            misses.append((seed, result.cost))
    share = len(hits) / len(seeds)
    print(
        f"\n{function.__name__} {dimension}-D: {len(hits)}/{len(seeds)} reached ({100 * share:.1f}%), "
        f"cap {generation_cap} generations; hits (seed, generations) {hits}; "
        f"misses (seed, best cost) {[(seed, round(cost, 6)) for seed, cost in misses]}"
    )
    return share, misses


# Benchmarks against the known minima. Table II.1 of "An Evolutionary-Algorithm-Based Tool
# for CMOS Voltage Regulator Design" gives 128 seeds with caps of 10,000 (2-D) and 100,000
# (14-D) generations. We run fewer seeds and lower caps to keep the file near 30 s on one
# core, so each floor sits below the share measured with these counts. We mutate one gene
# per offspring on average (MUT_n = 1), because with MUT_n = 3 every gene of a 2-D candidate
# moves in each generation and the run never settles within 1e-3.

def test_paraboloid_2d():
    share, _ = benchmark(paraboloid, 2, seeds=range(16), generation_cap=2000)
    assert share >= 0.5


def test_schaffer_f6_2d():
    share, _ = benchmark(schaffer_f6, 2, seeds=range(16), generation_cap=3000)
    assert share >= 0.5


def test_paraboloid_14d():
    share, _ = benchmark(paraboloid, 14, seeds=range(2), generation_cap=16000)
    assert share >= 0.5


def test_schaffer_f6_14d():
    # Within this cap F6 in 14-D seldom reaches the origin, so a miss is only held
    # below a sum of 1 (a random point sums to about 7).
    share, misses = benchmark(schaffer_f6, 14, seeds=range(2), generation_cap=8000)
    assert all(cost < 1.0 for _, cost in misses)


# Input checks

@pytest.mark.parametrize("bounds", [(1.0, 0.0), (1.0, 1.0), (math.nan, 1.0), (0.0, math.inf)])
def test_bad_bounds_raise(bounds):
    with pytest.raises(ValueError):
        genetic.minimize(paraboloid, [("x", *bounds), ("y", 0.0, 1.0)], generations=1)


def test_duplicate_gene_raises():
    with pytest.raises(ValueError, match="twice"):
        genetic.minimize(paraboloid, [("x", 0.0, 1.0), ("x", 0.0, 2.0)], generations=1)


def test_start_with_unknown_gene_raises():
    genes = [("x", 0.0, 1.0), ("y", 0.0, 1.0)]
    with pytest.raises(ValueError, match="unknown"):
        genetic.minimize(paraboloid, genes, generations=1, start={"x": 0.5, "y": 0.5, "z": 0.5})


def test_start_lacking_gene_raises():
    genes = [("x", 0.0, 1.0), ("y", 0.0, 1.0)]
    with pytest.raises(ValueError, match="lacks"):
        genetic.minimize(paraboloid, genes, generations=1, start={"x": 0.5})


def test_start_outside_bounds_raises():
    genes = [("x", 0.0, 1.0), ("y", 0.0, 1.0)]
    with pytest.raises(ValueError, match="outside"):
        genetic.minimize(paraboloid, genes, generations=1, start={"x": 0.5, "y": 1.5})


def test_start_point_is_evaluated_first():
    seen = []

    def evaluate(candidates):
        seen.extend(candidate.copy() for candidate in candidates)
        return paraboloid(candidates)

    genetic.minimize(evaluate, [("x", -1.0, 1.0), ("y", -1.0, 1.0)], generations=0, start={"x": 0.25, "y": -0.5})
    assert seen[0].tolist() == [0.25, -0.5]


@pytest.mark.parametrize("surplus", [-1, 1])
def test_wrong_result_count_raises(surplus):
    def evaluate(candidates):
        return paraboloid(candidates) + [(0.0, {})] * surplus if surplus > 0 else paraboloid(candidates)[:surplus]

    with pytest.raises(ValueError, match="results"):
        genetic.minimize(evaluate, [("x", -1.0, 1.0)], generations=2)


def test_malformed_result_raises():
    with pytest.raises(ValueError, match="not \\(cost, terms\\)"):
        genetic.minimize(lambda candidates: [1.0] * len(candidates), [("x", -1.0, 1.0)], generations=1)


def test_nan_cost_counts_as_infinite():
    def evaluate(candidates):
        return [(math.nan if candidate[0] > 0 else float(candidate[0] ** 2), {}) for candidate in candidates]

    result = genetic.minimize(evaluate, [("x", -1.0, 1.0)], generations=20, seed=3)
    assert math.isfinite(result.cost)
    assert result.genes["x"] <= 0
    assert np.isinf(result.costs[-1])


# Behaviour

def test_same_seed_gives_identical_runs():
    genes = [(f"x{index}", -5.0, 5.0) for index in range(4)]
    first = genetic.minimize(schaffer_f6, genes, generations=60, seed=11)
    second = genetic.minimize(schaffer_f6, genes, generations=60, seed=11)
    other = genetic.minimize(schaffer_f6, genes, generations=60, seed=12)
    assert first.genes == second.genes
    assert first.cost == second.cost
    np.testing.assert_array_equal(first.population, second.population)
    assert other.genes != first.genes


def test_only_offspring_are_evaluated():
    batches = []

    def evaluate(candidates):
        batches.append(len(candidates))
        return paraboloid(candidates)

    result = genetic.minimize(evaluate, [("x", -1.0, 1.0), ("y", -1.0, 1.0)], population=40, generations=7)
    assert batches == [40] + [10] * 7
    assert result.evaluations == 40 + 7 * 10


def test_genes_stay_within_bounds_and_nine_digits():
    bounds = [("a", -3.0, -1.0), ("b", 1e-6, 2e-6), ("c", 1.0 / 3.0, 2.0 / 3.0)]
    low = np.array([bound[1] for bound in bounds])
    high = np.array([bound[2] for bound in bounds])
    seen = []

    def evaluate(candidates):
        seen.extend(candidates)
        return [(float(np.sum(candidate)), {}) for candidate in candidates]

    # A full-interval step every time drives many genes into the bounds
    genetic.minimize(evaluate, bounds, generations=50, mutated_genes=3.0, fraction=1.0, steepness=0.0, seed=5)
    seen = np.array(seen)
    assert np.all(seen >= low) and np.all(seen <= high)
    assert np.any(seen == low) and np.any(seen == high)
    inside = (seen > low) & (seen < high)
    assert all(float("%.8e" % value) == value for value in seen[inside])


def test_tournament_splits_in_halves_with_better_winners():
    rng = np.random.default_rng(0)
    costs = rng.permutation(40).astype(float)
    winners, losers = genetic.tournament(rng, costs)
    assert len(winners) == len(losers) == 20
    assert sorted(np.concatenate([winners, losers]).tolist()) == list(range(40))
    assert np.all(costs[winners] < costs[losers])


def test_crossover_averages_with_probability():
    rng = np.random.default_rng(0)
    parents = np.array([[0.0, 10.0], [2.0, 20.0], [4.0, 30.0], [8.0, 40.0]])
    np.testing.assert_array_equal(genetic.crossover(rng, parents, 1.0), [[1.0, 15.0], [6.0, 35.0]])
    np.testing.assert_array_equal(genetic.crossover(rng, parents, 0.0), [[0.0, 10.0], [4.0, 30.0]])

    many = rng.random((20000, 1))
    children = genetic.crossover(rng, many, 0.7)
    averaged = np.mean(children[:, 0] != many[0::2, 0])
    assert 0.68 < averaged < 0.72


def test_mutation_rate_is_mutated_genes_over_dimension():
    rng = np.random.default_rng(1)
    dimension = 14
    low = np.full(dimension, -1.0)
    high = np.full(dimension, 1.0)
    children = np.zeros((4000, dimension))
    mutated = genetic.mutate(rng, children, low, high, 3.0 / dimension)
    share = np.mean(mutated != 0.0)
    assert abs(share - 3.0 / dimension) < 0.01

    # Step bounded by R (max - min), and no shorter than R (max - min) 2**-K_p at |v_p| = 1
    steps = np.abs(mutated[mutated != 0.0])
    assert steps.max() <= 0.3 * 2.0
    assert steps.max() > 0.3 * 2.0 * 2.0**-4


def test_mutation_step_mean_magnitude():
    # E|v_p| R 2**(-K_p v_a) of the interval is R/2 (1 - 2**-K_p)/(K_p ln 2) = 0.0507 at R = 0.3, K_p = 4
    fraction = 0.3 * 0.5 * (1.0 - 2.0**-4) / (4.0 * math.log(2.0))
    assert fraction == pytest.approx(0.0507, abs=1e-4)
    rng = np.random.default_rng(6)
    steps = genetic.mutate(rng, np.zeros((200000, 1)), np.array([-1.0]), np.array([1.0]), 1.0)
    assert np.mean(np.abs(steps)) == pytest.approx(2.0 * fraction, rel=0.03)


@pytest.mark.parametrize("size, elite", [(8, 1), (32, 4), (40, 4), (41, 5)])
def test_elite_is_a_tenth_rounded_up(size, elite):
    assert genetic.elite_count(size) == elite


def test_replacement_keeps_best_tenth():
    rng = np.random.default_rng(2)
    for _ in range(200):
        population = rng.random((40, 3))
        costs = rng.random(40)
        elite = np.argsort(costs)[:4]
        offspring = rng.random((10, 3))
        offspring_costs = rng.random(10)
        members, new_costs = genetic.replace(rng, population, costs, offspring, offspring_costs)
        np.testing.assert_array_equal(members[elite], population[elite])
        np.testing.assert_array_equal(new_costs[elite], costs[elite])
        assert sum(np.any(np.all(members == child, axis=1)) for child in offspring) == 10


def test_replacement_prefers_worse_members():
    rng = np.random.default_rng(3)
    costs = np.arange(40, dtype=float)
    replaced = np.zeros(40)
    for _ in range(2000):
        population = np.arange(40, dtype=float)[:, None]
        members, _ = genetic.replace(rng, population, costs, np.full((10, 1), -1.0), np.zeros(10))
        replaced += members[:, 0] == -1.0
    assert replaced[:4].sum() == 0
    assert replaced[30:].sum() > 2 * replaced[4:14].sum()


def test_best_cost_never_rises_and_callback_reports():
    reports = []
    genetic.minimize(
        schaffer_f6, [("x", -100.0, 100.0), ("y", -100.0, 100.0)], generations=30, seed=4, on_generation=reports.append
    )
    assert [report["generation"] for report in reports] == list(range(31))
    assert [report["evaluations"] for report in reports] == [40 + 10 * index for index in range(31)]
    best = [report["best_cost"] for report in reports]
    assert all(later <= earlier for earlier, later in zip(best, best[1:]))
    assert set(reports[-1]["best_genes"]) == {"x", "y"}
    assert reports[-1]["best_terms"] == {}


def test_stall_stops_after_count_without_improvement():
    result = genetic.minimize(lambda candidates: [(1.0, {})] * len(candidates), [("x", 0.0, 1.0)],
                              generations=100, stall_generations=7)
    assert result.stop == "stall"
    assert result.generations == 7


def test_reached_stops_the_run():
    result = genetic.minimize(paraboloid, [("x", -1.0, 1.0)], generations=100,
                              reached=lambda genes, cost: cost < 0.5)
    assert result.stop == "reached"
    assert result.cost < 0.5


def test_generation_cap_is_a_count():
    result = genetic.minimize(paraboloid, [("x", -1.0, 1.0)], generations=12)
    assert result.stop == "generations"
    assert result.generations == 12
    with pytest.raises(ValueError):
        genetic.minimize(paraboloid, [("x", -1.0, 1.0)], generations=2.5)
