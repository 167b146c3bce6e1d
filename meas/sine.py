"""Frequency, amplitude, THD and phase of a settled sine by least-squares harmonic fit."""

import numpy as np

from .wave import MeasureError


def rising_crossings(time, values, level=0.0, hysteresis=None):
    """Interpolated times of rising crossings through level, armed only after the
    signal has been below level - hysteresis, so that ripple near the level
    counts once."""
    x = values - level
    if hysteresis is None:
        hysteresis = 0.1 * (np.percentile(x, 99) - np.percentile(x, 1)) / 2
    armed = False
    times = []
    for i in range(1, len(x)):
        if x[i] < -hysteresis:
            armed = True
        if armed and x[i - 1] < 0 <= x[i]:
            fraction = -x[i - 1] / (x[i] - x[i - 1])
            times.append(time[i - 1] + fraction * (time[i] - time[i - 1]))
            armed = False
    return np.array(times)


def last_cycles(time, values, cycles, start=None):
    """Edges of the last whole cycles after start, by rising crossings of the
    signal about its mean."""
    select = np.ones_like(time, dtype=bool) if start is None else time >= start
    t, x = time[select], values[select]
    edges = rising_crossings(t, x, level=np.mean(x))
    if len(edges) < cycles + 1:
        raise MeasureError(f"only {max(len(edges) - 1, 0)} whole cycles, need {cycles}")
    edges = edges[-cycles - 1:]
    period = (edges[-1] - edges[0]) / cycles
    if t[-1] - edges[-1] > 2 * period:
        raise MeasureError("the signal stopped before the end of the record")
    return edges


def frequency(time, values, cycles=10, start=None):
    edges = last_cycles(time, values, cycles, start)
    return cycles / (edges[-1] - edges[0])


def fit(time, values, f, t0, t1, harmonics=10):
    """Coefficients of dc, drift and harmonics 1..harmonics over [t0, t1].
    Returns (amplitudes, phases in radians, residual) with index k for harmonic k."""
    select = (time >= t0) & (time <= t1)
    t, x = time[select], values[select]
    if len(t) < 4 * harmonics + 2:
        raise MeasureError("too few samples in the fit window")
    w = 2 * np.pi * f
    tau = t - t0
    columns = [np.ones_like(t), tau / (t1 - t0)]
    for k in range(1, harmonics + 1):
        columns += [np.cos(k * w * tau), np.sin(k * w * tau)]
    basis = np.column_stack(columns)
    coefficients, *_ = np.linalg.lstsq(basis, x, rcond=None)
    residual = x - basis @ coefficients
    amplitudes = np.zeros(harmonics + 1)
    phases = np.zeros(harmonics + 1)
    for k in range(1, harmonics + 1):
        a, b = coefficients[2 * k], coefficients[2 * k + 1]
        amplitudes[k] = np.hypot(a, b)
        phases[k] = np.arctan2(b, a)
    return amplitudes, phases, residual


def analyse(time, values, cycles=10, start=None, harmonics=10):
    """Settled figures of one sine over its last whole cycles."""
    edges = last_cycles(time, values, cycles, start)
    f = cycles / (edges[-1] - edges[0])
    amplitudes, phases, residual = fit(time, values, f, edges[0], edges[-1], harmonics)
    if amplitudes[1] <= 0:
        raise MeasureError("no fundamental")
    thd = np.sqrt(np.sum(amplitudes[2:] ** 2)) / amplitudes[1]
    return {
        "f": f,
        "amplitude": amplitudes[1],
        "thd_pct": 100 * thd,
        "hd2_pct": 100 * amplitudes[2] / amplitudes[1],
        "hd3_pct": 100 * amplitudes[3] / amplitudes[1],
        "residual": np.max(np.abs(residual)),
        "t0": edges[0],
        "t1": edges[-1],
    }


def lag_deg(time, lead, lag, cycles=10, start=None):
    """Phase by which lag trails lead, in degrees, within [-180, 180)."""
    edges = last_cycles(time, lead, cycles, start)
    f = cycles / (edges[-1] - edges[0])
    _, phase_lead, _ = fit(time, lead, f, edges[0], edges[-1], harmonics=3)
    _, phase_lag, _ = fit(time, lag, f, edges[0], edges[-1], harmonics=3)
    # a cos(wt) + b sin(wt) = A cos(wt - phase): a later signal has a larger phase
    delay = np.degrees(phase_lag[1] - phase_lead[1])
    return float((delay + 180) % 360 - 180)
