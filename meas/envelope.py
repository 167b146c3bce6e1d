"""Cycle-by-cycle envelope: start-up, settling and overshoot."""

import numpy as np

from .sine import rising_crossings
from .wave import MeasureError


def cycles(time, values, centre, start=None):
    """(end time, half peak-to-peak) of each whole cycle after start, the cycles
    cut at rising crossings through centre."""
    select = np.ones_like(time, dtype=bool) if start is None else time >= start
    t, x = time[select], values[select] - centre
    edges = rising_crossings(t, x, level=0.0, hysteresis=0.005 * np.max(np.abs(x)))
    if len(edges) < 2:
        raise MeasureError("no whole cycle")
    ends, sizes = [], []
    for t0, t1 in zip(edges[:-1], edges[1:]):
        inside = (t >= t0) & (t <= t1)
        if np.count_nonzero(inside) < 4:
            raise MeasureError("a cycle holds fewer than four samples")
        ends.append(t1)
        sizes.append((np.max(x[inside]) - np.min(x[inside])) / 2)
    return np.array(ends), np.array(sizes)


def final_size(sizes, count=5):
    if len(sizes) < count:
        raise MeasureError(f"only {len(sizes)} cycles, need {count} to judge the final amplitude")
    return float(np.mean(sizes[-count:]))


def check_steady(ends, sizes, t0, t1, band=0.02):
    """Fail unless every cycle ending within [t0, t1] lies within band of their
    mean: a figure taken there would otherwise come from a moving envelope."""
    inside = sizes[(ends > t0) & (ends <= t1)]
    if len(inside) < 3:
        raise MeasureError("fewer than three cycles in the window")
    mean = float(np.mean(inside))
    if np.ptp(inside) > band * mean:
        raise MeasureError(f"the envelope moves by {100 * np.ptp(inside) / mean:.1f}% in the window")
    return mean


def settle_time(ends, sizes, since, band=0.10, count=5):
    """Time after since from which every cycle lies within band of the final size.
    A cycle's size stands for its middle, so the end of the first cycle inside
    the band is taken, which errs late by at most one period."""
    final = final_size(sizes, count)
    outside = np.abs(sizes - final) > band * final
    tail = sizes[-count:]
    if outside[-count:].any() or np.ptp(tail) > 0.02 * final:
        raise MeasureError("the envelope has not settled in the final cycles")
    if not outside.any():
        return float(ends[0] - since)
    last = np.nonzero(outside)[0][-1]
    return float(ends[last + 1] - since)


def overshoot_pct(ends, sizes, step_time, count=5):
    """Envelope overshoot past its new final value after a step at step_time,
    as a share of the step in amplitude."""
    before = sizes[ends < step_time]
    after = sizes[ends > step_time]
    if len(before) < 2 * count:
        raise MeasureError("too few cycles before the step")
    initial = check_steady(ends[ends < step_time], before, ends[ends < step_time][-2 * count], step_time)
    final = final_size(after, count)
    step = final - initial
    if abs(step) < 0.02 * abs(initial):
        raise MeasureError("the envelope did not follow the step")
    peak = np.max(after) if step > 0 else np.min(after)
    return max(0.0, 100 * (peak - final) / step)


def startup_overshoot_pct(sizes, count=5):
    final = final_size(sizes, count)
    return max(0.0, 100 * (np.max(sizes) - final) / final)


def cycle_ripple(time, values, edges):
    """Largest peak-to-peak of values inside any cycle between consecutive edges."""
    if len(edges) < 2:
        raise MeasureError("no whole cycle for the ripple")
    worst = 0.0
    for t0, t1 in zip(edges[:-1], edges[1:]):
        inside = (time >= t0) & (time < t1)
        if np.count_nonzero(inside) < 2:
            raise MeasureError("a cycle holds fewer than two samples")
        worst = max(worst, float(np.ptp(values[inside])))
    return worst
