import numpy as np
import pytest

from meas import amp, envelope, ip, offset, powerup, restart, sine
from meas.wave import MeasureError, load
from tests.cases import signals

CASES = "tests/cases"


def figures(tmp_path, **options):
    return ip.tran_figures(load(signals.write(tmp_path / "tran.dat", signals.table(**options))))


def test_known_sine(tmp_path):
    result = figures(tmp_path)
    assert result["f_mhz"] == pytest.approx(1.0, abs=1e-4)
    assert result["v1_amp_mv"] == pytest.approx(200, rel=2e-3)
    assert result["v2_amp_mv"] == pytest.approx(200, rel=2e-3)
    assert result["thd_pct"] == pytest.approx(0.5, abs=0.02)
    assert result["hd2_pct"] == pytest.approx(0.3, abs=0.02)
    assert result["hd3_pct"] == pytest.approx(0.4, abs=0.02)
    assert result["power_mw"] == pytest.approx(3.3 * 0.5 + 1.2 * 0.01, rel=1e-3)


def test_phase_sign_and_size(tmp_path):
    assert figures(tmp_path, lag_deg=90)["phase_deg"] == pytest.approx(90, abs=0.1)
    assert figures(tmp_path, lag_deg=-90)["phase_deg"] == pytest.approx(-90, abs=0.1)
    assert figures(tmp_path, lag_deg=45)["phase_deg"] == pytest.approx(45, abs=0.1)


def test_frequency_and_amplitude_scale(tmp_path):
    result = figures(tmp_path, f=0.5e6, amplitude=0.1, stop=80e-6)
    assert result["f_mhz"] == pytest.approx(0.5, abs=1e-4)
    assert result["v1_amp_mv"] == pytest.approx(100, rel=2e-3)


def test_thd_tracks_harmonics(tmp_path):
    assert figures(tmp_path, h2=0.0, h3=0.0)["thd_pct"] < 0.01
    assert figures(tmp_path, h2=0.006, h3=0.008)["thd_pct"] == pytest.approx(1.0, abs=0.03)


def test_startup_time(tmp_path):
    # the envelope enters 10% of its final value at tau*ln(5) after enable;
    # the figure is the end of the last cycle outside the band, so up to one period later
    fast = figures(tmp_path, tau=5e-6)["startup_us"]
    slow = figures(tmp_path, tau=10e-6, stop=120e-6)["startup_us"]
    assert 5 * np.log(5) <= fast <= 5 * np.log(5) + 1.0
    assert 10 * np.log(5) <= slow <= 10 * np.log(5) + 1.0


def test_startup_counts_from_enable(tmp_path):
    early = signals.table()
    late = signals.table()
    late["v(enable)"] = np.where(late["time"] >= 0.5e-6, 1.2, 0.0)
    a = ip.tran_figures(load(signals.write(tmp_path / "a.dat", early)))["startup_us"]
    b = ip.tran_figures(load(signals.write(tmp_path / "b.dat", late)))["startup_us"]
    assert b == pytest.approx(a + 0.5, abs=0.01)


def test_amp_figures(tmp_path):
    result = amp.figures(load(signals.write(tmp_path / "amp.dat", signals.table(tau=5e-6, amplitude=0.18))))
    assert result["amp_mv"] == pytest.approx(180, rel=2e-3)
    assert 5 * np.log(5) <= result["startup_us"] <= 5 * np.log(5) + 1.0
    with pytest.raises(MeasureError):
        amp.figures(load(signals.write(tmp_path / "slow.dat", signals.table(tau=50e-6, stop=30e-6))))


def test_unsettled_envelope_fails(tmp_path):
    with pytest.raises(MeasureError):
        figures(tmp_path, tau=50e-6, stop=30e-6)


def test_pk_ripple_is_the_largest_in_any_cycle():
    time = np.arange(0, 5e-6, 1e-9)
    edges = np.array([0, 1, 2, 3, 4]) * 1e-6
    for order in ([0.002, 0.010], [0.010, 0.002]):
        pk = np.zeros_like(time)
        pk[(time > 1.2e-6) & (time < 1.3e-6)] = order[0]
        pk[(time > 3.2e-6) & (time < 3.3e-6)] = order[1]
        assert envelope.cycle_ripple(time, pk, edges) == pytest.approx(0.010)


def test_overshoot():
    ends = np.arange(1, 61) * 1e-6
    sizes = np.full(60, 0.200)
    sizes[30:] = 0.220
    sizes[32] = 0.225
    assert envelope.overshoot_pct(ends, sizes, 30.5e-6) == pytest.approx(25.0, abs=0.1)
    sizes[32] = 0.221
    assert envelope.overshoot_pct(ends, sizes, 30.5e-6) == pytest.approx(5.0, abs=0.1)


