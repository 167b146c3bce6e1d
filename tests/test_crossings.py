import importlib.util

spec = importlib.util.spec_from_file_location("report", "crossings/report.py")
report = importlib.util.module_from_spec(spec)
spec.loader.exec_module(report)

SPAN = {"fmax_mhz": 1.6436, "fmin_mhz": 0.7351, "v1_amp_code0_mv": 201.5, "v1_amp_code63_mv": 200.2,
        "bp_max_code0_v": 0.488}


def corner(name):
    return next(corner for corner in report.crossings() if corner["name"] == name)


def write_run(base, bench, name, figures, code, log_lines=()):
    folder = base / bench / name / "spec" / bench / name
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("".join(f"{key} = {value}\n" for key, value in figures.items()))
    logs = base / "logs"
    logs.mkdir(exist_ok=True)
    (logs / f"{bench}.{name}.log").write_text("\n".join(log_lines) + "\n")
    (logs / f"{bench}.{name}.rc").write_text(f"{code}\n")


def test_span_run_that_went_through(tmp_path):
    write_run(tmp_path, "span", "ff_3v0_85", SPAN, 0,
              ["row span_high, met: 1.6436 MHz (at least 1.1) at ff_3v0_85"])
    shown, statement, complete = report.run_result(tmp_path, "span", corner("ff_3v0_85"), report.rows())
    assert "fmax_mhz 1.644" in shown and "bp_max_code0_v 0.488" in shown
    assert statement == "works, span_high met"
    assert complete


def test_stopped_run_names_the_stop(tmp_path):
    write_run(tmp_path, "span", "ff_3v0_85", {"bp_max_code0_v": 0.51}, 1,
              ["span ff_3v0_85: ngspice stopped: Timestep too small; see build/crossings/span/ff_3v0_85"])
    shown, statement, complete = report.run_result(tmp_path, "span", corner("ff_3v0_85"), report.rows())
    assert statement.startswith("signoff sim exited with 1: ngspice stopped: Timestep too small")
    assert "no value for fmax_mhz, fmin_mhz, v1_amp_code0_mv, v1_amp_code63_mv" in statement
    assert not complete


def test_missing_run_is_named(tmp_path):
    (tmp_path / "revision").write_text("abc1234\n")
    write_run(tmp_path, "tran", "ff_3v0_85", {"thd_pct": 0.2}, 0)
    text, failed = report.write(tmp_path)
    assert "| ishquadosc | tran | ff_3v0_85 |" in text
    not_run = text.split("Not run at this revision: ")[1]
    assert "tran at ss_3v6_m20 and" in not_run and ", span." in not_run
    assert any(run.startswith("tran at ff_3v0_85: no value for startup_us") for run in failed)


def test_span_is_a_crossings_bench(capsys, monkeypatch):
    monkeypatch.setattr("sys.argv", ["report.py", "--list", "span"])
    assert report.main() == 0
    assert "span ff_3v0_85" in capsys.readouterr().out.splitlines()


def test_list_of_one_crossing(capsys, monkeypatch):
    monkeypatch.setattr("sys.argv", ["report.py", "--list", "tran", "span", "--crossings", "ff_3v0_85"])
    assert report.main() == 0
    assert capsys.readouterr().out.splitlines() == ["tran ff_3v0_85", "span ff_3v0_85"]


def test_row_of_another_corner_does_not_fail_the_run(tmp_path):
    figures = {"startup_us": 21.77, "thd_pct": 0.2997, "phase_deg": 90.9, "f_mhz": 1.1245, "v1_amp_mv": 201.1,
               "v2_amp_mv": 207.7, "power_mw": 2.415}
    write_run(tmp_path, "tran", "ff_3v0_85", figures, 1,
              ["row startup, met on the schematic: 21.7711 us (at most 60) at ff_3v0_85",
               "row thd, met on the schematic: 0.299734 % (at most 1) at ff_3v0_85",
               "row main_tt, missed on the schematic: 1.12449 MHz (at least 0.97, at most 1.03) at ff_3v0_85"])
    shown, statement, complete = report.run_result(tmp_path, "tran", corner("ff_3v0_85"), report.rows())
    assert statement == "works, startup and thd met; main_tt, a row of tt_3v3_27 only, reads 1.12449 MHz"
    assert complete


def test_missed_row_fails_the_run(tmp_path):
    write_run(tmp_path, "span", "ff_3v0_85", SPAN, 1,
              ["row amplitude_code0, missed on the schematic: 240 mV (at least 170, at most 230) at ff_3v0_85"])
    shown, statement, complete = report.run_result(tmp_path, "span", corner("ff_3v0_85"), report.rows())
    assert statement == "row amplitude_code0 missed on the schematic: 240 mV (at least 170, at most 230)"
    assert not complete


def test_figures_left_out_give_the_post_script_reason(tmp_path):
    figures = {name: value for name, value in SPAN.items() if "code0_mv" not in name and name != "fmax_mhz"}
    write_run(tmp_path, "span", "ff_3v0_85", figures, 1,
              ["row span_high, not measured: 1 of 1 runs gave no value: at ff_3v0_85, no line 'fmax_mhz = number' "
               "was printed; see build/crossings/span/ff_3v0_85/spec/span/ff_3v0_85/run.log"])
    post = tmp_path / "span" / "ff_3v0_85" / "spec" / "span" / "ff_3v0_85" / "post.log"
    post.write_text("span: not measured at code 0: the envelope moves by 60.1% in the window\n")
    shown, statement, complete = report.run_result(tmp_path, "span", corner("ff_3v0_85"), report.rows())
    assert statement == ("row span_high not measured; no value for fmax_mhz, v1_amp_code0_mv "
                         "(not measured at code 0: the envelope moves by 60.1% in the window)")
    assert not complete


def test_stop_whose_message_holds_an_equals_sign(tmp_path):
    write_run(tmp_path, "span", "sf_3v6_m20_vddl1v08", {"fmin_mhz": 0.66}, 1,
              ["span sf_3v6_m20_vddl1v08: ngspice: doAnalyses: TRAN:  Timestep too small; time = 2.58381e-05, "
               "timestep = 6.25e-21: trouble with node \"vdd\"; see build/crossings/span",
               "row span_high, not measured: 1 of 1 runs gave no value"])
    _, statement, complete = report.run_result(tmp_path, "span", corner("sf_3v6_m20_vddl1v08"), report.rows())
    assert statement.startswith("signoff sim exited with 1: ngspice: doAnalyses: TRAN:  Timestep too small; time = 2.58381e-05")
    assert not complete


def test_figure_line_is_no_complaint(tmp_path):
    write_run(tmp_path, "span", "ff_3v0_85", SPAN, 1,
              ["span ff_3v0_85: fmin_mhz=0.83444, v1_amp_code63_mv=200.58",
               "row span_high, not measured: 1 of 1 runs gave no value"])
    _, statement, _ = report.run_result(tmp_path, "span", corner("ff_3v0_85"), report.rows())
    assert not statement.startswith("signoff sim exited")
