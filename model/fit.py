"""Command bench model: fits the real-number model at one corner, its period to block
runs of osc_core at codes 0 and 63 and to the arrays' capacitance at every code, and the
rest to a whole-circuit run at code 32, and compares its frequency with that run's."""

import sys

from meas.model import edge_frequency, edge_times, model_parameters
from meas.wave import MeasureError, report
from model.runs import block, capacitance, fit_line, icarus, simulate, whole, write_steps

# the model's own run at code 32
MODEL_ENABLE_S = 1e-6
MODEL_PERIODS = 256


def model_frequency(parameters, steps, code):
    """The model's frequency at code from its clk_osc edges over MODEL_PERIODS periods."""
    path, table = steps
    period = parameters["a_s"] + parameters["b_s"] * table[code]
    plusargs = {key: f"{value:.12g}" for key, value in parameters.items()}
    plusargs.update(steps=path, code=code, enable_s=f"{MODEL_ENABLE_S:.12g}",
                    stop_s=f"{MODEL_ENABLE_S + (MODEL_PERIODS + 4) * period:.12g}", wave=f"model{code}.dat")
    text = icarus(["model/ishquadosc_model.sv", "model/model_bench.sv"], plusargs, f"model{code}")
    return edge_frequency(edge_times(text), MODEL_PERIODS)


def main():
    figures = {}
    tables = simulate([capacitance(), block(0), block(63), whole(32)])
    a, b = fit_line(figures, tables)
    steps = write_steps(figures, tables["caps"])

    fitted = model_parameters(tables["code32"])
    f_transistors = fitted.pop("f_hz")
    parameters = {"a_s": a, "b_s": b, **fitted}
    f_model = model_frequency(parameters, steps, 32)

    figures.update(fitted)
    figures["f_code32_mhz"] = 1e-6 * f_transistors
    figures["f_model_mhz"] = 1e-6 * f_model
    figures["f_err_pct"] = 100 * abs(f_model - f_transistors) / f_transistors
    report(figures)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
