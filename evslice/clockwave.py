# ----------------------------------------------------------------------------
# clockwave.py: swing, duty, delay and skew of passed clocks
# ----------------------------------------------------------------------------
#
# The input clock of period P rises at the start of each cycle and falls
# half a period later, so cycle k runs from k P to (k + 1) P. Counted
# cycles are the last `counted` of `cycles`, the span from
# (cycles - counted) P to cycles P. Every figure is read from crossings of
# VDD/2, linearly interpolated between samples.

import bisect
import math

from .dividing import JudgeError as WaveError, crossings, positive, samples
from .spice import SpiceError, columns

LOW       = 0.1            # rails the output must reach, share of VDD
HIGH      = 0.9
END_SLACK = 1e-6           # periods short of the end still counted as reaching it


def checked(times, waves, period, vdd, cycles, counted):
    """(times, [waves], period, vdd, start, stop), every input checked; waves is {name: volts}."""
    period, vdd = positive(period, "the period"), positive(vdd, "vdd")
    for value, name in ((cycles, "cycles"), (counted, "counted")):
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise WaveError(f"{name} {value!r} is not a positive whole number")
    if counted >= cycles:
        raise WaveError(f"counted ({counted}) leaves none of the {cycles} cycles to settle")
    times = samples(times, "times")
    found = [samples(volts, name) for name, volts in waves.items()]
    if any(len(volts) != len(times) for volts in found):
        sizes = ", ".join(str(len(volts)) for volts in found)
        raise WaveError(f"times hold {len(times)} samples and the waves {sizes}, not as many each")
    if len(times) < 2:
        raise WaveError(f"the wave holds {len(times)} samples")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise WaveError("times do not rise strictly from sample to sample")
    start, stop = (cycles - counted) * period, cycles * period
    if times[0] > start:
        raise WaveError(f"the wave starts at {times[0]:g} s, after the counted span starts at {start:g} s")
    if times[-1] < stop - END_SLACK * period:
        raise WaveError(f"the wave stops at {times[-1]:g} s, before {cycles} cycles of {period:g} s end")
    return times, found, period, vdd, start, stop


def inside(found, start, stop):
    return [(time, rising) for time, rising in found if start <= time < stop]


# ---- swing -----------------------------------------------------------------

def swing_fails(times, volts, period, vdd, cycles, counted, name="X"):
    """Why a passed clock does not swing rail to rail once a cycle, or None when it does.

    Every counted cycle, and every span of one period from its start,
    holds exactly two crossings of VDD/2, and the half period that ends at
    each counted crossing reaches below 10% of VDD before a rising one and
    above 90% before a falling one. The spans are taken from the input's
    cycles; a periodic wave of two crossings a period has two in any span
    of one period, whatever its delay.
    """
    times, (volts,), period, vdd, start, stop = checked(times, {name: volts}, period, vdd, cycles, counted)
    every = crossings(times, volts, vdd / 2)
    for cycle in range(cycles - counted, cycles):
        count = len(inside(every, cycle * period, (cycle + 1) * period))
        if count != 2:
            return f"{name} crosses VDD/2 {count} times in cycle {cycle}, not twice"
    for n, (end, rising) in enumerate(every):
        if not start <= end < stop:
            continue
        begin = every[n - 1][0] if n else times[0]
        first, last = bisect.bisect_left(times, begin), bisect.bisect_right(times, end)
        if rising and min(volts[first:last]) > LOW * vdd:
            return (f"{name} stays above {LOW * vdd:.4g} V, 10% of VDD, in the half period that ends at "
                    f"{end:g} s")
        if not rising and max(volts[first:last]) < HIGH * vdd:
            return (f"{name} stays below {HIGH * vdd:.4g} V, 90% of VDD, in the half period that ends at "
                    f"{end:g} s")
    return None


def swings(times, volts, period, vdd, cycles, counted, name="X"):
    return swing_fails(times, volts, period, vdd, cycles, counted, name) is None


# ---- duty ------------------------------------------------------------------

def duty_error(times, volts, period, vdd, cycles, counted, name="X"):
    """The wave's high time over the period, less one half, signed: the mean of every high time that starts
    and ends inside the counted span. A wave that does not swing is an error."""
    reason = swing_fails(times, volts, period, vdd, cycles, counted, name)
    if reason:
        raise WaveError(f"no duty cycle: {reason}")
    times, (volts,), period, vdd, start, stop = checked(times, {name: volts}, period, vdd, cycles, counted)
    counted_crossings = inside(crossings(times, volts, vdd / 2), start, stop)
    highs = [fall - rise for (rise, up), (fall, _) in zip(counted_crossings, counted_crossings[1:]) if up]
    if not highs:
        raise WaveError(f"{name} has no high time inside the counted span")
    return sum(highs) / len(highs) / period - 0.5


# ---- delay -----------------------------------------------------------------

