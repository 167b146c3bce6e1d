"""Post script of the restart bench: the sine must come back once aref is raised."""

import numpy as np

from .ip import settled
from .sine import rising_crossings
from .wave import column, load, report, run_file, uniform

if __name__ == "__main__":
    table = load(run_file("restart.dat"))
    time, v1, v2, first, second = settled(table)
    grid, run = uniform(column(table, "time"), column(table, "v(xdut.run_h)"), 1e-9)
    low = -(run - 0.5 * np.max(run))
    pulses = rising_crossings(grid, low, level=0.0, hysteresis=0.1 * np.max(run))
    report({
        "restart_v1_amp_mv": 1e3 * first["amplitude"],
        "restart_v2_amp_mv": 1e3 * second["amplitude"],
        "restart_f_mhz": 1e-6 * first["f"],
        "restart_pulses": float(len(pulses)),
    })