def test_overshoot_needs_a_step():
    ends = np.arange(1, 61) * 1e-6
    with pytest.raises(MeasureError):
        envelope.overshoot_pct(ends, np.full(60, 0.2), 30.5e-6)


def test_no_oscillation_fails(tmp_path):
    with pytest.raises(MeasureError):
        figures(tmp_path, amplitude=0.0)


@pytest.mark.parametrize("name", ["garbled.dat", "short_row.dat", "time_backwards.dat", "missing.dat"])
def test_bad_tables_fail(name):
    with pytest.raises(MeasureError):
        load(f"{CASES}/{name}")


def test_missing_vector_fails(tmp_path):
    columns = signals.table()
    del columns["v(vcm)"]
    with pytest.raises(MeasureError):
        ip.tran_figures(load(signals.write(tmp_path / "tran.dat", columns)))


def test_centre_step_over_whole_cycles():
    time = np.arange(0, 20e-6, 2e-9)
    for shift in (0.03, -0.011):
        node = 1.5 + 0.2 * np.sin(2 * np.pi * 0.86e6 * time) + shift * (time > 10e-6)
        assert powerup.centre_step(time, node, 10e-6) == pytest.approx(shift, abs=1e-3)


def test_centre_step_needs_cycles():
    time = np.arange(0, 12e-6, 2e-9)
    node = 1.5 + 0.2 * np.sin(2 * np.pi * 0.86e6 * time)
    with pytest.raises(MeasureError):
        powerup.centre_step(time, node, 11e-6)


def test_sine_that_stops_fails():
    time = np.arange(0, 40e-6, 2e-9)
    alive = np.sin(2 * np.pi * 1e6 * time) * (time < 25e-6)
    with pytest.raises(MeasureError):
        sine.analyse(time, 0.2 * alive + 0.001 * np.sin(2 * np.pi * 3.1e6 * time))
    assert sine.analyse(time, 0.2 * np.sin(2 * np.pi * 1e6 * time))["amplitude"] == pytest.approx(0.2, rel=1e-3)


def test_settled_amplitude_needs_a_steady_envelope(tmp_path):
    steady = load(signals.write(tmp_path / "a.dat", signals.table(tau=2e-6)))
    assert ip.settled(steady)[3]["amplitude"] == pytest.approx(0.2, rel=2e-3)
    # 30 us time constant: the last ten cycles still grow by 3%
    moving = load(signals.write(tmp_path / "b.dat", signals.table(tau=30e-6)))
    with pytest.raises(MeasureError):
        ip.settled(moving)


def test_check_steady_band():
    ends = np.arange(1, 21) * 1e-6
    flat = np.full(20, 0.2)
    assert envelope.check_steady(ends, flat, 5e-6, 20e-6) == pytest.approx(0.2)
    for drift in (0.006, -0.006):
        sizes = flat + drift * np.arange(20) / 19
        with pytest.raises(MeasureError):
            envelope.check_steady(ends, sizes, 0, 20e-6)
    assert envelope.check_steady(ends, flat + 0.002 * np.arange(20) / 19, 0, 20e-6) == pytest.approx(0.201, abs=1e-3)


def test_overshoot_needs_a_steady_envelope_before_the_step():
    ends = np.arange(1, 61) * 1e-6
    sizes = np.full(60, 0.200)
    sizes[30:] = 0.220
    sizes[20:30] = np.linspace(0.18, 0.2, 10)
    with pytest.raises(MeasureError):
        envelope.overshoot_pct(ends, sizes, 30.5e-6)


def restart_table(dead=True, pulse=True):
    columns = signals.table(stop=60e-6)
    t = columns["time"]
    if dead:
        # the sine stops between 10 and 30 us
        gap = (t > 10e-6) & (t < 30e-6)
        for name in ("v(v1)", "v(v2)"):
            columns[name] = np.where(gap, signals.VCM, columns[name])
    run = np.where(t > 2e-6, 3.3, 0.0)
    if pulse:
        run = np.where((t > 14e-6) & (t < 15.5e-6), 0.0, run)
    columns["v(xdut.run_h)"] = run
    columns["v(arefs)"] = signals.VCM + np.where(t > 30e-6, 0.2, 0.0)
    return columns


def test_restart_figures(tmp_path):
    result = restart.figures(load(signals.write(tmp_path / "r.dat", restart_table())))
    assert result["restart_pulses_before_aref"] == 1
    assert result["restart_dead_mv"] < 1
    assert result["restart_v2_amp_mv"] == pytest.approx(200, rel=5e-3)
    live = restart.figures(load(signals.write(tmp_path / "l.dat", restart_table(dead=False, pulse=False))))
    assert live["restart_pulses_before_aref"] == 0
    assert live["restart_dead_mv"] > 100


