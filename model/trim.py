"""Command bench trim: the trim logic searches the code on the model fitted at one corner."""

import sys

from meas.model import check_finished, printed
from meas.wave import MeasureError, report
from model.runs import block, fit_line, icarus, simulate

# clk cycles of the 10 MHz bench clock over 256 periods at 1 MHz
TARGET = 2560
TIMEOUT_S = 10e-3

# The search sees only clk_osc, whose edges rest on a_s and b_s alone, so the
# other parameters are the specification's nominal values.
NOMINAL = {"amp_v": 0.2, "h2": 0.0, "h3": 0.0, "v2_ratio": 1.0, "phase_deg": 90.0, "tstart_s": 60e-6}


def main():
    figures = {}
    tables = simulate([block(0), block(63)])
    a, b = fit_line(figures, tables)

    plusargs = {"a_s": f"{a:.12g}", "b_s": f"{b:.12g}", **NOMINAL, "target": TARGET, "timeout_s": TIMEOUT_S}
    text = icarus(["rtl/trim.sv", "model/ishquadosc_model.sv", "model/trim_bench.sv"], plusargs, "trim")
    check_finished(text)
    result = printed(text, ["code", "done", "err"])
    code = int(result["code"])
    figures.update(code=code, done=result["done"], err=result["err"])
    if result["done"] != 1 or result["err"] != 0:
        report(figures)
        raise MeasureError("the search did not end with done and without err")
    figures["f_mhz"] = 1e-6 / (a + b * code)
    report(figures)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
