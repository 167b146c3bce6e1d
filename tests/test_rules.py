import importlib.util
from pathlib import Path

import pytest

from tests.cases.layouts import ACTIV, IND, METAL, NWELL, PSD, TOP, Drawing, base, metal1_only

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "rules.py"
spec = importlib.util.spec_from_file_location("layout_rules", SCRIPT)
rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rules)


def measure(drawing, tmp_path):
    return {result.rule: result for result in rules.measure(drawing.write(tmp_path / "case.gds"), TOP)}


def only(results, rule, worst, count=1):
    assert results[rule].violations == count
    assert results[rule].worst_um == pytest.approx(worst, abs=0.002)
    assert [name for name, result in results.items() if result.violations and name != rule] == []


# latch-up tie distance

def test_far_nplus_breaks_lu_b(tmp_path):
    # nearest edge 25 um from the tie, farthest 27 um
    results = measure(Drawing().tie(0, 0).nplus(26, 0, 28, 1).box(METAL["Metal1"], 0, 5, 0.2, 7), tmp_path)
    only(results, "LU.b", 27.0)


def test_every_part_of_nplus_counts(tmp_path):
    # starts 5 um from the tie and runs to 30 um
    results = measure(base().nplus(6, 0, 31, 1), tmp_path)
    only(results, "LU.b", 30.0)


def test_nplus_within_reach_passes(tmp_path):
    results = measure(base().nplus(16, 0, 18, 1), tmp_path)
    assert results["LU.b"].violations == 0
    assert results["LU.b"].worst_um == pytest.approx(17.0, abs=0.002)


def test_diagonal_distance_is_euclidian(tmp_path):
    # the far corner lies 20 um from the tie along x and along y
    results = measure(base().nplus(20, 20, 21, 21), tmp_path)
    only(results, "LU.b", 20 * 2 ** 0.5)


def test_nplus_in_a_well_and_p_plus_taps_are_not_counted(tmp_path):
    drawing = base().nplus(40, 0, 42, 1).box(NWELL, 39, -1, 43, 2)
    drawing.box(ACTIV, 80, 0, 81, 1).box(PSD, 79.9, -0.1, 81.1, 1.1)
    assert measure(drawing, tmp_path)["LU.b"].violations == 0


def test_p_plus_in_a_well_is_no_tie(tmp_path):
    drawing = Drawing().tie(0, 0).nplus(39, 0, 40, 1).box(METAL["Metal1"], 0, 5, 0.2, 7)
    drawing.box(ACTIV, 45, 0, 46, 1).box(PSD, 44.9, -0.1, 46.1, 1.1).box(NWELL, 44, -1, 47, 2)
    only(measure(drawing, tmp_path), "LU.b", 39.0)


def test_no_tie_breaks_lu_b(tmp_path):
    results = measure(Drawing().nplus(0, 0, 1, 1).box(METAL["Metal1"], 0, 5, 0.2, 7), tmp_path)
    assert results["LU.b"].violations == 1
    assert results["LU.b"].worst_um == float("inf")


# wide-metal spaces

def test_metal1_wide_space(tmp_path):
    # 0.4 um is wide on Metal1; 0.20 um is legal beside a narrow line but not beside this one
    only(measure(base().lines("Metal1", 30, 0.4, 0.2, 0.20, 1.5), tmp_path), "M1.e", 0.20)


@pytest.mark.parametrize("n", [2, 3, 4, 5])
def test_metaln_wide_space(tmp_path, n):
    # 0.23 um is legal beside a wide Metal1 line but not beside a wide Metal2 to Metal5 one
    only(measure(base().lines(f"Metal{n}", 30, 0.5, 0.2, 0.23, 1.5), tmp_path), f"M{n}.e", 0.23)


@pytest.mark.parametrize("n", [1, 3])
def test_very_wide_space(tmp_path, n):
    only(measure(base().lines(f"Metal{n}", 30, 12, 0.3, 0.5, 15), tmp_path), f"M{n}.f", 0.5)


def test_topmetal2_wide_space(tmp_path):
    only(measure(base().lines("TopMetal2", 30, 6, 2, 4, 60), tmp_path), "TM2.bR", 4.0)


