"""Post script of the span bench."""

import sys

from .ip import edge_time, settled
from .powerup import PLATES, highest
from .wave import MeasureError, column, load, report, run_file


def code_figures(table, code, name):
    """Frequency and amplitudes of one code's run, and the plates' highest voltage at code 0.

    The plates are read whether or not the envelope has settled; the
    frequency and the amplitudes only once it has, and a run that has not
    leaves them out with the reason."""
    figures = {}
    if code == 0:
        time = column(table, "time")
        enable = edge_time(time, column(table, "v(enable)"))
        plates = [column(table, plate) for plate in PLATES]
        figures["bp_max_code0_v"] = highest(time, plates, enable, time[-1])
    try:
        _, _, _, first, second = settled(table)
    except MeasureError as error:
        return figures, f"code {code}: {error}"
    figures[name] = 1e-6 * first["f"]
    figures[f"v1_amp_code{code}_mv"] = 1e3 * first["amplitude"]
    figures[f"v2_amp_code{code}_mv"] = 1e3 * second["amplitude"]
    return figures, None


NAMES = {0: "fmax_mhz", 63: "fmin_mhz"}


if __name__ == "__main__":
    # the codes that the deck ran, 0 and 63 unless named (span_low runs 63 alone)
    codes = [int(code) for code in sys.argv[1:]] or [0, 63]
    figures = {}
    for code, name in ((code, NAMES[code]) for code in codes):
        found, missing = code_figures(load(run_file(f"span_code{code}.dat")), code, name)
        figures.update(found)
        if missing:
            print(f"span: not measured at {missing}", file=sys.stderr)
    report(figures)
