"""Writes doc/crossings.md from the runs of make crossings in build/crossings."""

import argparse
import re
import sys
import tomllib
from pathlib import Path

CONFIG = Path("crossings/crossings.toml")
LIMITS = Path("signoff/ishquadosc.limits.toml")
OWN = Path("signoff/ishquadosc.toml")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
# the line of figures that signoff sim prints for a run that finished
FIGURE_LIST = re.compile(r"^[A-Za-z_]\w*=\S+?(?:, [A-Za-z_]\w*=\S+?)*$")
ROW = re.compile(r"^row (\S+), ([^:]+): (.*)$")
PROCESS = {"ss": "slow", "ff": "fast", "tt": "typical", "sf": "slow n, fast p", "fs": "fast n, slow p"}
PASSIVES = {"bcs": "best-case", "wcs": "worst-case"}

# block, bench, figures shown
BENCHES = [
    ("cccii", "cccii_window", ["window_mv", "y_lo_v", "y_hi_v", "follow_gain", "offset_mv"]),
    ("cccii", "cccii_hd", ["hd2_pct", "hd3_pct", "hd2n_pct", "hd3n_pct", "iz_pk_ua"]),
    ("osc_core", "core", ["f_mhz", "phase_deg", "v1_amp_mv", "v2_amp_mv", "f_code0_mhz", "f_code63_mhz",
                          "core_ua", "ib1_ua"]),
    ("buf, vcm_gen", "stab", ["buf_pm_deg", "vcm_pm_deg", "vcmi_loop_pm_deg", "zout_vcm_ohm", "zout_vcmi_ohm",
                              "vcm_v"]),
    ("bias", "bias", ["start_us", "ib2_ua", "ib3_ua", "ib1_preset_ua", "en_h_on_v", "dis_l_off_v"]),
    ("zcd, peak_det, agc_ota", "loop", ["zcd_delay_rise_ns", "zcd_delay_fall_ns", "pk_err_mv", "pk_pref_mv",
                                        "ib1_max_ua", "ib1_min_ua", "restart_count",
                                        "restart_count_after_resume"]),
    ("peak_det, agc_ota", "agc_offset", ["offset_mv", "pd_gap_ns"]),
    ("ishquadosc", "tran", ["startup_us", "thd_pct", "phase_deg", "f_mhz", "v1_amp_mv", "v2_amp_mv",
                            "power_mw"]),
    ("ishquadosc", "span", ["fmax_mhz", "fmin_mhz", "v1_amp_code0_mv", "v1_amp_code63_mv", "bp_max_code0_v"]),
]

# budgets that no locked row holds
CONVEYOR_HD_PCT = 0.15
VCM_IMPEDANCE_OHM = 100
ZCD_DELAY_NS = 20
OTA_OFFSET_MV = 5


class ReportError(RuntimeError):
    pass


def crossings():
    """The corners that crossings.toml adds to the sign-off configuration."""
    if not CONFIG.is_file():
        raise ReportError(f"no {CONFIG}")
    corners = tomllib.loads(CONFIG.read_text()).get("corner", [])
    if not corners:
        raise ReportError(f"{CONFIG} adds no corner")
    return corners


def rows():
    """The locked rows and the configuration's own, by name."""
    found = {}
    for path in (LIMITS, OWN):
        if not path.is_file():
            raise ReportError(f"no {path}")
        found.update({row["name"]: row for row in tomllib.loads(path.read_text()).get("spec", [])})
    return found


def describe(corner):
    passives = PASSIVES[corner["res"]] if corner.get("res") == corner.get("cap") else "mixed"
    return (f"{PROCESS[corner['process']]} MOS, vdd {corner['vdd']:.1f} V, vddl {corner['params']['vddl']:.2f} V, "
            f"{corner['temp']:g} C, {passives} resistors and capacitors")


def read_figures(folder):
    figures = {}
    for log in sorted(folder.rglob("*.log")):
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if match:
                figures[match.group(1)] = float(match.group(2))
    return figures


def read_reasons(folder, bench):
    """What a bench's post script said about figures that it left out."""
    head = f"{bench}: "
    reasons = []
    for log in sorted(folder.rglob("*.log")):
        reasons += [line[len(head):] for line in log.read_text(errors="replace").splitlines() if line.startswith(head)]
    return reasons


def read_rows(log):
    verdicts = []
    for line in log.read_text(errors="replace").splitlines():
        match = ROW.match(line)
        if match:
            verdicts.append(match.groups())
    return verdicts


def read_complaint(log, bench, corner):
    """What signoff sim said about a run that it could not finish, if anything."""
    head = f"{bench} {corner}: "
    for line in log.read_text(errors="replace").splitlines():
        if line.startswith(head) and not FIGURE_LIST.match(line[len(head):]):
            return line[len(head):].split("; see ")[0]
    return None


def low(figures, name, bound):
    return name in figures and figures[name] < bound


def high(figures, name, bound):
    return name in figures and figures[name] > bound


