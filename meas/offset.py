"""Post script of the agc_offset bench: the amplitude at which the loop settles,
and the gap between the sampling phases."""

import numpy as np

from .wave import MeasureError, column, load, report, run_file

# a switch gate is taken as conducting 0.4 V from its off rail, below every corner's threshold
MARGIN = 0.4


def conducting(table, n_gate, p_gate):
    vdd = column(table, "v(vdd)")
    return (column(table, n_gate) > MARGIN) | (column(table, p_gate) < vdd - MARGIN)


def smallest_gap(time, first, second):
    """Smallest time between either phase conducting and the other conducting,
    with zero where they conduct together."""
    if np.any(first & second):
        return 0.0
    gaps = []
    on_first = time[first]
    on_second = time[second]
    if len(on_first) == 0 or len(on_second) == 0:
        raise MeasureError("a phase never conducts")
    for ends, starts in ((on_first, on_second), (on_second, on_first)):
        index = np.searchsorted(starts, ends)
        later = index < len(starts)
        gaps.append(np.min(starts[index[later]] - ends[later]))
    return float(min(gaps))


def figures(table, settle=10e-6, window=20e-6):
    time = column(table, "time")
    amplitude = column(table, "v(amp)")
    end = time[-1]
    last = amplitude[time > end - 2e-6]
    earlier = amplitude[(time > end - settle - 2e-6) & (time < end - settle)]
    if len(last) < 10 or len(earlier) < 10:
        raise MeasureError("too few samples at the end of the record")
    drift = float(np.mean(last) - np.mean(earlier))
    if abs(drift) > 0.5e-3:
        raise MeasureError(f"the loop has not settled: {1e3 * drift:.2f} mV in the last {1e6 * settle:.0f} us")
    recent = time > end - window
    phase_a = conducting(table, "v(xpk.ga_n)", "v(xpk.ga_p)")[recent]
    phase_b = conducting(table, "v(xpk.gb_n)", "v(xpk.gb_p)")[recent]
    return {
        "offset_mv": 1e3 * (float(np.mean(last)) - 0.2),
        "pd_gap_ns": 1e9 * smallest_gap(time[recent], phase_a, phase_b),
    }


if __name__ == "__main__":
    report(figures(load(run_file("agc_offset.dat"))))
