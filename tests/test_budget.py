import importlib.util
import json
import os

import pytest

spec = importlib.util.spec_from_file_location("budget", "doc/budget.py")
budget = importlib.util.module_from_spec(spec)
spec.loader.exec_module(budget)


def deck_run(root, bench, point, analysis, stops=("60u",)):
    folder = root / "spec" / bench / point
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("* deck\n.control\n" + "".join(f"tran 2n {stop} 0 5n uic\n" for stop in stops) + ".endc\n")
    (folder / "run.log.cmd").write_text("cd here && ngspice -b run.sp\n")
    (folder / "run.log").write_text("".join(f"Total analysis time (seconds) = {value}\n" for value in analysis))
    return folder


def command_run(root, bench, point, figures):
    folder = root / "spec" / bench / point
    folder.mkdir(parents=True)
    (folder / "core0.sp").write_text("* block\n.control\ntran 2n 1.6e-05 0 5n\n.endc\n")
    (folder / "command.log.cmd").write_text("cd here && python3 -m model.fit\n")
    (folder / "command.log").write_text("".join(f"cpu_{name}_s = {value}\n" for name, value in figures.items()))
    return folder


def test_table(tmp_path):
    deck_run(tmp_path, "tran", "tt_3v3_27", [360])
    deck_run(tmp_path, "tran", "ss_3v0_m20", [480])
    deck_run(tmp_path, "span", "tt_3v3_27", [300, 240], stops=("70u", "70u"))
    command_run(tmp_path, "model", "tt_3v3_27", {"core0": 18, "core63": 24, "code32": 438})
    deck_run(tmp_path / "faults" / "code_bits_swapped" / "run", "tran", "tt_3v3_27", [420])
    (tmp_path / "report.json").write_text(json.dumps({"checks": {"spec": {"seconds": 1800.0}}}))
    lines = budget.table(tmp_path).splitlines()
    assert "| tran | 2 | 60 | 7.0 | 8.0 | 14.0 | ngspice |" in lines
    assert "| span | 1 | 70+70 | 9.0 | 9.0 | 9.0 | ngspice |" in lines
    assert "| model | 1 | 16 | 8.0 | 8.0 | 8.0 | command |" in lines
    assert "| tran (fault code_bits_swapped) | 1 | 60 | 7.0 | 7.0 | 7.0 | ngspice |" in lines
    assert "| total | 5 | | | | 38.0 | |" in lines
    assert "| spec | 30.0 |" in lines


def test_wall_clock_without_a_printed_time(tmp_path):
    folder = deck_run(tmp_path, "tran", "tt_3v3_27", [])
    os.utime(folder / "run.log.cmd", (1000, 1000))
    os.utime(folder / "run.log", (1600, 1600))
    assert "| tran | 1 | 60 | 10.0 | 10.0 | 10.0 | wall clock |" in budget.table(tmp_path, sim=True).splitlines()


def test_missing_log_fails(tmp_path):
    folder = deck_run(tmp_path, "tran", "tt_3v3_27", [360])
    (folder / "run.log").unlink()
    with pytest.raises(budget.BudgetError):
        budget.table(tmp_path, sim=True)


def test_missing_report_fails(tmp_path):
    deck_run(tmp_path, "tran", "tt_3v3_27", [360])
    with pytest.raises(budget.BudgetError):
        budget.table(tmp_path)
    assert budget.table(tmp_path, sim=True)


def test_several_sim_folders(tmp_path):
    deck_run(tmp_path / "a", "tran", "tt_3v3_27", [360])
    deck_run(tmp_path / "b", "tran", "ss_3v0_m20", [480])
    assert "| tran | 2 | 60 | 7.0 | 8.0 | 14.0 | ngspice |" in budget.table([tmp_path / "a", tmp_path / "b"], sim=True).splitlines()
