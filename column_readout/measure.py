"""Settling, sampled reads and the worst of a set, on sampled waveforms."""

import bisect
import math


class MeasureError(Exception):
    """The waveform does not hold what the measurement needs."""


def value_at(times, values, when):
    """Linear interpolation of values at the time when, which must lie inside the waveform."""
    if not times[0] <= when <= times[-1]:
        raise MeasureError(f"time {when:.4g} s lies outside the waveform ({times[0]:.4g} to {times[-1]:.4g} s)")
    index = bisect.bisect_right(times, when)
    if index >= len(times):
        return values[-1]
    left, right = times[index - 1], times[index]
    share = (when - left) / (right - left)
    return values[index - 1] + share * (values[index] - values[index - 1])


def crossings(times, values, level, rising=True, start=None, stop=None):
    """Interpolated times at which values cross level in one direction, within [start, stop]."""
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1] - level, values[index] - level
        if (before < 0 <= after) if rising else (before > 0 >= after):
            when = times[index - 1] + (times[index] - times[index - 1]) * before / (before - after)
            if (start is None or when >= start) and (stop is None or when <= stop):
                found.append(when)
    return found


def settling_time(times, values, start, end, tolerance=0.005, scale=None):
    """Time from start until values stay within tolerance of the final value, the value at end.

    The band is tolerance times the final value, as the specification words its settling; a step
    that ends near zero gives the level it is measured against as scale instead. The result is 0
    when the waveform never leaves the band after start.
    """
    if not start < end:
        raise MeasureError("the settling window ends before it starts")
    final = value_at(times, values, end)
    band = tolerance * abs(final if scale is None else scale)
    if band == 0:
        raise MeasureError("the final value is zero: give the level to settle against as scale")
    last_outside = start
    for when, value in zip(times, values):
        if start <= when <= end and abs(value - final) > band:
            last_outside = when
    if last_outside == start:
        return 0.0
    # interpolate the last exit from the band
    index = times.index(last_outside)
    if index + 1 < len(times) and times[index + 1] <= end:
        edge = final + band if values[index] > final else final - band
        left, right = values[index], values[index + 1]
        if left != right:
            last_outside += (times[index + 1] - times[index]) * (left - edge) / (left - right)
    return last_outside - start


def decisions(times, clock, output, start=None, delay=40e-9):
    """A latch's decision after each falling clock edge from start: (edge time, 0 or 1), read delay later."""
    if len(times) < 2 or len(clock) != len(times) or len(output) != len(times):
        raise MeasureError("the clock and output waveforms do not match their time scale")
    high = max(clock)
    if high - min(clock) < 0.5:
        raise MeasureError("the clock never toggles")
    level = high / 2
    edges = crossings(times, clock, level, rising=False, start=start, stop=times[-1] - delay)
    return [(edge, 1 if value_at(times, output, edge + delay) > level else 0) for edge in edges]


def first_change(found):
    """The edge at which the decision first differs from the first one."""
    if not found:
        raise MeasureError("no decision was made")
    for edge, bit in found:
        if bit != found[0][1]:
            return edge
    raise MeasureError("the decision never changes over the sweep")


def sampled(times, values, strobe, threshold):
    """Values at each rising crossing of strobe through threshold."""
    return [value_at(times, values, when) for when in crossings(times, strobe, threshold, rising=True)]


def worst_magnitude(values):
    """The value of largest magnitude, with its sign."""
    if not values:
        raise MeasureError("no values to take the worst of")
    return max(values, key=abs)


def excursion(values, low, high):
    """How far values go outside the range from low to high at their worst; 0 when they stay inside."""
    if not values:
        raise MeasureError("no values to check against the range")
    if not all(math.isfinite(value) for value in values):
        raise MeasureError("a value is not finite")
    if not low < high:
        raise MeasureError(f"the range from {low:.4g} to {high:.4g} is empty")
    return max(0.0, max(values) - high, low - min(values))
