"""Post script of the agc bench."""

import numpy as np

from . import envelope
from .ip import edge_time, outputs
from .wave import column, load, report, run_file

if __name__ == "__main__":
    table = load(run_file("agc.dat"))
    time, v1, _ = outputs(table)
    reference = column(table, "v(arefs)") - column(table, "v(vcm)")
    raw = column(table, "time")
    step = edge_time(raw, reference - reference[0]) if reference[-1] > reference[0] else None
    if step is None:
        raise SystemExit("agc: no reference step in the table")
    centre = float(np.mean(v1[time > time[-1] - 10e-6]))
    enable = edge_time(raw, column(table, "v(enable)"))
    ends, sizes = envelope.cycles(time, v1, centre, start=enable)
    report({
        "overshoot_pct": envelope.overshoot_pct(ends, sizes, step),
        "amp_before_mv": 1e3 * float(np.mean(sizes[ends < step][-5:])),
        "amp_after_mv": 1e3 * envelope.final_size(sizes),
    })
