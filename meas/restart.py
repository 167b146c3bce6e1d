"""Post script of the restart bench: with aref at vcm the sine must stop and the
timer fire before aref rises, and the sine must come back once it has."""

import numpy as np

from .ip import edge_time, settled
from .wave import MeasureError, column, load, report, run_file, uniform


def edges(time, values, level):
    """Interpolated times at which values rise through level and fall through it."""
    above = values > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    times = time[index] + (level - values[index]) / (values[index + 1] - values[index]) * (time[index + 1] - time[index])
    return times[above[index + 1]], times[~above[index + 1]]


def smallest_swing(time, values, t0, t1, window=1.5e-6):
    """Smallest half peak-to-peak of values over any window inside [t0, t1]."""
    if t1 - t0 < 2 * window:
        raise MeasureError("the interval is shorter than two windows")
    starts = np.arange(t0, t1 - window, window / 4)
    swings = []
    for start in starts:
        inside = (time >= start) & (time < start + window)
        if np.count_nonzero(inside) < 10:
            raise MeasureError("a window holds fewer than ten samples")
        swings.append(np.ptp(values[inside]) / 2)
    return float(np.min(swings))


def figures(table):
    time, v1, v2, first, second = settled(table)
    raw = column(table, "time")
    reference = column(table, "v(arefs)") - column(table, "v(vcm)")
    step = edge_time(raw, reference - reference[0])
    grid, run = uniform(raw, column(table, "v(xdut.run_h)"), 1e-9)
    level = 0.5 * np.max(run)
    rises, falls = edges(grid, run, level)
    if len(rises) == 0 or rises[0] > step:
        raise MeasureError("the core was not released before aref rose")
    released = rises[0]
    pulses = falls[(falls > released) & (falls < step)]
    return {
        "restart_v1_amp_mv": 1e3 * first["amplitude"],
        "restart_v2_amp_mv": 1e3 * second["amplitude"],
        "restart_f_mhz": 1e-6 * first["f"],
        "restart_pulses_before_aref": float(len(pulses)),
        "restart_dead_mv": 1e3 * smallest_swing(time, v2, released, step),
    }


if __name__ == "__main__":
    report(figures(load(run_file("restart.dat"))))
