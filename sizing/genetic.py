"""Real-coded genetic algorithm after "An Evolutionary-Algorithm-Based Tool for CMOS Voltage Regulator Design", Chapter II.4."""

import math
from typing import NamedTuple

import numpy as np

SIGNIFICANT_DIGITS = 9
ELITE_FRACTION = 0.1


class Result(NamedTuple):
    genes: dict
    cost: float
    terms: dict
    generations: int
    evaluations: int
    stop: str
    names: list
    population: np.ndarray
    costs: np.ndarray


def parse_genes(genes):
    """Check (name, low, high) triples and return (names, low, high)."""
    names = []
    low = []
    high = []
    for entry in genes:
        if len(entry) != 3:
            raise ValueError(f"gene {entry!r} must be (name, low, high)")
        name, lower, upper = entry
        if not isinstance(name, str) or not name:
            raise ValueError(f"gene name {name!r} must be a non-empty string")
        if name in names:
            raise ValueError(f"gene {name!r} is given twice")
        lower = float(lower)
        upper = float(upper)
        if not (math.isfinite(lower) and math.isfinite(upper)):
            raise ValueError(f"gene {name!r} has a non-finite bound ({lower}, {upper})")
        if not lower < upper:
            raise ValueError(f"gene {name!r} needs low < high, got ({lower}, {upper})")
        names.append(name)
        low.append(lower)
        high.append(upper)
    if not names:
        raise ValueError("no genes given")
    return names, np.array(low), np.array(high)


def round_significant(values, digits=SIGNIFICANT_DIGITS):
    """Round every element to `digits` significant digits."""
    values = np.asarray(values, dtype=float)
    magnitude = np.abs(values)
    exponent = np.floor(np.log10(np.where(magnitude > 0.0, magnitude, 1.0)))
    shift = digits - 1 - exponent

    # Divide by an exact power of ten rather than multiply by its inverse, so the
    # result is the double nearest to the decimal and prints back the same digits.
    # Powers beyond 1e22 are inexact, so such values go through text instead.
    up = np.power(10.0, np.maximum(shift, 0.0))
    down = np.power(10.0, np.maximum(-shift, 0.0))
    rounded = np.round(values * up / down) * down / up
    inexact = np.abs(shift) > 22
    if inexact.any():
        text = "%.{}e".format(digits - 1)
        rounded[inexact] = [float(text % value) for value in values[inexact]]
    return rounded


def _settle(values, low, high):
    # Round before clipping: a bound with more than nine digits would otherwise be rounded outside itself.
    return np.clip(round_significant(values), low, high)


def initial_population(rng, low, high, count):
    """Draw `count` candidates uniformly (linear scale) within the bounds."""
    values = low + rng.random((count, len(low))) * (high - low)
    return _settle(values, low, high)


