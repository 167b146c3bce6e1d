"""Command bench trim: the trim logic searches the code on the model fitted at one corner,
with the arrays' capacitance at every code and its period line through block runs at
the two codes around 1 MHz."""

import sys

from meas.model import check_finished, period_line, printed
from meas.wave import MeasureError, report
from model.runs import block, block_frequency, capacitance, fit_line, icarus, simulate, write_steps

# clk cycles of the 10 MHz bench clock over 256 periods at 1 MHz
TARGET = 2560
TIMEOUT_S = 10e-3

TARGET_HZ = 1e6

# The search sees only clk_osc, whose edges rest on a_s and b_s alone, so the
# other parameters are the specification's nominal values.
NOMINAL = {"amp_v": 0.2, "h2": 0.0, "h3": 0.0, "v2_ratio": 1.0, "phase_deg": 90.0, "tstart_s": 60e-6}


def main():
    figures = {}
    tables = simulate([capacitance(), block(0), block(63)])
    a, b = fit_line(figures, tables)
    path, steps = write_steps(figures, tables["caps"])

    # The period is not quite a line in the capacitance from code 0 to 63, so
    # the line is drawn again through the two codes that the first puts around 1 MHz.
    low = max([0] + [c for c in range(63) if a + b * steps[c] <= 1 / TARGET_HZ])
    near = simulate([block(low), block(low + 1)])
    f_low = block_frequency(near[f"core{low}"])
    f_high = block_frequency(near[f"core{low + 1}"])
    a, b = period_line(f_low, f_high, steps[low], steps[low + 1])
    figures.update(fit_code=low, f_fit_low_mhz=1e-6 * f_low, f_fit_high_mhz=1e-6 * f_high, a_s=a, b_s=b)

    plusargs = {"a_s": f"{a:.12g}", "b_s": f"{b:.12g}", "steps": path, **NOMINAL, "target": TARGET,
                "timeout_s": TIMEOUT_S}
    text = icarus(["rtl/trim.sv", "model/ishquadosc_model.sv", "model/trim_bench.sv"], plusargs, "trim")
    check_finished(text)
    result = printed(text, ["code", "done", "err"])
    code = int(result["code"])
    figures.update(code=code, done=result["done"], err=result["err"])
    if result["done"] != 1 or result["err"] != 0:
        report(figures)
        raise MeasureError("the search did not end with done and without err")
    figures["f_mhz"] = 1e-6 / (a + b * steps[code])
    report(figures)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
