"""Post script of the span bench."""

from .ip import settled
from .wave import load, report, run_file

if __name__ == "__main__":
    figures = {}
    for code, name in ((0, "fmax_mhz"), (63, "fmin_mhz")):
        _, _, _, first, second = settled(load(run_file(f"span_code{code}.dat")))
        figures[name] = 1e-6 * first["f"]
        figures[f"v2_amp_code{code}_mv"] = 1e3 * second["amplitude"]
    report(figures)
