"""Post script of the powerup bench: bottom plates over power-up and a code change."""

import numpy as np

from . import envelope
from .ip import edge_time, outputs
from .sine import rising_crossings
from .wave import MeasureError, column, load, report, run_file, uniform

PLATES = [f"v(xdut.xosc.xc{array}_bp{bit})" for array in (1, 2) for bit in range(6)]

def highest(time, plates, t0, t1):
    """Highest bottom-plate voltage of any bit within [t0, t1]."""
    inside = (time >= t0) & (time <= t1)
    if not inside.any():
        raise MeasureError("empty window")
    return max(float(np.max(plate[inside])) for plate in plates)


def centre_step(time, node, at, cycles=2):
    """Change of a node's mean across a step at time at, each mean taken over
    whole cycles: the last ones before at, and the first ones that start a
    cycle after it."""
    time, node = uniform(time, node, 1e-9)
    before = time < at
    if np.count_nonzero(before) < 10:
        raise MeasureError("no samples before the code change")
    window = before & (time > at - 5e-6)
    early = rising_crossings(time[window], node[window], level=float(np.mean(node[window])))
    after = time > at
    late = rising_crossings(time[after], node[after], level=float(np.mean(node[after])))
    if len(early) < cycles + 1 or len(late) < cycles + 2:
        raise MeasureError("too few whole cycles around the code change")
    first = (time >= early[-cycles - 1]) & (time < early[-1])
    start = late[1]
    second = (time >= start) & (time < late[cycles + 1])
    return float(np.mean(node[second]) - np.mean(node[first]))


def recovery(table, enable, change, band=0.05, steady=5e-6):
    """Time after a code change until every cycle of v1 lies within band of the
    final amplitude. The envelope must be steady over the last cycles before the
    change, or the figure would hold the tail of the start-up."""
    grid, v1, _ = outputs(table)
    centre = float(np.mean(v1[grid > grid[-1] - 5e-6]))
    ends, sizes = envelope.cycles(grid, v1, centre, start=enable)
    try:
        envelope.check_steady(ends, sizes, change - steady, change)
    except MeasureError as error:
        raise MeasureError(f"before the code change: {error}") from None
    ends, sizes = envelope.cycles(grid, v1, centre, start=change)
    return envelope.settle_time(ends, sizes, change, band=band)


if __name__ == "__main__":
    table = load(run_file("powerup.dat"))
    time = column(table, "time")
    plates = [column(table, name) for name in PLATES]
    enable = edge_time(time, column(table, "v(enable)"))
    logic_up = edge_time(time, column(table, "v(supl)"), 0.9)
    bit5 = column(table, "v(cs5)")
    change = edge_time(time, bit5[0] - bit5)
    report({
        "bp_max_before_vddl_v": highest(time, plates, 0, logic_up),
        "bp_max_powerup_v": highest(time, plates, 0, enable),
        "bp_max_running_v": highest(time, plates, enable, time[-1]),
        "a_step_mv": 1e3 * centre_step(time, column(table, "v(xdut.a)"), change),
        "a_max_before_vddl_v": float(np.max(column(table, "v(xdut.a)")[time <= logic_up])),
        "code_recovery_us": 1e6 * recovery(table, enable, change),
    })
