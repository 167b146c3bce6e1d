"""Post script of the span bench."""

from .ip import edge_time, settled
from .powerup import PLATES, highest
from .wave import column, load, report, run_file

if __name__ == "__main__":
    figures = {}
    for code, name in ((0, "fmax_mhz"), (63, "fmin_mhz")):
        table = load(run_file(f"span_code{code}.dat"))
        _, _, _, first, second = settled(table)
        figures[name] = 1e-6 * first["f"]
        figures[f"v1_amp_code{code}_mv"] = 1e3 * first["amplitude"]
        figures[f"v2_amp_code{code}_mv"] = 1e3 * second["amplitude"]
        if code == 0:
            time = column(table, "time")
            enable = edge_time(time, column(table, "v(enable)"))
            plates = [column(table, name) for name in PLATES]
            figures["bp_max_code0_v"] = highest(time, plates, enable, time[-1])
    report(figures)
