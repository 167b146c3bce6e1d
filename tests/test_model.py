import subprocess

import numpy as np
import pytest

from meas import model
from meas.wave import MeasureError, load
from tests.cases import signals

SOURCES = ["model/ishquadosc_model.sv", "model/model_bench.sv"]
PARAMETERS = {"a_s": 0.6e-6, "b_s": 12.5e-9, "amp_v": 0.2, "h2": 0.003, "h3": 0.004,
              "v2_ratio": 1.0, "phase_deg": 90.0, "tstart_s": 20e-6}


def sine(f, stop=20e-6, step=1e-9):
    time = np.arange(0, stop, step)
    return time, 0.2 * np.sin(2 * np.pi * f * time + 0.3)


def test_window_frequency():
    for f in (0.63e6, 1.0e6, 1.67e6):
        time, values = sine(f)
        assert model.window_frequency(time, values, 10e-6, 15e-6) == pytest.approx(f, rel=1e-5)


def test_window_needs_a_cycle():
    time, values = sine(0.1e6)
    with pytest.raises(MeasureError):
        model.window_frequency(time, values, 10e-6, 15e-6)


def test_settled_frequency():
    time, values = sine(1.0e6)
    assert model.settled_frequency(time, values) == pytest.approx(1.0e6, rel=1e-5)


def test_moving_frequency_fails():
    # 0.3% higher in the last window, either way
    time = np.arange(0, 20e-6, 1e-9)
    for step in (1.003, 1 / 1.003):
        f = np.where(time < 15e-6, 1.0e6, 1.0e6 * step)
        phase = 2 * np.pi * np.cumsum(f) * 1e-9
        with pytest.raises(MeasureError):
            model.settled_frequency(time, np.sin(phase))


def test_short_record_fails():
    time, values = sine(1.0e6, stop=8e-6)
    with pytest.raises(MeasureError):
        model.settled_frequency(time, values)


def test_cycle_frequency():
    for f in (0.63e6, 1.0e6, 1.88e6):
        time, values = sine(f, stop=16e-6)
        assert model.cycle_frequency(time, values, 4) == pytest.approx(f, rel=1e-5)


def test_cycle_frequency_moving_fails():
    # 0.3% higher over the last four cycles
    time = np.arange(0, 16e-6, 1e-9)
    f = np.where(time < 12e-6, 1.0e6, 1.003e6)
    with pytest.raises(MeasureError):
        model.cycle_frequency(time, np.sin(2 * np.pi * np.cumsum(f) * 1e-9), 4)


def test_cycle_frequency_needs_cycles_and_a_running_sine():
    time, values = sine(0.63e6, stop=12e-6)
    with pytest.raises(MeasureError):
        model.cycle_frequency(time, values, 4)
    time, values = sine(1.0e6, stop=30e-6)
    with pytest.raises(MeasureError):
        model.cycle_frequency(time, values * (time < 20e-6), 4)


def test_period_line():
    a, b = 0.6e-6, 12.5e-9
    assert model.period_line(1 / a, 1 / (a + 63 * b)) == pytest.approx((a, b), rel=1e-9)
    with pytest.raises(MeasureError):
        model.period_line(1 / (a + 63 * b), 1 / a)
    with pytest.raises(MeasureError):
        model.period_line(0.0, 1e6)


def test_model_parameters(tmp_path):
    columns = signals.table(lag_deg=90.0, tau=5e-6)
    columns["v(v2)"] = signals.VCM + 0.8 * (columns["v(v2)"] - signals.VCM)
    result = model.model_parameters(load(signals.write(tmp_path / "a.dat", columns)))
    assert result["f_hz"] == pytest.approx(1.0e6, rel=1e-5)
    assert result["amp_v"] == pytest.approx(0.2, rel=2e-3)
    assert result["h2"] == pytest.approx(0.003, abs=2e-4)
    assert result["h3"] == pytest.approx(0.004, abs=2e-4)
    assert result["v2_ratio"] == pytest.approx(0.8, rel=2e-3)
    assert result["phase_deg"] == pytest.approx(90.0, abs=0.1)
    # enters the 10% band at tau*ln(5), judged at the end of a cycle
    assert 5 * np.log(5) <= 1e6 * result["tstart_s"] <= 5 * np.log(5) + 1.0


def test_model_parameters_sign_of_phase(tmp_path):
    table = load(signals.write(tmp_path / "a.dat", signals.table(lag_deg=-87.0)))
    assert model.model_parameters(table)["phase_deg"] == pytest.approx(-87.0, abs=0.1)


def test_edge_times():
    text = "rise 1.0e-6\nsome other line\nrise 2.0e-6\nend 3.0e-6\n"
    assert model.edge_times(text) == pytest.approx([1e-6, 2e-6])


@pytest.mark.parametrize("text", [
    "rise 1.0e-6\nrise 2.0e-6\n",
    "rise 1.0e-6\nrise 2.0e-6x\nend 3e-6\n",
    "rise 1.0e-6 2.0e-6\nend 3e-6\n",
    "rise 2.0e-6\nrise 1.0e-6\nend 3e-6\n",
    "",
])
def test_bad_edge_lists_fail(text):
    with pytest.raises(MeasureError):
        model.edge_times(text)


def test_edge_frequency():
    edges = 1e-6 + np.arange(300) * 1.25e-6
    assert model.edge_frequency(edges) == pytest.approx(0.8e6, rel=1e-12)
    assert model.edge_frequency(edges, periods=10) == pytest.approx(0.8e6, rel=1e-12)
    with pytest.raises(MeasureError):
        model.edge_frequency(edges[:256])


