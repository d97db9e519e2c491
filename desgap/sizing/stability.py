import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from desgap import loop
from desgap.sizing.core import SizingError

# the schematic's aim, 15 degrees above the row's 45 for extraction
PHASE_MARGIN_TARGET = 60.0
STEP_PF = 1.0
MAXIMUM_PF = 80.0
# The vref load hangs on MC outside the loop, so the probe at 10 pF stands for both loads of the row.
LOAD = "10p"
# The search probes only the cases of least margin at its start, and the choice is then checked at
# every case, because one probe of each of the 24 cases takes about 3 minutes on 3 cores.
SEARCH_CASES = 4


def phase_margins(text, corners, temps, folder, nodeset_file=None, jobs=None, cases=None):
    """The probe's margins at every corner and temperature, or at `cases` alone, as {(corner, temp): loop.Margins}."""
    folder = Path(folder)
    cases = cases or [(name, temp) for name in corners for temp in temps]

    def one(case):
        name, temp = case
        where = folder / f"{name}_{temp:g}"
        header = loop.write_header(corners[name], temp, LOAD, where / "header.spice")
        found, _, _, _ = loop.probe(text, header, where, nodeset_file=nodeset_file)
        return case, found

    with ThreadPoolExecutor(max_workers=max(1, jobs or 1)) as pool:
        return dict(pool.map(one, cases))


def least_cases(margins, count=SEARCH_CASES):
    """The `count` cases of least margin, least first."""
    return sorted(margins, key=lambda c: (margins[c].pm_deg, c))[:count]


def worst(margins):
    """The least phase margin and where it was found; equal margins go to the first case named."""
    if not margins:
        raise SizingError("no phase margins to judge")
    case = min(margins, key=lambda c: margins[c].pm_deg)
    return margins[case].pm_deg, case


def size_compensation(measure, start_pf, target=PHASE_MARGIN_TARGET, step=STEP_PF, maximum=MAXIMUM_PF):
    """The least capacitor on the grid of `step` whose worst phase margin reaches `target`.

    `measure(pf)` returns the worst margin in degrees. The margin grows with the capacitor, so the
    search doubles from `start_pf` until the target is met, then halves the bracket down to one step.
    Returns the capacitor and every (pf, margin) measured, in order.
    """
    if not (start_pf > 0 and step > 0 and maximum >= start_pf):
        raise SizingError(f"a capacitor search from {start_pf} pF in steps of {step} pF up to {maximum} pF")
    history = []
    seen = {}

    def margin(pf):
        if pf not in seen:
            seen[pf] = measure(pf)
            if not math.isfinite(seen[pf]):
                raise SizingError(f"the phase margin at {pf:g} pF is not a number")
            history.append((pf, seen[pf]))
        return seen[pf]

    def grid(pf):
        return max(step, round(pf / step) * step)

    low = high = None
    first = grid(start_pf)
    if margin(first) >= target:
        high = first
        while low is None:
            lower = grid(high / 2)
            if lower >= high:
                return high, history
            if margin(lower) >= target:
                high = lower
            else:
                low = lower
    else:
        low = first
        while high is None:
            if low >= maximum:
                raise SizingError(f"{maximum:g} pF gives {seen[low]:.1f} degrees, below the {target:g} aimed at")
            higher = min(grid(low * 2), maximum)
            if margin(higher) >= target:
                high = higher
            else:
                low = higher
    while high - low > step * 1.5:
        middle = grid((low + high) / 2)
        if margin(middle) >= target:
            high = middle
        else:
            low = middle
    return high, history
