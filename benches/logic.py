#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "logic.txt"
RTL = ROOT / "rtl" / "trim.sv"
BENCH = ROOT / "benches" / "logic_bench.sv"
RESET = ROOT / "benches" / "logic_reset.sv"

# MODEL=path runs the bench on another copy of the model
MODEL = Path(os.environ.get("MODEL") or ROOT / "model" / "ishquadosc_model.sv")

# the model's other parameters do not bear on the search
MODEL_SETTINGS = ["+amp_v=0.2", "+h2=0", "+h3=0", "+v2_ratio=1", "+phase_deg=90", "+tstart_s=20e-6"]

COLUMNS = ["case", "scenario", "f0", "f63", "spread", "target", "expect"]


def read_cases(path):
    cases = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        fields = line.split()
        if len(fields) != len(COLUMNS):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, {len(COLUMNS)} expected")
        case = dict(zip(COLUMNS, fields))
        spread = float(case["spread"])
        a_s = 1.0 / (float(case["f0"]) * 1e6 * spread)
        slowest = 1.0 / (float(case["f63"]) * 1e6 * spread)
        case["a_s"] = a_s
        case["b_s"] = (slowest - a_s) / 63
        int(case["target"])
        cases.append(case)
    if not cases:
        raise ValueError(f"{path}: no cases")
    return cases


def run(command, work):
    result = subprocess.run(command, cwd=work, capture_output=True, text=True)
    output = result.stdout + result.stderr
    if result.returncode != 0:
        sys.stdout.write(output)
        raise RuntimeError(f"{command[0]} exited with {result.returncode}")
    return output


def result(output, pattern, shown, missing):
    """The one count that pattern finds in a simulation's output, after echoing
    its lines that start with shown; None, with the output, when it is not
    there exactly once."""
    found = re.findall(pattern, output, re.M)
    for line in output.splitlines():
        if line.startswith(shown):
            print(line)
    if len(found) != 1:
        sys.stdout.write(output)
        print(f"logic: {missing}")
        return None
    return int(found[0])


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    work.mkdir(parents=True, exist_ok=True)
    for source in (RTL, BENCH, RESET, MODEL, CASES):
        if not source.is_file():
            print(f"logic: {source} is missing")
            return 1

    cases = read_cases(CASES)
    run(["iverilog", "-g2012", "-o", "logic_bench.vvp", "-s", "logic_bench",
         str(RTL), str(MODEL), str(BENCH)], work)
    run(["iverilog", "-g2012", "-o", "logic_reset.vvp", "-s", "logic_reset",
         str(RTL), str(RESET)], work)

    failures = 0
    for case in cases:
        output = run(["vvp", "-n", "logic_bench.vvp",
                      f"+case={case['case']}", f"+scenario={case['scenario']}",
                      f"+expect={case['expect']}", f"+target={case['target']}",
                      f"+a_s={case['a_s']:.9e}", f"+b_s={case['b_s']:.9e}"] + MODEL_SETTINGS, work)
        count = result(output, rf"^case_failures {re.escape(case['case'])} (\d+)$", "case ",
                       f"case {case['case']} printed no result")
        if count is None:
            return 1
        failures += count

    output = run(["vvp", "-n", "logic_reset.vvp"], work)
    unknown = result(output, r"^x_outputs = (\d+)$", "reset test", "the reset test printed no x_outputs")
    if unknown is None:
        return 1

    print(f"logic: {len(cases)} cases")
    print(f"failures = {failures}")
    print(f"x_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError, RuntimeError) as error:
        print(f"logic: {error}")
        sys.exit(1)
