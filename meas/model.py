"""Figures that fit the real-number model to transistor runs, and the model's own frequency."""

import numpy as np

from . import envelope, sine
from .ip import CYCLES, edge_time, settled
from .wave import MeasureError, column

WINDOW = 5e-6
AGREEMENT = 1e-3


def window_frequency(time, values, t0, t1):
    """Frequency from the rising crossings of values about its mean within [t0, t1]."""
    select = (time >= t0) & (time <= t1)
    t, x = time[select], values[select]
    if len(t) < 4:
        raise MeasureError(f"no samples in {1e6 * t0:.2f}-{1e6 * t1:.2f} us")
    edges = sine.rising_crossings(t, x, level=float(np.mean(x)))
    if len(edges) < 2:
        raise MeasureError(f"no whole cycle in {1e6 * t0:.2f}-{1e6 * t1:.2f} us")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def settled_frequency(time, values, window=WINDOW, agreement=AGREEMENT):
    """Frequency over the last window, which must agree with the window before it."""
    end = time[-1]
    if end - time[0] < 2 * window:
        raise MeasureError("the record is shorter than two windows")
    earlier = window_frequency(time, values, end - 2 * window, end - window)
    last = window_frequency(time, values, end - window, end)
    if abs(last - earlier) > agreement * last:
        raise MeasureError(
            f"frequency not settled: {1e-6 * earlier:.5f} then {1e-6 * last:.5f} MHz in the last two windows")
    return last


def cycle_frequency(time, values, cycles, agreement=AGREEMENT):
    """Frequency over the last whole cycles, which must agree with as many
    cycles before them. The sine must still run at the end of the record."""
    centre = float(np.mean(values[time >= time[-1] - (time[-1] - time[0]) / 2]))
    edges = sine.rising_crossings(time, values, level=centre)
    if len(edges) < 2 * cycles + 1:
        raise MeasureError(f"{max(len(edges) - 1, 0)} whole cycles, need {2 * cycles}")
    earlier = cycles / (edges[-cycles - 1] - edges[-2 * cycles - 1])
    last = cycles / (edges[-1] - edges[-cycles - 1])
    if time[-1] - edges[-1] > 2 / last:
        raise MeasureError(f"the sine stopped before the end of the record, at {1e6 * edges[-1]:.2f} us")
    if abs(last - earlier) > agreement * last:
        raise MeasureError(
            f"frequency not settled: {1e-6 * earlier:.5f} then {1e-6 * last:.5f} MHz in the last two windows")
    return last


def period_line(f_low, f_high, low=0, high=63):
    """a and b of 1/f = a + b*code through two codes' frequencies. More code is
    more capacitance, so b must be positive."""
    if f_low <= 0 or f_high <= 0:
        raise MeasureError("a frequency is not positive")
    b = (1 / f_high - 1 / f_low) / (high - low)
    a = 1 / f_low - b * low
    if b <= 0 or a <= 0:
        raise MeasureError(f"no falling frequency over the codes: {f_low:.6g} Hz at {low}, {f_high:.6g} Hz at {high}")
    return a, b


def array_steps(text):
    """The arrays' capacitance at each code from the lines that the capacitance
    run writes (cap_a or cap_b, the code, C in F), as steps of (C(63) - C(0))/63
    above code 0, with C the geometric mean of a and b, since the period goes as
    the root of their product. Also the largest and smallest step between
    neighbouring codes, in those units."""
    found = {"a": {}, "b": {}}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        try:
            if len(fields) != 3 or fields[0] not in ("cap_a", "cap_b"):
                raise ValueError
            code = int(float(fields[1]))
            if code in found[fields[0][-1]]:
                raise ValueError
            found[fields[0][-1]][code] = float(fields[2])
        except ValueError as error:
            raise MeasureError(f"unparsed capacitance line: {line.strip()}") from error
    for node, values in found.items():
        if sorted(values) != list(range(64)):
            raise MeasureError(f"the capacitance run gave node {node} at {len(values)} of the 64 codes")
    c = np.sqrt(np.array([found["a"][k] * found["b"][k] for k in range(64)]))
    if not np.all(c > 0):
        raise MeasureError("a capacitance is not positive")
    lsb = (c[63] - c[0]) / 63
    steps = (c - c[0]) / lsb
    rises = np.diff(steps)
    if lsb <= 0 or np.any(rises <= 0):
        raise MeasureError(f"the capacitance does not rise with the code at code {int(np.argmin(rises)) + 1}")
    figures = {"c_code0_pf": 1e12 * c[0], "c_code63_pf": 1e12 * c[63], "step_max_lsb": float(np.max(rises)),
               "step_max_code": int(np.argmax(rises)) + 1, "step_min_lsb": float(np.min(rises))}
    return steps, figures


def model_parameters(table):
    """Model parameters of a run from enable to a settled sine: the settled v1
    amplitude, its second and third harmonics relative to the fundamental,
    |V2/V1|, the lag of v2 and the start-up time."""
    time, v1, v2, first, second = settled(table)
    enable = edge_time(column(table, "time"), column(table, "v(enable)"))
    centre = float(np.mean(v1[(time >= first["t0"]) & (time <= first["t1"])]))
    ends, sizes = envelope.cycles(time, v1, centre, start=enable)
    return {
        "f_hz": settled_frequency(time, v1),
        "amp_v": first["amplitude"],
        "h2": first["hd2_pct"] / 100,
        "h3": first["hd3_pct"] / 100,
        "v2_ratio": second["amplitude"] / first["amplitude"],
        "phase_deg": sine.lag_deg(time, v1, v2, CYCLES),
        "tstart_s": envelope.settle_time(ends, sizes, enable),
    }


def check_finished(text):
    """An Icarus bench prints 'end <s>' last, so that a run cut short can't pass."""
    if not any(line.split()[:1] == ["end"] for line in text.splitlines()):
        raise MeasureError("no 'end' line: the run did not finish")


def edge_times(text, word="rise"):
    """Times printed by the model's bench as lines 'rise <s>'."""
    check_finished(text)
    times = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0] != word:
            continue
        if len(fields) != 2:
            raise MeasureError(f"line {number}: {line.strip()!r}")
        try:
            times.append(float(fields[1]))
        except ValueError:
            raise MeasureError(f"line {number}: not a time in {line.strip()!r}") from None
    times = np.array(times)
    if len(times) and (not np.all(np.isfinite(times)) or np.any(np.diff(times) <= 0)):
        raise MeasureError("edge times do not increase")
    return times


def edge_frequency(edges, periods=256):
    """Frequency over the last periods of rising edges, as the trim logic counts it."""
    if len(edges) < periods + 1:
        raise MeasureError(f"only {max(len(edges) - 1, 0)} periods, need {periods}")
    return periods / (edges[-1] - edges[-1 - periods])


def printed(text, names):
    """Values printed as 'name = number', each of names exactly once."""
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        name, equals, value = line.partition("=")
        name = name.strip()
        if not equals or name not in names:
            continue
        if name in values:
            raise MeasureError(f"line {number}: {name} printed twice")
        try:
            values[name] = float(value)
        except ValueError:
            raise MeasureError(f"line {number}: not a number in {line.strip()!r}") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"not printed: {', '.join(missing)}")
    return values
