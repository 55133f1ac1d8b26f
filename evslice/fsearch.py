# ----------------------------------------------------------------------------
# fsearch.py: bisection of dividing frequencies over transient runs
# ----------------------------------------------------------------------------

import math


class SearchError(RuntimeError):
    pass


def divides(edges, cycles):
    """Whether an output that rose edges times over cycles input periods divided by two."""
    if not isinstance(edges, (int, float)) or isinstance(edges, bool) or not math.isfinite(edges):
        raise SearchError(f"the count of output edges {edges!r} is not a number")
    if edges < 0 or edges != int(edges):
        raise SearchError(f"the count of output edges {edges!r} is not a whole count")
    if cycles % 2:
        raise SearchError(f"{cycles} input cycles do not hold a whole number of output periods")
    return int(edges) == cycles // 2


def search(batch, names, low, high, steps, want="highest"):
    """{name: frequency}: the highest (or lowest) frequency at which each divider divides.

    batch({name: frequency}) runs one transient each and returns {name:
    True or False}. The search halves the bracket on a log scale steps times;
    the answer is the last frequency known to work. For the highest, low must
    work and high fail; for the lowest, low must fail and high work. A name
    whose bracket does not hold that is an error.
    """
    if not 0 < low < high:
        raise SearchError(f"the bracket {low:g} to {high:g} Hz is not a range of positive frequencies")
    if want not in ("highest", "lowest"):
        raise SearchError(f"want is highest or lowest, not {want!r}")

    def judged(points):
        found = batch(points)
        if set(found) != set(points) or not all(isinstance(works, bool) for works in found.values()):
            raise SearchError(f"the runs judged {sorted(found)} of {sorted(points)}, or not as pass or fail")
        return found

    at_low, at_high = judged(dict.fromkeys(names, low)), judged(dict.fromkeys(names, high))
    for name in names:
        expected = (True, False) if want == "highest" else (False, True)
        if (at_low[name], at_high[name]) != expected:
            raise SearchError(f"{name}: divides at {low:g} Hz: {at_low[name]}, at {high:g} Hz: {at_high[name]}; "
                              f"the {want} frequency is not inside the bracket")
    working = dict.fromkeys(names, low if want == "highest" else high)
    failing = dict.fromkeys(names, high if want == "highest" else low)
    for _ in range(steps):
        middle = {name: math.sqrt(working[name] * failing[name]) for name in names}
        for name, works in judged(middle).items():
            (working if works else failing)[name] = middle[name]
    return working
