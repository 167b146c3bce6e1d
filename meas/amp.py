"""Post script of the amp bench."""

from .ip import settled
from .wave import load, report, run_file

if __name__ == "__main__":
    _, _, _, first, _ = settled(load(run_file("amp.dat")))
    report({"amp_mv": 1e3 * first["amplitude"]})
