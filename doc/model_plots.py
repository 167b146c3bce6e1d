"""Writes doc/model_tt.png from the run folder of the model bench at one corner.

usage: python3 doc/model_plots.py build/signoff/ishquadosc/spec/model/tt_3v3_27
"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, ".")
from meas.ip import outputs  # noqa: E402
from meas.model import printed  # noqa: E402
from meas.sine import rising_crossings  # noqa: E402
from meas.wave import MeasureError, load  # noqa: E402

NAMES = ["a_s", "b_s", "f_code0_mhz", "f_code63_mhz", "f_code32_mhz", "f_model_mhz", "f_err_pct"]


def model_table(path):
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != 4:
        raise MeasureError(f"{path}: expected time v1 v2 clk_osc")
    return data[:, 0], data[:, 1], data[:, 2]


def main(folder, out="doc/model_tt.png"):
    with open(os.path.join(folder, "command.log")) as log:
        figures = printed(log.read(), NAMES)
    time, v1, v2 = outputs(load(os.path.join(folder, "code32.dat")))
    model_time, model_v1, model_v2 = model_table(os.path.join(folder, "model32.dat"))

    # the model's phase is its own: its last rising crossing of v1 is laid on the transistors'
    last = rising_crossings(time, v1)[-1]
    shift = last - rising_crossings(model_time, model_v1)[-1]

    figure, (line, wave) = plt.subplots(1, 2, figsize=(10, 4))
    codes = np.arange(64)
    steps = np.loadtxt(os.path.join(folder, "steps.txt"))
    line.plot(codes, 1e6 * (figures["a_s"] + figures["b_s"] * steps), label="model, 1/f = a + b*n(code)")
    line.plot([0, 63], [1 / figures["f_code0_mhz"], 1 / figures["f_code63_mhz"]], "o", label="transistors, fitted")
    line.plot([32], [1 / figures["f_code32_mhz"]], "s", label="transistors, not fitted")
    line.set_xlabel("code")
    line.set_ylabel("period (us)")
    line.set_title(f"code 32: model {figures['f_model_mhz']:.4f} MHz, transistors {figures['f_code32_mhz']:.4f} MHz",
                   fontsize=9)
    line.legend(fontsize=8)
    line.grid(alpha=0.3)

    span = 3 / figures["f_code32_mhz"] * 1e-6
    near = (time > last - span) & (time <= last)
    shown = (model_time + shift > last - span) & (model_time + shift <= last)
    wave.plot(1e6 * time[near], 1e3 * v1[near], label="v1 transistors")
    wave.plot(1e6 * time[near], 1e3 * v2[near], label="v2 transistors")
    wave.plot(1e6 * (model_time[shown] + shift), 1e3 * model_v1[shown], "--", label="v1 model")
    wave.plot(1e6 * (model_time[shown] + shift), 1e3 * model_v2[shown], "--", label="v2 model")
    wave.set_xlabel("time (us)")
    wave.set_ylabel("output - vcm (mV)")
    wave.set_title("settled outputs at code 32", fontsize=9)
    wave.legend(fontsize=8, loc="upper right")
    wave.grid(alpha=0.3)

    figure.suptitle("ishquadosc model against the transistors, tt_3v3_27 (osc_core extracted, other blocks schematic)",
                    fontsize=10)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


if __name__ == "__main__":
    main(*sys.argv[1:])