def delays(times, clock, volts, period, vdd, cycles, counted, name="X"):
    """(rise, fall): the mean time from each counted crossing of the input clock to the next crossing of an
    inverting output the other way, the output's rise after the clock falls and its fall after it rises.
    A delay of half a period or more, or an edge with no answer, is an error."""
    times, (clock, volts), period, vdd, start, stop = checked(times, {"the clock": clock, name: volts}, period,
                                                             vdd, cycles, counted)
    outputs = crossings(times, volts, vdd / 2)
    stamps = [time for time, _ in outputs]
    found = {True: [], False: []}
    for time, rising in inside(crossings(times, clock, vdd / 2), start, stop):
        answer = next((later for later, up in outputs[bisect.bisect_right(stamps, time):] if up != rising), None)
        if answer is None:
            raise WaveError(f"{name} does not answer the clock's {'rise' if rising else 'fall'} at {time:g} s")
        if answer - time >= period / 2:
            raise WaveError(f"{name} answers the clock's edge at {time:g} s after {(answer - time) * 1e12:.4g} ps, "
                            "half a period or more")
        # the output rises when the clock falls
        found[not rising].append(answer - time)
    if not found[True] or not found[False]:
        raise WaveError("the clock has no rising or no falling crossing inside the counted span")
    return sum(found[True]) / len(found[True]), sum(found[False]) / len(found[False])


# ---- skew ------------------------------------------------------------------

def skews(times, one, other, period, vdd, cycles, counted):
    """{"rise": s, "fall": s}: the mean time from each counted crossing of one to the crossing of other the
    opposite way nearest it, by the way one crosses. Two complementary clocks cross together, so each is
    ideally 0; a crossing whose nearest partner goes the same way, or lies a quarter period or more off, is
    an error."""
    times, (one, other), period, vdd, start, stop = checked(times, {"one": one, "other": other}, period, vdd,
                                                           cycles, counted)
    partners = crossings(times, other, vdd / 2)
    stamps = [time for time, _ in partners]
    found = {True: [], False: []}
    for time, rising in inside(crossings(times, one, vdd / 2), start, stop):
        k = bisect.bisect_left(stamps, time)
        near = min((partners[n] for n in (k - 1, k) if 0 <= n < len(partners)),
                   key=lambda item: abs(item[0] - time), default=None)
        if near is None:
            raise WaveError(f"the clocks are not complementary: the other has no crossing near {time:g} s")
        if near[1] == rising or abs(near[0] - time) >= period / 4:
            how = "goes the same way" if near[1] == rising else "lies a quarter period or more off"
            raise WaveError(f"the clocks are not complementary at {time:g} s: the other's nearest crossing, "
                            f"at {near[0]:g} s, {how}")
        found[rising].append(near[0] - time)
    if not found[True] or not found[False]:
        raise WaveError("the first clock has no rising or no falling crossing inside the counted span")
    return {"rise": sum(found[True]) / len(found[True]), "fall": sum(found[False]) / len(found[False])}


def offsets(times, one, other, period, vdd, cycles, counted):
    """{"rise": s, "fall": s}: the mean time from each counted crossing of one to the next crossing of other
    the same way, less half a period, by the way one crosses."""
    times, (one, other), period, vdd, start, stop = checked(times, {"one": one, "other": other}, period, vdd,
                                                           cycles, counted)
    partners = crossings(times, other, vdd / 2)
    stamps = [time for time, _ in partners]
    found = {True: [], False: []}
    for time, rising in inside(crossings(times, one, vdd / 2), start, stop):
        later = next((when for when, up in partners[bisect.bisect_right(stamps, time):] if up == rising), None)
        if later is None:
            raise WaveError(f"the other clock has no crossing the same way after {time:g} s")
        found[rising].append(later - time - period / 2)
    if not found[True] or not found[False]:
        raise WaveError("the first clock has no rising or no falling crossing inside the counted span")
    return {"rise": sum(found[True]) / len(found[True]), "fall": sum(found[False]) / len(found[False])}


# ---- worst -----------------------------------------------------------------

def finite(values, name, what):
    """values, {key: value}, when it holds at least one value and every value is a finite number."""
    if not values:
        raise WaveError(f"{name}: nothing to pick the {what} of")
    for key, value in values.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise WaveError(f"{name}: {key} is {value!r}, not a finite number")
    return values


def worst(values, name="the values"):
    """(key, value) of the value of greatest magnitude in {key: value}, the first such on a tie."""
    return max(finite(values, name, "worst").items(), key=lambda item: abs(item[1]))


def least(values, name="the values"):
    """(key, value) of the least value in {key: value}, the first such on a tie."""
    return min(finite(values, name, "least").items(), key=lambda item: item[1])


# ---- ngspice wrdata --------------------------------------------------------

def waves(path, names):
    """(times, *waves) from an ngspice wrdata file of the columns time and names, with or without a header."""
    try:
        return columns(path, len(names) + 1, "time " + " ".join(names))
    except SpiceError as error:
        raise WaveError(str(error)) from None
