"""Post script of the amp bench."""

from .ip import settled, startup
from .wave import load, report, run_file


def figures(table):
    time, v1, _, first, _ = settled(table)
    start, _ = startup(table, time, v1, first)
    return {"amp_mv": 1e3 * first["amplitude"], "startup_us": 1e6 * start}


if __name__ == "__main__":
    report(figures(load(run_file("amp.dat"))))