def tournament(rng, costs):
    """Split the population into random pairs and return (winner indices, loser indices)."""
    costs = np.asarray(costs, dtype=float)
    order = rng.permutation(len(costs))
    pairs = order[: 2 * (len(costs) // 2)].reshape(-1, 2)
    first = pairs[:, 0]
    second = pairs[:, 1]
    first_wins = costs[first] <= costs[second]
    winners = np.where(first_wins, first, second)
    losers = np.where(first_wins, second, first)
    return winners, losers


def crossover(rng, parents, probability=0.7):
    """Cross parents two by two; each gene is the pair's mean with `probability`, else the first parent's."""
    parents = np.asarray(parents, dtype=float)
    count = len(parents) // 2
    first = parents[0 : 2 * count : 2]
    second = parents[1 : 2 * count : 2]
    averaged = rng.random(first.shape) < probability
    return np.where(averaged, 0.5 * (first + second), first)


def mutate(rng, children, low, high, rate, fraction=0.3, steepness=4.0):
    """Move each gene with probability `rate` by the interval-fraction rule, then round and clip."""
    children = np.asarray(children, dtype=float)
    shape = children.shape
    chosen = rng.random(shape) < rate
    direction = rng.uniform(-1.0, 1.0, shape)
    shrink = rng.random(shape)
    step = direction * fraction * (high - low) * 2.0 ** (-steepness * shrink)
    return _settle(np.where(chosen, children + step, children), low, high)


def elite_count(size, elite_fraction=ELITE_FRACTION):
    """Members of a population of `size` that replacement never touches."""
    return min(size, math.ceil(elite_fraction * size - 1e-9))


def replace(rng, population, costs, offspring, offspring_costs, elite_fraction=ELITE_FRACTION):
    """Put the offspring in place of members outside the elite, picking worse members more often."""
    population = np.array(population, dtype=float)
    costs = np.array(costs, dtype=float)
    order = np.argsort(costs, kind="stable")
    candidates = order[elite_count(len(costs), elite_fraction):]
    if len(offspring) > len(candidates):
        raise ValueError(f"{len(offspring)} offspring do not fit in {len(candidates)} free places")

    # The dissertation weights this roulette by cost (Section II.4.6). We weight it by rank, so
    # that infinite costs still get a finite weight and the screen penalties, orders of magnitude
    # above the rest, do not take nearly every draw. Drawing without replacement is done with
    # exponential keys (Efraimidis-Spirakis), which matches repeated roulette spins and is much
    # faster than rng.choice.
    weights = np.arange(1, len(candidates) + 1, dtype=float)
    keys = np.log(rng.random(len(candidates))) / weights
    slots = candidates[np.argsort(-keys, kind="stable")[: len(offspring)]]
    population[slots] = offspring
    costs[slots] = offspring_costs
    return population, costs


def _evaluate(evaluate, candidates):
    results = evaluate([row.copy() for row in candidates])
    results = list(results)
    if len(results) != len(candidates):
        raise ValueError(f"cost function returned {len(results)} results for {len(candidates)} candidates")

    costs = np.empty(len(candidates))
    terms = []
    for index, item in enumerate(results):
        try:
            cost, item_terms = item
            cost = float(cost)
        except (TypeError, ValueError) as error:
            raise ValueError(f"result {index} is not (cost, terms): {item!r}") from error
        if not isinstance(item_terms, dict):
            raise ValueError(f"result {index} has terms of type {type(item_terms).__name__}, not dict")
        if math.isnan(cost):
            cost = math.inf
        if cost == -math.inf:
            raise ValueError(f"result {index} has a cost of -inf")
        costs[index] = cost
        terms.append(item_terms)
    return costs, terms


def _start_row(start, names, low, high):
    unknown = sorted(set(start) - set(names))
    if unknown:
        raise ValueError(f"start point names unknown genes: {', '.join(unknown)}")
    missing = [name for name in names if name not in start]
    if missing:
        raise ValueError(f"start point lacks genes: {', '.join(missing)}")
    row = np.array([float(start[name]) for name in names])
    outside = [name for name, value, lower, upper in zip(names, row, low, high)
               if not (math.isfinite(value) and lower <= value <= upper)]
    if outside:
        raise ValueError(f"start point is outside the bounds for: {', '.join(outside)}")
    return row


def _improved(previous, best, tolerance):
    if not math.isfinite(previous):
        return math.isfinite(best)
    if previous == 0.0:
        return best < 0.0
    return (previous - best) / abs(previous) >= tolerance


def minimize(
    evaluate,
    genes,
    *,
    population=40,
    generations=1000,
    stall_generations=None,
    stall_tolerance=1e-4,
    seed=0,
    start=None,
    reached=None,
    on_generation=None,
    crossover_probability=0.7,
    mutated_genes=3.0,
    fraction=0.3,
    steepness=4.0,
    elite_fraction=ELITE_FRACTION,
):
    """Minimise a batched cost over real genes within bounds and return a Result.

    Only the population/4 offspring are evaluated after generation 0, so a population of 40
    costs 10 evaluations a generation. A generation counts as stalled when the best cost
    improves on the previous best by less than `stall_tolerance` of it.
    """
    names, low, high = parse_genes(genes)
    dimension = len(names)
    population = int(population)
    if population < 8:
        raise ValueError(f"population must be at least 8, got {population}")
    if int(generations) != generations or generations < 0:
        raise ValueError(f"generations must be a count, got {generations!r}")
    if stall_generations is not None and (int(stall_generations) != stall_generations or stall_generations < 1):
        raise ValueError(f"stall_generations must be a positive count, got {stall_generations!r}")
    if not 0.0 <= crossover_probability <= 1.0:
        raise ValueError(f"crossover_probability must lie in [0, 1], got {crossover_probability}")
    if not 0.0 <= elite_fraction < 1.0:
        raise ValueError(f"elite_fraction must lie in [0, 1), got {elite_fraction}")
    if not (math.isfinite(mutated_genes) and mutated_genes >= 0.0):
        raise ValueError(f"mutated_genes must be a non-negative number, got {mutated_genes!r}")
    rate = min(1.0, mutated_genes / dimension)
    rng = np.random.default_rng(seed)

    # Generation 0
    members = initial_population(rng, low, high, population)
    if start is not None:
        members[0] = _start_row(start, names, low, high)
    costs, terms = _evaluate(evaluate, members)
    evaluations = population
    best = int(np.argmin(costs))
    best_genes = members[best].copy()
    best_cost = float(costs[best])
    best_terms = terms[best]

    def report(generation):
        genes_named = dict(zip(names, best_genes.tolist()))
        if on_generation is not None:
            on_generation({
                "generation": generation,
                "best_cost": best_cost,
                "best_terms": best_terms,
                "best_genes": genes_named,
                "evaluations": evaluations,
            })
        return reached is not None and bool(reached(genes_named, best_cost))

    generation = 0
    stop = "generations"
    stalled = 0
    if report(0):
        stop = "reached"
    else:
        while generation < generations:
            generation += 1
            previous_cost = best_cost

            # Selection, crossover and mutation
            winners, _ = tournament(rng, costs)
            children = crossover(rng, members[winners], crossover_probability)
            children = mutate(rng, children, low, high, rate, fraction, steepness)

            child_costs, child_terms = _evaluate(evaluate, children)
            evaluations += len(children)
            members, costs = replace(rng, members, costs, children, child_costs, elite_fraction)

            champion = int(np.argmin(child_costs))
            if child_costs[champion] < best_cost:
                best_genes = children[champion].copy()
                best_cost = float(child_costs[champion])
                best_terms = child_terms[champion]

            if report(generation):
                stop = "reached"
                break
            if stall_generations is not None:
                stalled = 0 if _improved(previous_cost, best_cost, stall_tolerance) else stalled + 1
                if stalled >= stall_generations:
                    stop = "stall"
                    break

    order = np.argsort(costs, kind="stable")
    return Result(
        genes=dict(zip(names, best_genes.tolist())),
        cost=best_cost,
        terms=best_terms,
        generations=generation,
        evaluations=evaluations,
        stop=stop,
        names=names,
        population=members[order],
        costs=costs[order],
    )