def block_checks(bench, figures, corner, limits, stab):
    """Plain statements where a block stops working or leaves its budget."""
    notes = []
    if bench == "cccii_window" and "vcm_v" in stab and {"y_lo_v", "y_hi_v", "swing_mv"} <= figures.keys():
        half = figures["swing_mv"] / 2000
        if figures["y_lo_v"] > stab["vcm_v"] - half or figures["y_hi_v"] < stab["vcm_v"] + half:
            notes.append(f"the Y window does not hold vcm ({stab['vcm_v']:.3f} V from stab) "
                         f"+-{1000 * half:.0f} mV, so the conveyor clips")
    if bench == "cccii_hd":
        worst = max((figures.get(name, 0) for name in ("hd2_pct", "hd3_pct", "hd2n_pct", "hd3n_pct")))
        if worst > CONVEYOR_HD_PCT:
            notes.append(f"a Z current distortion of {worst:.3g}% is above the conveyor's "
                         f"{CONVEYOR_HD_PCT}% budget")
    if bench == "core":
        if low(figures, "v2_amp_mv", limits["main_all"]["min"]):
            notes.append(f"V2 is below {limits['main_all']['min']:g} mV: the core does not oscillate")
        phase = limits["phase"]
        if "phase_deg" in figures and not phase["min"] <= figures["phase_deg"] <= phase["max"]:
            notes.append(f"the core's phase is outside {phase['min']:g}-{phase['max']:g} deg (row phase)")
        if low(figures, "f_code0_mhz", limits["span_high"]["min"]):
            notes.append(f"the core at code 0 stays under {limits['span_high']['min']:g} MHz (row span_high)")
        if high(figures, "f_code63_mhz", limits["span_low"]["max"]):
            notes.append(f"the core at code 63 stays above {limits['span_low']['max']:g} MHz (row span_low)")
    if bench == "stab":
        for name, net in (("zout_vcm_ohm", "vcm"), ("zout_vcmi_ohm", "vcmi")):
            if high(figures, name, VCM_IMPEDANCE_OHM):
                notes.append(f"{net} has {figures[name]:.0f} Ohm at 1 MHz, above {VCM_IMPEDANCE_OHM} Ohm")
    if bench == "bias":
        if low(figures, "en_h_on_v", 0.9 * corner["vdd"]):
            notes.append("en_h stays below 90% of vdd after enable: the level shifter does not switch")
        if low(figures, "dis_l_off_v", 0.9 * corner["params"]["vddl"]):
            notes.append("dis_l stays below 90% of vddl while disabled")
    if bench == "agc_offset":
        if "offset_mv" in figures and abs(figures["offset_mv"]) > OTA_OFFSET_MV:
            notes.append(f"the loop settles {figures['offset_mv']:.1f} mV from 200 mV, beyond the "
                         f"{OTA_OFFSET_MV} mV budget")
        if "pd_gap_ns" in figures and figures["pd_gap_ns"] <= 0:
            notes.append("a master and its slave conduct together")
    if bench == "loop":
        for name in ("zcd_delay_rise_ns", "zcd_delay_fall_ns"):
            if high(figures, name, ZCD_DELAY_NS):
                notes.append(f"the comparator delay {figures[name]:.1f} ns is above {ZCD_DELAY_NS} ns")
        if low(figures, "restart_count", 1):
            notes.append("no restart while the sine is stopped")
        if high(figures, "restart_count_after_resume", 0):
            notes.append("the start sequence repeats while the sine runs")
    return notes


def run_result(base, bench, corner, limits):
    folder = base / bench / corner["name"]
    log = base / "logs" / f"{bench}.{corner['name']}.log"
    code = base / "logs" / f"{bench}.{corner['name']}.rc"
    if not log.is_file():
        return None
    exit_code = int(code.read_text()) if code.is_file() else None
    figures = read_figures(folder) if folder.is_dir() else {}
    stab = read_figures(base / "stab" / corner["name"]) if (base / "stab" / corner["name"]).is_dir() else {}

    notes = []
    verdicts = read_rows(log)
    missed = [(row, status, text) for row, status, text in verdicts if not status.startswith("met")]
    elsewhere = [verdict for verdict in missed if verdict[0] in limits and "corners" in limits[verdict[0]]]
    missed = [verdict for verdict in missed if verdict not in elsewhere]
    stopped = exit_code != 0 and not (missed or elsewhere)
    complaint = read_complaint(log, bench, corner["name"]) if exit_code != 0 else None
    if stopped or complaint:
        notes.append(f"signoff sim exited with {exit_code}" + (f": {complaint}" if complaint else
                                                               f" (build/crossings/logs/{log.name})"))
    for row, status, text in missed:
        notes.append(f"row {row} {status}" if status.startswith("not measured") else
                     f"row {row} {status}: {text.rsplit(' at ', 1)[0]}")
    wanted = next(shown for _, name, shown in BENCHES if name == bench)
    missing = [name for name in wanted if name not in figures]
    if missing:
        reasons = read_reasons(folder, bench) if folder.is_dir() else []
        notes.append("no value for " + ", ".join(missing) + (f" ({'; '.join(reasons)})" if reasons else ""))
    notes += block_checks(bench, figures, corner, limits, stab)
    shown = ", ".join(f"{name} {figures[name]:.4g}" for name in wanted if name in figures)
    complete = not (stopped or complaint or missed or missing)
    if not notes:
        met = [row for row, status, _ in verdicts if status.startswith("met")]
        notes.append("works" + (", " + " and ".join(filter(None, [", ".join(met[:-1]), met[-1]])) + " met"
                                if met else ""))
    # rows held at named corners only, such as the untrimmed frequency at tt_3v3_27
    for row, status, text in elsewhere:
        notes.append(f"{row}, a row of {' and '.join(limits[row]['corners'])} only, reads {text.split(' (')[0]}")
    return shown or "none", "; ".join(notes), complete


