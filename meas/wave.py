"""Reading ngspice wrdata tables written with wr_singlescale and wr_vecnames."""

import os

import numpy as np


class MeasureError(RuntimeError):
    pass


def load(path):
    if not os.path.isfile(path):
        raise MeasureError(f"no waveform file {path}")
    with open(path) as handle:
        lines = [line for line in handle if line.strip() and not line.startswith("#")]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two samples")
    names = lines[0].split()
    if names[0] != "time":
        raise MeasureError(f"{path}: first column is {names[0]!r}, not time")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite sample")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return {name: data[:, i] for i, name in enumerate(names)}


def column(table, name):
    if name not in table:
        raise MeasureError(f"no vector {name!r} (have {', '.join(table)})")
    return table[name]


def uniform(time, values, step):
    """Resample onto an even grid, because the fit and the cycle search assume one."""
    grid = np.arange(time[0], time[-1], step)
    return grid, np.interp(grid, time, values)


def run_file(name):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return os.path.join(folder, name)


def report(figures):
    for name, value in figures.items():
        if not np.isfinite(value):
            raise MeasureError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")
