"""Prints the CPU time of each bench of a sign-off run, its faults' runs among them,
as a Markdown table. A run whose log is missing or gives no time fails the script,
so that no run counts as free."""

import argparse
import json
import os
import re
import statistics
import sys
from pathlib import Path

ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = (\S+)", re.MULTILINE)
COMMAND_CPU = re.compile(r"^cpu_\w+_s = (\S+)", re.MULTILINE)
TRAN = re.compile(r"^\s*\.?tran\s+\S+\s+(\S+)", re.IGNORECASE | re.MULTILINE)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class BudgetError(RuntimeError):
    pass


def seconds(word):
    """An ngspice time such as 60u or 2.5e-5."""
    match = re.fullmatch(r"([-+\d.eE]+?)([fpnum]?)s?", word.lower())
    if not match:
        raise BudgetError(f"not a time: {word!r}")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def read(path):
    try:
        return path.read_text(errors="replace")
    except OSError as error:
        raise BudgetError(f"{path}: {error.strerror}") from None


def records(folder):
    """The stop time of every transient in the run's decks, in us."""
    stops = []
    for deck in sorted(folder.glob("*.sp")):
        stops += [1e6 * seconds(stop) for stop in TRAN.findall(read(deck))]
    return stops


def cpu_time(folder):
    """CPU seconds of one run and how they were found.

    'rusage time' after a transient makes ngspice print its analysis time, which is
    CPU time; a reset between two transients starts it again, so the printed times are
    summed. A command bench prints cpu_<run>_s for each simulation it starts. Where
    neither is printed, the time from the run's command file to its log's last write
    is taken, which is wall clock and only as good as the machine was idle."""
    command = folder / "command.log"
    deck = folder / "run.log"
    log = command if (folder / "command.log.cmd").exists() else deck
    text = read(log)
    found = COMMAND_CPU.findall(text) if log == command else ANALYSIS.findall(text)
    if found:
        return sum(float(value) for value in found), "ngspice" if log == deck else "command"
    started = log.with_name(log.name + ".cmd")
    try:
        elapsed = log.stat().st_mtime - started.stat().st_mtime
    except OSError as error:
        raise BudgetError(f"{error.filename}: {error.strerror}") from None
    if elapsed <= 0:
        raise BudgetError(f"{log}: no CPU time printed and no elapsed time")
    return elapsed, "wall clock"


def runs(root):
    """(bench label, run folder) of every simulation run under root."""
    found = []
    for cmd in sorted(root.rglob("*.log.cmd")):
        if cmd.name not in ("run.log.cmd", "command.log.cmd"):
            continue
        parts = cmd.parent.relative_to(root).parts
        if "spec" not in parts or len(parts) < parts.index("spec") + 3:
            continue
        bench = parts[parts.index("spec") + 1]
        if parts[0] == "faults":
            bench = f"{bench} (fault {parts[1]})"
        found.append((bench, cmd.parent))
    if not found:
        raise BudgetError(f"{root}: no simulation runs found")
    return found


def check_times(root, sim):
    """Wall seconds of each check of the run, from its report.json."""
    report = root / "report.json"
    if sim and not report.exists():
        return {}
    try:
        checks = json.loads(read(report))["checks"]
        return {name: float(result["seconds"]) for name, result in checks.items()}
    except (ValueError, KeyError, TypeError) as error:
        raise BudgetError(f"{report}: unreadable ({error})") from None


def table(roots, sim=False):
    roots = [roots] if isinstance(roots, Path) else roots
    benches = {}
    for bench, folder in [run for root in roots for run in runs(root)]:
        cpu, source = cpu_time(folder)
        entry = benches.setdefault(bench, {"cpu": [], "records": set(), "sources": set()})
        entry["cpu"].append(cpu / 60)
        entry["records"].add("+".join(f"{stop:g}" for stop in records(folder)) or "-")
        entry["sources"].add(source)

    lines = ["| bench | runs | record, us | CPU min per run, mean | max | CPU min in all | timed by |",
             "|---|---|---|---|---|---|---|"]
    total = 0.0
    for bench in sorted(benches, key=lambda name: (" (fault" in name, name)):
        entry = benches[bench]
        minutes = entry["cpu"]
        total += sum(minutes)
        lines.append(f"| {bench} | {len(minutes)} | {', '.join(sorted(entry['records']))} | "
                     f"{statistics.mean(minutes):.1f} | {max(minutes):.1f} | {sum(minutes):.1f} | "
                     f"{', '.join(sorted(entry['sources']))} |")
    lines.append(f"| total | {sum(len(entry['cpu']) for entry in benches.values())} | | | | {total:.1f} | |")

    checks = {name: seconds for root in roots for name, seconds in check_times(root, sim).items()}
    if checks and len(roots) == 1:
        lines.append("")
        lines.append("| check | wall min |")
        lines.append("|---|---|")
        lines += [f"| {name} | {value / 60:.1f} |" for name, value in checks.items()]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="CPU time of each bench of a sign-off run")
    parser.add_argument("folders", type=Path, nargs="+",
                        help="build/signoff/ishquadosc, or the --out folders of signoff sim runs")
    parser.add_argument("--sim", action="store_true", help="signoff sim folders, which have no report.json")
    args = parser.parse_args()
    try:
        print(table(args.folders, args.sim))
    except BudgetError as error:
        print(f"budget: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
