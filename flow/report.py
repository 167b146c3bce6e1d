#!/usr/bin/env python3
import json
import re
import sys
from pathlib import Path

PLATFORM = "ihp-sg13g2"
DESIGN = "trim"


def metric(path, key):
    data = json.loads(path.read_text())
    if key not in data:
        raise ValueError(f"{path} has no {key}")
    return float(data[key])


def drc_items(path):
    text = path.read_text()
    descriptions = dict(re.findall(r"<category>\s*<name>(.*?)</name>\s*<description>(.*?)</description>", text))
    if not descriptions:
        raise ValueError(f"{path} lists no rules")
    counted = []
    global_density = []
    for category in re.findall(r"<item>.*?<category>'?(.*?)'?</category>", text, re.S):
        description = descriptions.get(category, "")
        if "density" in description or "coverage ratio" in description:
            global_density.append(category)
        else:
            counted.append(category)
    return counted, global_density


def main(work):
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"

    finish = (reports / "6_finish.rpt").read_text()
    for corner in ("slow", "fast"):
        if f"Corner: {corner}" not in finish:
            raise ValueError(f"6_finish.rpt has no {corner} corner")
    setup = metric(logs / "6_report.json", "finish__timing__setup__ws")
    hold = metric(logs / "6_report.json", "finish__timing__hold__ws")
    routing = int(metric(logs / "5_2_route.json", "detailedroute__route__drc_errors"))
    counted, global_density = drc_items(reports / "6_drc.lyrdb")
    listed = int((reports / "6_drc_count.rpt").read_text().split()[0])
    if listed != len(counted) + len(global_density):
        raise ValueError(f"6_drc.lyrdb has {len(counted) + len(global_density)} items, 6_drc_count.rpt {listed}")

    print(f"flow: worst setup slack {setup:.3f} ns, worst hold slack {hold:.3f} ns, slow and fast")
    print(f"flow: {routing} routing violations, {len(counted)} DRC items: {' '.join(counted) or 'none'}")
    # Global density and coverage rules hold on the whole chip, after its fill;
    # the block alone carries no fill, so they are listed here and not counted.
    print(f"flow: {len(global_density)} global density items not counted: {' '.join(global_density) or 'none'}")
    print(f"slack_ns = {min(setup, hold):.3f}")
    print(f"violations = {routing + len(counted)}")


if __name__ == "__main__":
    try:
        main(Path(sys.argv[1]))
    except (OSError, ValueError, IndexError, json.JSONDecodeError) as error:
        print(f"flow: a report can't be read: {error}")
        sys.exit(1)