def revision(base):
    path = base / "revision"
    if not path.is_file():
        raise ReportError(f"no {path}: make crossings writes it before the runs")
    return path.read_text().strip()


def write(base):
    corners = crossings()
    limits = rows()
    phase = limits["phase"]
    lines = [
        "<!-- Generated by crossings/report.py from the runs of make crossings. -->",
        "",
        "# Crossings",
        "",
        "Each block's shortest bench runs once at the crossings of the supply,",
        "temperature and passive ranges that the locked corners leave out. crossings/crossings.toml adds",
        "these corners to the sign-off configuration, and CI never runs them.",
        "",
        "| crossing | settings |",
        "|---|---|",
    ]
    lines += [f"| {corner['name']} | {describe(corner)} |" for corner in corners]
    lines += [
        "",
        "## Results",
        "",
        f"Every figure below was made by make crossings at revision {revision(base)}: core, tran and span on the "
        "extracted osc_core (make layout), every other block on its schematic.",
        "The statement of a run names each row that signoff sim found missed, each figure that the run",
        "did not give, and each of these signs that a block stops working or leaves its budget:",
        "",
        f"- V2 of the core below {limits['main_all']['min']:g} mV, its phase outside "
        f"{phase['min']:g}-{phase['max']:g} deg, or its frequency at code 0 under "
        f"{limits['span_high']['min']:g} MHz or at code 63 above {limits['span_low']['max']:g} MHz",
        "- a conveyor Y window that does not hold vcm (from stab) plus and minus half the swing",
        f"- a conveyor Z current HD2 or HD3 above {CONVEYOR_HD_PCT}%",
        f"- vcm or vcmi above {VCM_IMPEDANCE_OHM} Ohm at 1 MHz",
        "- en_h or dis_l short of 90% of its rail",
        f"- a comparator delay above {ZCD_DELAY_NS} ns, no restart while the sine stops, or a restart while it runs",
        "",
        "| block | bench | crossing | figures | statement |",
        "|---|---|---|---|---|",
    ]
    absent = []
    failed = []
    for block, bench, _ in BENCHES:
        missing = []
        for corner in corners:
            result = run_result(base, bench, corner, limits)
            if result is None:
                missing.append(corner["name"])
                continue
            shown, statement, complete = result
            lines.append(f"| {block} | {bench} | {corner['name']} | {shown} | {statement} |")
            if not complete:
                failed.append(f"{bench} at {corner['name']}: {statement}")
        if len(missing) == len(corners):
            absent.append(bench)
        elif missing:
            absent.append(f"{bench} at {' and '.join(missing)}")
    if absent:
        lines += ["", "Not run at this revision: " + ", ".join(absent) + "."]
    return "\n".join(lines) + "\n", failed


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--list", nargs="*", metavar="BENCH",
                        help="print a bench and a crossing a line, for the runs of these benches")
    parser.add_argument("--crossings", nargs="*", metavar="CROSSING",
                        help="with --list, only these crossings")
    parser.add_argument("--runs", default="build/crossings", type=Path)
    parser.add_argument("--out", type=Path)
    options = parser.parse_args()
    try:
        if options.list is not None:
            known = [name for _, name, _ in BENCHES]
            unknown = set(options.crossings or []) - {corner["name"] for corner in crossings()}
            if unknown:
                raise ReportError(f"{', '.join(sorted(unknown))} is not a crossing of {CONFIG}")
            for bench in options.list or known:
                if bench not in known:
                    raise ReportError(f"{bench} is not a crossings bench")
                for corner in crossings():
                    if not options.crossings or corner["name"] in options.crossings:
                        print(bench, corner["name"])
            return 0
        text, failed = write(options.runs)
    except (ReportError, KeyError, ValueError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    if options.out:
        options.out.write_text(text)
    else:
        sys.stdout.write(text)

    # a run that signoff sim could not finish, or that left a figure out, fails the target after the table records it
    for run in failed:
        print(f"crossings: {run}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
