# ----------------------------------------------------------------------------
# fsearch.py: searches for dividing frequencies over transient runs
# ----------------------------------------------------------------------------

import math


class SearchError(RuntimeError):
    pass


def search(batch, names, low, high, steps, want="highest"):
    """{name: frequency}: the highest (or lowest) frequency at which each divider divides.

    batch({name: frequency}) runs one transient each and returns {name:
    True or False}. The search halves the bracket on a log scale steps times;
    the answer is the last frequency known to work. For the highest, low must
    work and high fail; for the lowest, low must fail and high work. An end
    is run only where the answer rests on it, at the end of the halvings,
    and a name whose end does not hold that is an error.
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

    ends = {True: low if want == "highest" else high, False: high if want == "highest" else low}
    working, failing = dict.fromkeys(names, ends[True]), dict.fromkeys(names, ends[False])
    for _ in range(steps):
        middle = {name: math.sqrt(working[name] * failing[name]) for name in names}
        for name, works in judged(middle).items():
            (working if works else failing)[name] = middle[name]

    # A halving that never worked, or never failed, leaves the answer on an end.
    for works, side in ((True, working), (False, failing)):
        resting = {name: ends[works] for name in names if side[name] == ends[works]}
        if not resting:
            continue
        for name, found in judged(resting).items():
            if found != works:
                raise SearchError(f"{name}: {'fails' if works else 'divides'} at {ends[works]:g} Hz, the end of the "
                                  f"bracket that must {'divide' if works else 'fail'}; the {want} frequency is not "
                                  "inside the bracket")
    return working


def grid(top, foot):
    """The lowest-frequency grid, falling: top, every power of ten below it and above foot, and foot."""
    if not 0 < foot < top:
        raise SearchError(f"the range {foot:g} to {top:g} Hz is not a range of positive frequencies")
    decades = [10.0 ** k for k in range(math.floor(math.log10(top)), math.ceil(math.log10(foot)) - 1, -1)]
    return [top] + [point for point in decades if foot < point < top] + [foot]


def lowest(batch, names, top, foot, rounds, split=1):
    """{name: (frequency, bounded)}: the lowest frequency from which each divider divides at every point up to top.

    batch([(name, frequency)]) runs one transient each and returns
    {(name, frequency): True or False}. Each divider is first run on
    grid(top, foot) and must divide at top. The highest grid point at which
    it fails and the point above it bracket the answer; each of rounds then
    tries split points evenly spaced on a log scale inside the bracket and
    keeps the failing point highest in it. The answer is the lowest point
    known to divide with no failure above it. A divider that divides on the
    whole grid reports foot, bounded.
    """
    if not names:
        raise SearchError("no divider is named")
    for value, name in ((rounds, "rounds"), (split, "split")):
        if isinstance(value, bool) or not isinstance(value, int) or value < (1 if name == "split" else 0):
            raise SearchError(f"{name} {value!r} is not a whole count" + (" of one or more" if name == "split" else ""))

    def judged(points):
        found = batch(points)
        if set(found) != set(points) or not all(isinstance(works, bool) for works in found.values()):
            raise SearchError(f"the runs judged {len(found)} of {len(points)} points, or not as pass or fail")
        return found

    points = grid(top, foot)
    at = judged([(name, point) for name in names for point in points])
    answer, brackets = {}, {}
    for name in names:
        if not at[(name, top)]:
            raise SearchError(f"{name} does not divide at {top:g} Hz, the top of its range")
        failing = next((n for n, point in enumerate(points) if not at[(name, point)]), None)
        if failing is None:
            answer[name] = (foot, True)
        else:
            brackets[name] = (points[failing - 1], points[failing])
    for _ in range(rounds):
        if not brackets:
            break
        tried = {name: [low * (high / low) ** (n / (split + 1)) for n in range(split, 0, -1)]
                 for name, (high, low) in brackets.items()}
        found = judged([(name, point) for name, row in tried.items() for point in row])
        for name, row in tried.items():
            high, low = brackets[name]
            for point in row:
                if not found[(name, point)]:
                    low = point
                    break
                high = point
            brackets[name] = (high, low)
    for name, (high, _) in brackets.items():
        answer[name] = (high, False)
    return answer
