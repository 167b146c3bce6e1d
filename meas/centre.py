"""Post script of the centre bench: the amplitude must not follow node a's centre."""

import numpy as np

from .ip import settled
from .wave import column, load, report, run_file, uniform


def centre_and_amplitude(table):
    time, _, _, first, _ = settled(table)
    grid, node = uniform(column(table, "time"), column(table, "v(xdut.a)") - column(table, "v(xdut.vcmi)"), 1e-9)
    window = (grid >= first["t0"]) & (grid <= first["t1"])
    return float(np.mean(node[window])), first["amplitude"]


if __name__ == "__main__":
    centre0, amplitude0 = centre_and_amplitude(load(run_file("centre_0.dat")))
    centre1, amplitude1 = centre_and_amplitude(load(run_file("centre_1.dat")))
    report({
        "centre_shift_mv": 1e3 * abs(centre1 - centre0),
        "amp_shift_mv": 1e3 * abs(amplitude1 - amplitude0),
        "amp_unshifted_mv": 1e3 * amplitude0,
    })
