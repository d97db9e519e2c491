import math

from desgap import benches, carry
from desgap.nodeset import COMMITTED as COMMITTED_NODESET
from desgap.spice import SpiceError

GOLDEN = (math.sqrt(5) - 1) / 2
# signoff numbers its mismatch samples from seed 1, so the sizing draws its own far above them,
# and the samples that the row checks are never the ones the design was chosen on
FIRST_SEED = 100001


class SizingError(RuntimeError):
    pass


def dc_figures(simulator, netlist, corners, tag, seed=None, nodeset=None):
    """The dc bench at each corner: {corner name: figures}."""
    decks = {f"{tag}_{name}": benches.deck("dc", netlist, corner, seed=seed, nodeset=nodeset)
             for name, corner in corners.items()}
    results = simulator.run_all(decks)
    return {name: results[f"{tag}_{name}"].values for name in corners}


def bench_figures(simulator, bench, netlist, corners, conditions, tag, nodeset=None):
    """One bench at each corner and each condition of a row: {(corner name, condition items): figures}."""
    cases = {}
    for name, corner in corners.items():
        for condition in conditions:
            label = "_".join(f"{k}{v}" for k, v in condition.items())
            cases[(name, tuple(condition.items()))] = (f"{tag}_{name}_{label}".replace("-", "m"), corner, condition)
    decks = {run: benches.deck(bench, netlist, corner, nodeset=nodeset, **condition)
             for run, corner, condition in cases.values()}
    results = carry.run_all(simulator, decks, nodeset or COMMITTED_NODESET)
    return {case: results[run].figures for case, (run, _, _) in cases.items()}


def least(values, key):
    """The smallest value printed under `key` and its case; equal values go to the first case in sorted order."""
    if not values:
        raise SizingError("no figures to pick the least of")
    for case, found in values.items():
        if key not in found:
            raise SizingError(f"{case} printed no {key}")
    case = min(sorted(values), key=lambda c: values[c][key])
    return values[case][key], case


def worst(values, key="tc_ppm"):
    """The largest value printed under `key` and the corner or sample that gave it."""
    if not values:
        raise SizingError("no figures to pick the worst of")
    for name, found in values.items():
        if not found.get(key):
            raise SizingError(f"{name} printed no {key}")
    name = max(sorted(values), key=lambda n: max(values[n][key]))
    return max(values[name][key]), name


def minimise(objective, low, high, evaluations):
    """Golden-section search of a one-dimensional objective, bounded by a count of evaluations.

    The objective of interest (the worst box TC over the corners against R2/R1) is a V with
    a rounded bottom, so a bracketing search that never leaves [low, high] is enough.
    Returns the best point seen and every evaluation in order.
    """
    if not low < high:
        raise SizingError(f"empty search interval [{low}, {high}]")
    if evaluations < 3:
        raise SizingError("a golden-section search needs at least 3 evaluations")
    seen = []

    def value(x):
        y = objective(x)
        if not isinstance(y, (int, float)) or not math.isfinite(y):
            raise SizingError(f"the objective gave {y!r} at {x}")
        seen.append((x, y))
        return y

    a, b = low, high
    c, d = b - GOLDEN * (b - a), a + GOLDEN * (b - a)
    fc, fd = value(c), value(d)
    while len(seen) < evaluations:
        if fc <= fd:
            b, d, fd = d, c, fc
            c = b - GOLDEN * (b - a)
            fc = value(c)
        else:
            a, c, fc = c, d, fd
            d = a + GOLDEN * (b - a)
            fd = value(d)
    best = min(seen, key=lambda point: (point[1], point[0]))
    return best, seen


def minimise_points(objective, points, evaluations):
    """Golden-section search over a sorted list of points, such as the ratios that whole units can draw.

    Each point is evaluated once at most, and at most `evaluations` of them. Returns the best
    point, its value, and every evaluation in order.
    """
    points = sorted(set(points))
    if not points:
        raise SizingError("no points to search")
    if evaluations < 1:
        raise SizingError("the search needs at least one evaluation")
    seen = {}

    def value(i):
        if i not in seen:
            if len(seen) >= evaluations:
                return None
            y = objective(points[i])
            if not isinstance(y, (int, float)) or not math.isfinite(y):
                raise SizingError(f"the objective gave {y!r} at {points[i]}")
            seen[i] = y
        return seen[i]

    a, b = 0, len(points) - 1
    while b - a > 2:
        c = b - round(GOLDEN * (b - a))
        d = a + round(GOLDEN * (b - a))
        if c == d:
            d = c + 1
        fc, fd = value(c), value(d)
        if fc is None or fd is None:
            break
        if fc <= fd:
            b = d
        else:
            a = c
    for i in range(a, b + 1):
        if value(i) is None:
            break
    best = min(seen, key=lambda i: (seen[i], points[i]))
    return points[best], seen[best], [(points[i], y) for i, y in seen.items()]


def monte_carlo(simulator, netlist, corner, samples, tag, nodeset=None):
    """The dc bench on `samples` fixed-seed mismatch samples at one corner: {seed: figures}."""
    seeds = range(FIRST_SEED, FIRST_SEED + samples)
    decks = {f"{tag}_{seed}": benches.deck("dc", netlist, corner, seed=seed, nodeset=nodeset) for seed in seeds}
    try:
        results = simulator.run_all(decks)
    except SpiceError as error:
        raise SizingError(f"a mismatch sample failed: {error}") from None
    return {seed: results[f"{tag}_{seed}"].values for seed in seeds}