def test_restart_needs_the_aref_step(tmp_path):
    columns = restart_table()
    columns["v(arefs)"] = np.full_like(columns["time"], signals.VCM)
    with pytest.raises(MeasureError):
        restart.figures(load(signals.write(tmp_path / "r.dat", columns)))


def test_phase_gap():
    time = np.arange(0, 4e-6, 1e-9)
    phase = (time % 1e-6) / 1e-6
    first = phase < 0.49
    second = (phase > 0.5) & (phase < 0.995)
    # 10 ns after the first phase, 5 ns after the second
    assert offset.smallest_gap(time, first, second) == pytest.approx(5e-9, abs=1.5e-9)
    assert offset.smallest_gap(time, second, first) == pytest.approx(5e-9, abs=1.5e-9)
    assert offset.smallest_gap(time, first, second | (phase < 0.01)) == 0.0
    with pytest.raises(MeasureError):
        offset.smallest_gap(time, first, np.zeros_like(first))


def offset_table(amplitude, tail=0.0):
    time = np.arange(0, 50e-6, 1e-9)
    phase = (time % 1e-6) / 1e-6
    low = np.where(phase < 0.49, 3.3, 0.0)
    high = np.where((phase > 0.5) & (phase < 0.99), 3.3, 0.0)
    return {
        "time": time,
        "v(amp)": amplitude + tail * (time - 50e-6) / 10e-6,
        "v(vdd)": np.full_like(time, 3.3),
        "v(xpk.ga_n)": low,
        "v(xpk.ga_p)": 3.3 - low,
        "v(xpk.gb_n)": high,
        "v(xpk.gb_p)": 3.3 - high,
    }


def test_offset_figures():
    assert offset.figures(offset_table(0.203))["offset_mv"] == pytest.approx(3.0, abs=1e-6)
    assert offset.figures(offset_table(0.195))["offset_mv"] == pytest.approx(-5.0, abs=1e-6)
    with pytest.raises(MeasureError):
        offset.figures(offset_table(0.2, tail=0.002))


def span_table(tmp_path, name, tau):
    from meas.powerup import PLATES
    columns = signals.table(tau=tau)
    for index, plate in enumerate(PLATES):
        columns[plate] = np.full_like(columns["time"], 0.1 + 0.01 * index)
    return load(signals.write(tmp_path / name, columns))


def test_span_code_figures(tmp_path):
    from meas import span
    found, missing = span.code_figures(span_table(tmp_path, "a.dat", 2e-6), 0, "fmax_mhz")
    assert missing is None
    assert found["fmax_mhz"] == pytest.approx(1.0, abs=1e-4)
    assert found["v1_amp_code0_mv"] == pytest.approx(200, rel=2e-3)
    assert found["bp_max_code0_v"] == pytest.approx(0.1 + 0.01 * 11, abs=1e-6)


def test_span_unsettled_code_keeps_only_the_plates(tmp_path):
    from meas import span
    found, missing = span.code_figures(span_table(tmp_path, "b.dat", 30e-6), 0, "fmax_mhz")
    assert set(found) == {"bp_max_code0_v"}
    assert missing.startswith("code 0:")
    found, missing = span.code_figures(span_table(tmp_path, "c.dat", 30e-6), 63, "fmin_mhz")
    assert found == {} and missing.startswith("code 63:")


def recovery_table(tmp_path, settle_tau):
    """v1 settling from enable with settle_tau, then stepping 10% at 40 us and
    recovering with a time constant of 2 us."""
    columns = signals.table(stop=70e-6, tau=settle_tau)
    time = columns["time"]
    change = 40e-6
    dip = np.where(time > change, 0.1 * np.exp(-(time - change) / 2e-6), 0.0)
    for name in ("v(v1)", "v(v2)"):
        columns[name] = signals.VCM + (columns[name] - signals.VCM) * (1 - dip)
    return load(signals.write(tmp_path / "powerup.dat", columns)), signals.EN, change


def test_code_recovery(tmp_path):
    table, enable, change = recovery_table(tmp_path, 2e-6)
    # 10% to 5% takes 2 us * ln(2), judged at the end of a cycle, which sizes the
    # envelope half a period late
    assert 2 * np.log(2) <= 1e6 * powerup.recovery(table, enable, change) <= 2 * np.log(2) + 1.5


def test_code_recovery_needs_a_settled_envelope(tmp_path):
    table, enable, change = recovery_table(tmp_path, 30e-6)
    with pytest.raises(MeasureError, match="before the code change"):
        powerup.recovery(table, enable, change)
