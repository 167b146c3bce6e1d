"""Post script of the tran bench."""

from .ip import tran_figures
from .wave import load, report, run_file

if __name__ == "__main__":
    report(tran_figures(load(run_file("tran.dat"))))
