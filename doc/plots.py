"""Writes doc/tran_tt.png from the tran bench's table of a sign-off run.

usage: python3 doc/plots.py build/signoff/ishquadosc/.../tran.dat
"""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, ".")
from meas.wave import column, load  # noqa: E402


def main(path, out="doc/tran_tt.png"):
    table = load(path)
    time = column(table, "time") * 1e6
    vcm = column(table, "v(vcm)")
    v1 = (column(table, "v(v1)") - vcm) * 1e3
    v2 = (column(table, "v(v2)") - vcm) * 1e3
    enable = time[np.argmax(column(table, "v(enable)") > 0.5 * column(table, "v(enable)")[-1])]

    figure, (whole, zoom) = plt.subplots(2, 1, figsize=(7, 5))
    whole.plot(time - enable, v1, lw=0.4, label="v1")
    whole.set_xlim(-2, time[-1] - enable)
    whole.set_xlabel("time after en (us)")
    whole.set_ylabel("v1 - vcm (mV)")
    whole.grid(alpha=0.3)

    last = time > time[-1] - 3
    zoom.plot(time[last] - enable, v1[last], label="v1")
    zoom.plot(time[last] - enable, v2[last], label="v2")
    zoom.set_xlabel("time after en (us)")
    zoom.set_ylabel("output - vcm (mV)")
    zoom.legend(loc="upper right")
    zoom.grid(alpha=0.3)

    figure.suptitle("ishquadosc, code 32, tt_3v3_27 (osc_core extracted, other blocks schematic)")
    figure.tight_layout()
    figure.savefig(out, dpi=90)


if __name__ == "__main__":
    main(*sys.argv[1:])
