"""Figures of the whole ishquadosc from a transient table of its pins."""

import numpy as np

from . import envelope, sine
from .wave import MeasureError, column, uniform

STEP = 1e-9
CYCLES = 10


def edge_time(time, values, fraction=0.5):
    """First time a bench step crosses fraction of its final level."""
    level = fraction * values[-1]
    above = np.nonzero(values >= level)[0]
    if values[-1] <= 0 or len(above) == 0 or above[0] == 0:
        raise MeasureError("no rising step found")
    i = above[0]
    return time[i - 1] + (level - values[i - 1]) / (values[i] - values[i - 1]) * (time[i] - time[i - 1])


def outputs(table):
    raw = column(table, "time")
    time, v1 = uniform(raw, column(table, "v(v1)") - column(table, "v(vcm)"), STEP)
    _, v2 = uniform(raw, column(table, "v(v2)") - column(table, "v(vcm)"), STEP)
    return time, v1, v2


def settled(table, start=None):
    """Figures of v1 and v2 over their last whole cycles, which must hold a
    steady envelope."""
    time, v1, v2 = outputs(table)
    first = sine.analyse(time, v1, CYCLES, start)
    second = sine.analyse(time, v2, CYCLES, start)
    for values, figures in ((v1, first), (v2, second)):
        centre = float(np.mean(values[(time >= figures["t0"]) & (time <= figures["t1"])]))
        ends, sizes = envelope.cycles(time, values, centre, start=figures["t0"] - 1e-9)
        envelope.check_steady(ends, sizes, figures["t0"], figures["t1"] + 1e-9)
    return time, v1, v2, first, second


def power_mw(table, t0, t1):
    time = column(table, "time")
    supply = column(table, "v(sup)") * -column(table, "i(vvdd)")
    logic = column(table, "v(supl)") * -column(table, "i(vvddl)")
    grid, total = uniform(time, supply + logic, STEP)
    inside = (grid >= t0) & (grid <= t1)
    if np.count_nonzero(inside) < 10:
        raise MeasureError("no samples in the power window")
    return 1e3 * float(np.mean(total[inside]))


def startup(table, time, v1, first):
    """Time from enable until v1 stays within 10% of its final amplitude, and
    the envelope's cycle sizes from enable."""
    enable = edge_time(column(table, "time"), column(table, "v(enable)"))
    centre = float(np.mean(v1[(time >= first["t0"]) & (time <= first["t1"])]))
    ends, sizes = envelope.cycles(time, v1, centre, start=enable)
    return envelope.settle_time(ends, sizes, enable), sizes


def tran_figures(table):
    time, v1, v2, first, second = settled(table)
    start, sizes = startup(table, time, v1, first)
    figures = {
        "startup_us": 1e6 * start,
        "thd_pct": first["thd_pct"],
        "phase_deg": sine.lag_deg(time, v1, v2, CYCLES),
        "f_mhz": 1e-6 * first["f"],
        "v2_amp_mv": 1e3 * second["amplitude"],
        "power_mw": power_mw(table, first["t0"], first["t1"]),
        "v1_amp_mv": 1e3 * first["amplitude"],
        "hd2_pct": first["hd2_pct"],
        "hd3_pct": first["hd3_pct"],
        "v1_residual_mv": 1e3 * first["residual"],
        "startup_overshoot_pct": envelope.startup_overshoot_pct(sizes),
    }
    if "v(xdut.pk)" in table:
        raw = column(table, "time")
        _, pk = uniform(raw, column(table, "v(xdut.pk)"), STEP)
        edges = sine.rising_crossings(time, v2, level=0.0)
        edges = edges[edges >= first["t0"]]
        figures["pk_ripple_mv"] = 1e3 * envelope.cycle_ripple(time, pk, edges)
    return figures