def test_inductor_topmetal2_is_not_a_wide_line(tmp_path):
    drawing = base().lines("TopMetal2", 30, 6, 2, 4, 60).box(IND, 29, -1, 37, 61)
    assert measure(drawing, tmp_path)["TM2.bR"].violations == 0


def test_two_wide_lines_facing(tmp_path):
    only(measure(base().lines("Metal2", 30, 0.5, 0.5, 0.22, 2), tmp_path), "M2.e", 0.22)


def test_near_misses_pass(tmp_path):
    drawing = base().nplus(16, 0, 18, 1)

    # space at the rule, width and run just inside it, and each inside half or twice its value
    drawing.lines("Metal1", 30, 0.4, 0.2, 0.22, 1.5, y=0)
    drawing.lines("Metal1", 30, 0.25, 0.25, 0.19, 2, y=10)
    drawing.lines("Metal1", 30, 0.4, 0.2, 0.19, 0.9, y=20, length=2)
    drawing.lines("Metal1", 30, 12, 0.3, 0.7, 15, y=30)
    drawing.lines("Metal1", 30, 8, 0.3, 0.5, 15, y=60)
    drawing.lines("Metal1", 30, 12, 0.3, 0.5, 9, y=90, length=30)
    for n in range(2, 6):
        drawing.lines(f"Metal{n}", 30, 0.5, 0.2, 0.24, 1.5, y=0)
        drawing.lines(f"Metal{n}", 30, 0.35, 0.35, 0.22, 2, y=10)
        drawing.lines(f"Metal{n}", 30, 0.5, 0.2, 0.22, 0.9, y=20, length=2)
        drawing.lines(f"Metal{n}", 30, 12, 0.3, 0.7, 15, y=30)
        drawing.lines(f"Metal{n}", 30, 8, 0.3, 0.5, 15, y=60)
        drawing.lines(f"Metal{n}", 30, 12, 0.3, 0.5, 9, y=90, length=30)
    drawing.lines("TopMetal2", 30, 6, 2, 5.5, 60, y=0)
    drawing.lines("TopMetal2", 30, 4.5, 2, 3, 60, y=100)
    drawing.lines("TopMetal2", 30, 6, 2, 3, 45, y=200, length=60)

    results = measure(drawing, tmp_path)
    assert {name: result.violations for name, result in results.items() if result.violations} == {}
    assert results["LU.b"].worst_um == pytest.approx(17.0, abs=0.002)
    assert results["M1.e"].worst_um == pytest.approx(0.22, abs=0.001)
    assert results["M3.e"].worst_um == pytest.approx(0.24, abs=0.001)
    assert results["M1.f"].worst_um == pytest.approx(0.7, abs=0.001)
    assert results["TM2.bR"].worst_um == pytest.approx(5.5, abs=0.001)


# command line and unreadable input

def test_command_line_exit(tmp_path, capsys):
    assert rules.main([base().write(tmp_path / "pass.gds"), TOP]) == 0
    assert rules.main([base().lines("Metal1", 30, 0.4, 0.2, 0.2, 1.5).write(tmp_path / "fail.gds"), TOP]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 2 * (len(rules.SPACINGS) + 2)
    assert lines[-1] == "rules: 1 violation in top"


def test_missing_file_fails(tmp_path):
    assert rules.main([str(tmp_path / "none.gds"), TOP]) == 2


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 10)
    assert rules.main([str(path), TOP]) == 2


def test_truncated_file_fails(tmp_path):
    path = Path(base().write(tmp_path / "whole.gds"))
    path.write_bytes(path.read_bytes()[:100])
    assert rules.main([str(path), TOP]) == 2


def test_missing_top_cell_fails(tmp_path):
    assert rules.main([base().write(tmp_path / "case.gds"), "osc_core"]) == 2


def test_no_shapes_on_needed_layers_fails(tmp_path):
    assert rules.main([metal1_only().write(tmp_path / "a.gds"), TOP]) == 2
    assert rules.main([Drawing().tie(0, 0).write(tmp_path / "b.gds"), TOP]) == 2
