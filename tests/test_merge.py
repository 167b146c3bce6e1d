"""layout/merge.py: parallel fingers of the extraction become one instance with m."""

import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import merge  # noqa: E402

CASE = Path(__file__).parent / "cases" / "fingers.spice"


def instances(lines):
    return {line.split()[0]: line for line in lines if line[:1] in "XC"}


def test_fingers_join_with_their_sums():
    out, joined = merge.merge(CASE.read_text().splitlines(keepends=True))
    found = instances(out)
    assert joined == 2
    assert set(found) == {"X0", "X3", "X4", "C0"}
    sizes = dict(word.split("=") for word in found["X0"].split()[6:])
    assert sizes["m"] == "3"
    # drain a: 1 + 1 + 2 pF and 4 + 4 + 6 um over three fingers; source vdd: 2 + 3 + 3 pF, 6 + 8 + 8 um
    assert merge.number(sizes["ad"]) == pytest.approx(4e-12 / 3)
    assert merge.number(sizes["as"]) == pytest.approx(8e-12 / 3)
    assert merge.number(sizes["pd"]) == pytest.approx(14e-6 / 3)
    assert merge.number(sizes["ps"]) == pytest.approx(22e-6 / 3)
    assert sizes["w"] == "2u" and sizes["l"] == "1u" and sizes["pre_layout"] == "0"


def test_other_lines_stay_as_written():
    out, _ = merge.merge(CASE.read_text().splitlines(keepends=True))
    found = instances(out)
    assert found["X4"] == "X4 a vss cap_cmim l=9.29u w=9.29u\n"
    assert found["C0"] == "C0 a vss 1.5f\n"
    assert "m=" not in found["X3"]
    assert out[-1] == ".ends cell\n"


def test_a_transistor_without_its_areas_stops_it():
    with pytest.raises(ValueError):
        merge.merge(["X9 a g s b sg13_hv_nmos w=1u l=1u\n"])


def test_a_netlist_without_the_core_fails(tmp_path):
    done = subprocess.run([sys.executable, str(Path(merge.__file__)), str(CASE), str(tmp_path / "out.spice")],
                          capture_output=True, text=True)
    assert done.returncode != 0 and "no osc_core" in done.stderr
