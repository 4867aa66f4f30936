#!/usr/bin/env python3
import argparse
import json
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

# the kit deck's global density and coverage rules, switched by its own
# densityRules flag; they are judged on the whole chip after its fill
DENSITY_RULES = frozenset(
    ["AFil.g/g1", "AFil.g2/g3", "GFil.g", "LBE.i", "TM1.c/d", "TM2.c/d"]
    + [f"M{layer}.j/k" for layer in range(1, 6)]
    + [f"M{layer}Fil.h/k" for layer in range(1, 6)]
)

# the final report prints two decimals
CROSS_CHECK_NS = 0.006

# a slack this large means that no path was constrained
UNCONSTRAINED_NS = 1e6

CORNER_LINE = re.compile(r"^(\S+) (setup|hold)_slack_ns (-?\d+(?:\.\d+)?)$")
WORST_SLACK_LINE = re.compile(r"^worst slack max (-?\d+(?:\.\d+)?)$")


class ReportError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def parse_corner_slack(text, corners=CORNERS):
    slack = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = CORNER_LINE.match(line.strip())
        if match is None:
            raise ReportError(f"corner slack line {number} not understood: {line!r}")
        corner, check, value = match.group(1), match.group(2), float(match.group(3))
        if (corner, check) in slack:
            raise ReportError(f"{check} slack at corner {corner} given twice")
        if abs(value) >= UNCONSTRAINED_NS:
            raise ReportError(f"{check} slack at corner {corner} is {value} ns, no path is constrained")
        slack[corner, check] = value

    missing = [f"{check} at {corner}" for corner in corners for check in CHECKS if (corner, check) not in slack]
    if missing:
        raise ReportError(f"corner slack report lacks {', '.join(missing)}")
    extra = sorted({corner for corner, _ in slack} - set(corners))
    if extra:
        raise ReportError(f"corner slack report has unexpected corners {', '.join(extra)}")
    return slack


def worst_slack(slack, check):
    return min(value for (_, kind), value in slack.items() if kind == check)


def parse_final_worst_slack(text):
    values = [float(match.group(1)) for line in text.splitlines() if (match := WORST_SLACK_LINE.match(line.strip()))]
    if len(values) != 1:
        raise ReportError(f"final report has {len(values)} worst slack lines, expected one")
    return values[0]


def load_metrics(text, keys):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"metrics not readable as JSON: {error}") from None
    values = {}
    for key in keys:
        value = metrics.get(key)
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise ReportError(f"metric {key} missing or not a number")
        values[key] = value
    return values


def count_drc_items(text):
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise ReportError(f"DRC report not readable: {error}") from None
    if root.tag != "report-database" or root.find("categories") is None or root.find("items") is None:
        raise ReportError("DRC report has no categories or items")

    counted = 0
    density = 0
    for item in root.find("items").iter("item"):
        category = item.findtext("category")
        if category is None:
            raise ReportError("DRC item without a category")
        multiplicity = item.findtext("multiplicity", "1").strip()
        if not multiplicity.isdigit():
            raise ReportError(f"DRC item of {category} has multiplicity {multiplicity!r}")
        if category.strip().strip("'") in DENSITY_RULES:
            density += int(multiplicity)
        else:
            counted += int(multiplicity)
    return counted, density


def flow_folders(work):
    base = Path("ihp-sg13g2") / "wake_seq" / "base"
    return Path(work) / "logs" / base, Path(work) / "reports" / base


def collect(work):
    logs, reports = flow_folders(work)

    route = load_metrics(
        read_text(logs / "5_2_route.json"),
        ["detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"],
    )
    drc, density = count_drc_items(read_text(reports / "6_drc.lyrdb"))
    violations = int(sum(route.values())) + drc

    slack = parse_corner_slack(read_text(reports / "6_corner_slack.rpt"))
    setup = worst_slack(slack, "setup")
    hold = worst_slack(slack, "hold")

    # the flow's own worst slack, over both corners at once, must agree
    final_setup = parse_final_worst_slack(read_text(reports / "6_finish.rpt"))
    final = load_metrics(read_text(logs / "6_report.json"), ["finish__timing__hold__ws"])
    if abs(final_setup - setup) > CROSS_CHECK_NS:
        raise ReportError(f"final report's worst setup slack {final_setup} ns differs from the corners' {setup} ns")
    if abs(final["finish__timing__hold__ws"] - hold) > CROSS_CHECK_NS:
        raise ReportError(
            f"final report's worst hold slack {final['finish__timing__hold__ws']} ns differs from the corners' {hold} ns"
        )

    return {"violations": violations, "setup_slack_ns": setup, "hold_slack_ns": hold, "density_items": density}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", help="the flow's WORK_HOME")
    args = parser.parse_args(argv)

    try:
        figures = collect(args.work)
    except ReportError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(
        f"note: {figures['density_items']} items of global density rules left to the chip's fill, not counted",
        file=sys.stderr,
    )
    print(f"violations = {figures['violations']}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
