"""Known-answer pin tables for the measurement tests, written as wrdata files."""

import numpy as np

VCM = 1.55
F = 1.0e6
EN = 1.0e-6


def table(stop=60e-6, step=5e-9, amplitude=0.2, h2=0.003, h3=0.004, lag_deg=90.0,
          tau=5e-6, start_fraction=0.5, f=F, supply_ma=0.5, logic_ua=10.0):
    t = np.arange(0, stop, step)
    w = 2 * np.pi * f
    running = t >= EN
    env = np.where(running, amplitude * (1 - (1 - start_fraction) * np.exp(-(t - EN) / tau)), 0.0)
    phase = w * (t - EN)
    v1 = VCM + env * (np.cos(phase) + h2 * np.cos(2 * phase) + h3 * np.cos(3 * phase))
    v2 = VCM + env * np.cos(phase - np.radians(lag_deg))
    enable = np.where(t >= EN, 1.2, 0.0)
    pk = VCM + env
    return {
        "time": t,
        "v(v1)": v1,
        "v(v2)": v2,
        "v(vcm)": np.full_like(t, VCM),
        "v(enable)": enable,
        "v(sup)": np.full_like(t, 3.3),
        "v(supl)": np.full_like(t, 1.2),
        "i(vvdd)": np.full_like(t, -supply_ma * 1e-3),
        "i(vvddl)": np.full_like(t, -logic_ua * 1e-6),
        "v(xdut.pk)": pk,
    }


def write(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(f"{name:>16}" for name in names) + "\n")
        np.savetxt(handle, data, fmt="%16.8e")
    return path