def run_model(tmp_path, code, stop_s, **changes):
    binary = tmp_path / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *SOURCES], check=True)
    plusargs = {**PARAMETERS, **changes, "code": code, "enable_s": 1e-6, "stop_s": stop_s}
    return subprocess.run(["vvp", "-n", str(binary), *(f"+{k}={v}" for k, v in plusargs.items())],
                          capture_output=True, text=True)


@pytest.mark.parametrize("code", [0, 32, 63])
def test_model_edges(tmp_path, code):
    period = PARAMETERS["a_s"] + PARAMETERS["b_s"] * code
    run = run_model(tmp_path, code, 1e-6 + 300 * period, phase_deg=91.0)
    assert run.returncode == 0
    edges = model.edge_times(run.stdout)
    assert len(edges) == 300
    # v2 = sin(wt - 1 deg) rises 1/360 of a period after enable; every edge within 1 ps
    expected = 1e-6 + period * (np.arange(300) + 1 / 360)
    assert np.max(np.abs(edges - expected)) < 1e-12


def test_model_needs_every_parameter(tmp_path):
    binary = tmp_path / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *SOURCES], check=True)
    plusargs = {k: v for k, v in PARAMETERS.items() if k != "h3"}
    plusargs.update(code=32, enable_s=1e-6, stop_s=10e-6)
    run = subprocess.run(["vvp", "-n", str(binary), *(f"+{k}={v}" for k, v in plusargs.items())],
                         capture_output=True, text=True)
    assert run.returncode != 0
    with pytest.raises(MeasureError):
        model.edge_times(run.stdout)


def test_printed():
    text = "code = 31\nnoise\ndone = 1\nerr = 0\n"
    assert model.printed(text, ["code", "done", "err"]) == {"code": 31, "done": 1, "err": 0}
    for bad in ("code = 31\ndone = 1\n", "code = 3x1\ndone = 1\nerr = 0\n", "code = 31\ncode = 30\ndone = 1\nerr = 0\n"):
        with pytest.raises(MeasureError):
            model.printed(bad, ["code", "done", "err"])


def test_model_parameters_need_every_vector(tmp_path):
    for name in ("v(v2)", "v(enable)"):
        columns = signals.table()
        del columns[name]
        with pytest.raises(MeasureError):
            model.model_parameters(load(signals.write(tmp_path / "a.dat", columns)))


def capacitance_log(c_a, c_b):
    lines = ["* code, capacitance in F"]
    for code, (a, b) in enumerate(zip(c_a, c_b)):
        lines += [f"cap_a {code} {a:.6e}", f"cap_b {code}.0 {b:.6e}"]
    return "\n".join(lines) + "\n"


def test_array_steps():
    # binary arrays with a 0.3 LSB excess at the carry into bit 4
    c = 6e-12 + 0.14e-12 * (np.arange(64) + 0.3 * (np.arange(64) >= 16))
    steps, figures = model.array_steps(capacitance_log(c, c))
    assert steps[0] == 0 and steps[63] == pytest.approx(63)
    lsb = 63 / (63 + 0.3)
    assert steps[16] - steps[15] == pytest.approx(1.3 * lsb)
    assert figures["step_max_code"] == 16
    assert figures["step_max_lsb"] == pytest.approx(1.3 * lsb)
    assert figures["c_code63_pf"] == pytest.approx(1e12 * c[63])


def test_array_steps_need_every_code_and_a_rise():
    c = 6e-12 + 0.14e-12 * np.arange(64)
    text = capacitance_log(c, c)
    with pytest.raises(MeasureError):
        model.array_steps(text.replace("cap_b 40.0", "cap_x 40.0"))
    with pytest.raises(MeasureError):
        model.array_steps(text.replace("cap_a 12 ", "cap_a 12 x"))
    # a note from the solver written into a line, or a line twice
    with pytest.raises(MeasureError):
        model.array_steps(text.replace("cap_a 28 ", "cap_a 28 1.1E-1Note: Starting dynamic gmin stepping\n"))
    with pytest.raises(MeasureError):
        model.array_steps(text + "cap_b 3 6.4e-12\n")
    falling = c.copy()
    falling[20] = falling[18]
    with pytest.raises(MeasureError):
        model.array_steps(capacitance_log(falling, falling))


def test_model_edges_with_steps(tmp_path):
    steps = np.arange(64, dtype=float)
    steps[16:] += 0.5
    table = tmp_path / "steps.txt"
    table.write_text("".join(f"{s:.6f}\n" for s in steps))
    period = PARAMETERS["a_s"] + PARAMETERS["b_s"] * steps[16]
    run = run_model(tmp_path, 16, 1e-6 + 300 * period, steps=table)
    assert run.returncode == 0
    assert model.edge_frequency(model.edge_times(run.stdout)) == pytest.approx(1 / period, rel=1e-9)


def test_model_needs_a_whole_rising_step_table(tmp_path):
    table = tmp_path / "steps.txt"
    table.write_text("".join(f"{s}\n" for s in range(40)))
    assert run_model(tmp_path, 16, 100e-6, steps=table).returncode != 0
    table.write_text("".join(f"{s}\n" for s in [0, 2, 1] + list(range(3, 64))))
    assert run_model(tmp_path, 16, 100e-6, steps=table).returncode != 0
    assert run_model(tmp_path, 16, 100e-6, steps=tmp_path / "none.txt").returncode != 0
