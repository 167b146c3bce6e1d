"""Command bench model: fits the real-number model to whole-circuit runs at one
corner and compares its frequency with the transistors at code 32."""

import os
import re
import subprocess
import sys

from meas.ip import outputs
from meas.model import edge_frequency, edge_times, model_parameters, period_line, settled_frequency
from meas.wave import MeasureError, load, report

# enable and record of each whole-circuit run, s
# Codes 0 and 63 need only a settled frequency, the last two 5 us windows
# agreeing to 0.1%. In 70 us span runs this held from 54 us on at code 0 (at
# ff_3v6_85, where the amplitude is not held and the frequency drifts) and
# from 38 us on at code 63, so each record keeps 6-7 us of margin. Code 32
# runs as long as the tran bench, whose start-up and amplitude settle in it
# at every corner.
ENABLE_S = 12e-6
RECORD_CODE0_S = 60e-6
RECORD_CODE63_S = 45e-6
RECORD_CODE32_S = 60e-6

# the model's own run at code 32
MODEL_ENABLE_S = 1e-6
MODEL_PERIODS = 256

DECK = """\
* ishquadosc at code {code}, for the model fit
.include {header}
.include {netlist}
.include {root}/circuits/ishquadosc.spice

.param code = {code} next = {code} tcode = 1
.param ten = {enable:.6g}
.param aref0 = 0.2 aref1 = 0.2 tref = 1
* supplies ramp from rest and the run starts there (uic), because the
* operating point with en low does not always converge
vvdd sup 0 pwl(0 0 0.3u {{vdd}})
vvddl supl 0 pwl(0 0 0.3u {{vddl}})
.include {root}/benches/fixture.inc

.control
set wr_singlescale
set wr_vecnames
save v(v1) v(v2) v(vcm) v(enable)
tran 2n {stop:.6g} 0 5n uic
wrdata {name}.dat v(v1) v(v2) v(vcm) v(enable)
.endc
.end
"""

FAILURE = re.compile(r"^\s*error|timestep too small|simulation\(s\) aborted|\bcannot\b|\bfatal\b", re.IGNORECASE)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set: run this through signoff")
    return value


def start(code, record):
    """Starts one whole-circuit run at code from enable to record."""
    folder = environment("SIGNOFF_DIR")
    name = f"code{code}"
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(DECK.format(code=code, enable=ENABLE_S, stop=record, name=name,
                                 header=environment("SIGNOFF_HEADER"),
                                 netlist=environment("SIGNOFF_NETLIST"), root=os.getcwd()))
    with open(os.path.join(folder, f"{name}.log"), "w") as log:
        process = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    return code, record, name, process


def finish(run, figures):
    """Waits for a run started by start(); returns its table."""
    code, record, name, process = run
    folder = environment("SIGNOFF_DIR")
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    figures[f"cpu_{name}_s"] = usage.ru_utime + usage.ru_stime

    with open(os.path.join(folder, f"{name}.log")) as log:
        failed = [line.strip() for line in log if FAILURE.search(line)]
    if process.returncode != 0 or failed:
        raise MeasureError(f"ngspice at code {code} failed (exit {process.returncode}): {'; '.join(failed[:3])}")
    table = load(os.path.join(folder, f"{name}.dat"))
    if table["time"][-1] < record - 1e-9:
        raise MeasureError(f"the run at code {code} stopped at {1e6 * table['time'][-1]:.3f} us")
    return table


def simulate(runs, figures):
    """Whole-circuit runs side by side, each a single-threaded ngspice; returns their tables by code.

    They are independent, so the bench's time is that of its longest run."""
    started = [start(code, record) for code, record in runs]
    try:
        return {run[0]: finish(run, figures) for run in started}
    finally:
        for run in started:
            if run[3].returncode is None:
                run[3].kill()


def frequency(table):
    time, v1, _ = outputs(table)
    return settled_frequency(time, v1)


def fit_line(figures, tables):
    """a_s and b_s of 1/f = a_s + b_s*code from settled runs at codes 0 and 63."""
    f_low = frequency(tables[0])
    f_high = frequency(tables[63])
    a, b = period_line(f_low, f_high)
    figures["f_code0_mhz"] = 1e-6 * f_low
    figures["f_code63_mhz"] = 1e-6 * f_high
    figures["a_s"] = a
    figures["b_s"] = b
    return a, b


def icarus(sources, plusargs, name):
    """Compiles sources and runs them in Icarus; returns what the run printed."""
    folder = environment("SIGNOFF_DIR")
    binary = os.path.join(folder, f"{name}.vvp")
    compiled = subprocess.run(["iverilog", "-g2012", "-o", binary, *sources], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise MeasureError(f"iverilog failed: {compiled.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", binary, *(f"+{key}={value}" for key, value in plusargs.items())],
                         cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, f"{name}.log"), "w") as log:
        log.write(run.stdout + run.stderr)
    if run.returncode != 0 or "FATAL" in run.stdout or "ERROR" in run.stdout:
        raise MeasureError(f"vvp failed (exit {run.returncode}): {(run.stdout + run.stderr).strip()[-400:]}")
    return run.stdout


def model_frequency(parameters, code):
    """The model's frequency at code from its clk_osc edges over MODEL_PERIODS periods."""
    period = parameters["a_s"] + parameters["b_s"] * code
    plusargs = {key: f"{value:.12g}" for key, value in parameters.items()}
    plusargs.update(code=code, enable_s=f"{MODEL_ENABLE_S:.12g}",
                    stop_s=f"{MODEL_ENABLE_S + (MODEL_PERIODS + 4) * period:.12g}", wave=f"model{code}.dat")
    text = icarus(["model/ishquadosc_model.sv", "model/model_bench.sv"], plusargs, f"model{code}")
    return edge_frequency(edge_times(text), MODEL_PERIODS)


def main():
    figures = {}
    tables = simulate([(0, RECORD_CODE0_S), (63, RECORD_CODE63_S), (32, RECORD_CODE32_S)], figures)
    a, b = fit_line(figures, tables)

    fitted = model_parameters(tables[32])
    f_transistors = fitted.pop("f_hz")
    parameters = {"a_s": a, "b_s": b, **fitted}
    f_model = model_frequency(parameters, 32)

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
