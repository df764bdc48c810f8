#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# figures.py  flow figures of sar_ctrl from its reports
# ---------------------------------------------------------------------------
"""Usage: figures.py CORNER_REPORT DRC_REPORT"""

import math
import re
import sys

NUMBER   = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
CORNERS  = ("slow", "fast")
CHECKS   = ("setup", "hold", "power", "latency")
SECTIONS = {f"{check} {corner}" for check in CHECKS for corner in CORNERS}

SECTION_TITLE     = re.compile(r"^=== (.+)$")
RULE              = re.compile(r"^-+$")

SLACK_HEADER      = re.compile(r"^Group\s+Slack$")
SLACK_ROW         = re.compile(rf"^(\S+)\s+({NUMBER})$")

POWER_HEADER      = re.compile(r"^Group\s+Internal\s+Switching\s+Leakage\s+Total$")
POWER_UNITS       = re.compile(r"^Power\s+Power\s+Power\s+Power \(Watts\)$")
POWER_ROW         = re.compile(rf"^([A-Za-z]+)((?:\s+{NUMBER}){{4}})\s+({NUMBER})%$")
POWER_SHARES      = re.compile(rf"^{NUMBER}%\s+{NUMBER}%\s+{NUMBER}%$")

CLOCK_NAME        = re.compile(r"^Clock \S+$")
EDGE_PAIR         = re.compile(r"^(rise|fall) -> (rise|fall)$")
LATENCY_HEADER    = re.compile(r"^min\s+max$")
SOURCE_LATENCY    = re.compile(rf"^{NUMBER}\s+{NUMBER}\s+source latency$")
NETWORK_LATENCY   = re.compile(rf"^{NUMBER}(?:\s+{NUMBER})?\s+network latency \S+$")
TOTAL_LATENCY     = re.compile(rf"^({NUMBER})\s+({NUMBER})\s+latency$")
SKEW              = re.compile(rf"^{NUMBER}\s+skew$")

VIOLATION_TYPE    = re.compile(r"^violation type: \S.*$")
VIOLATION_SOURCES = re.compile(r"^\s+srcs:.*$")
VIOLATION_BOX     = re.compile(
    rf"^\s+bbox = \(\s*{NUMBER},\s*{NUMBER}\s*\) - \(\s*{NUMBER},\s*{NUMBER}\s*\)"
    r" on Layer \S+$")


class ReportError(Exception):
    pass


def number(text, where):
    value = float(text)
    if not math.isfinite(value):
        raise ReportError(f"{where}: {text} is not finite")
    return value


def split_sections(text):
    sections = {}
    lines = None
    for line in text.splitlines():
        match = SECTION_TITLE.match(line)
        if match:
            title = match.group(1).strip()
            if title not in SECTIONS:
                raise ReportError(f"unknown section {title!r}")
            if title in sections:
                raise ReportError(f"section {title!r} appears twice")
            lines = sections[title] = []
        elif lines is not None:
            lines.append(line.strip())
        elif line.strip():
            raise ReportError(f"line before the first section: {line!r}")
    missing = sorted(SECTIONS - sections.keys())
    if missing:
        raise ReportError("missing section " + ", ".join(missing))
    return sections


def worst_slack(lines, title):
    header = False
    slacks = []
    for line in lines:
        if not line or RULE.match(line):
            continue
        if SLACK_HEADER.match(line):
            header = True
            continue
        match = SLACK_ROW.match(line)
        if not header or not match:
            raise ReportError(f"{title}: unparsed line {line!r}")
        slacks.append(number(match.group(2), title))
    if not slacks:
        raise ReportError(f"{title}: no path group")
    return min(slacks)


def total_power_uw(lines, title):
    header = units = False
    groups = {}
    for line in lines:
        if not line or RULE.match(line) or POWER_SHARES.match(line):
            continue
        if POWER_HEADER.match(line):
            header = True
            continue
        if POWER_UNITS.match(line):
            units = True
            continue
        match = POWER_ROW.match(line)
        if not (header and units and match):
            raise ReportError(f"{title}: unparsed line {line!r}")
        group = match.group(1)
        if group in groups:
            raise ReportError(f"{title}: group {group} appears twice")
        groups[group] = [number(value, title) for value in match.group(2).split()]
    if "Total" not in groups:
        raise ReportError(f"{title}: no Total row")

    # Each column must add up, which catches a figure that lost a digit
    total = groups.pop("Total")
    for column, reported in enumerate(total):
        summed = sum(values[column] for values in groups.values())
        if abs(summed - reported) > 1e-3 * abs(reported) + 1e-12:
            raise ReportError(f"{title}: groups add up to {summed:.4e}, Total reads {reported:.4e}")
    return total[3] * 1e6


def insertion_ns(lines, title):
    latencies = []
    pair_open = False
    for line in lines:
        if not line or RULE.match(line) or CLOCK_NAME.match(line):
            continue
        if EDGE_PAIR.match(line):
            if pair_open:
                raise ReportError(f"{title}: edge pair without a latency line")
            pair_open = True
            continue
        if not pair_open and not SKEW.match(line):
            raise ReportError(f"{title}: unparsed line {line!r}")
        if (LATENCY_HEADER.match(line) or SOURCE_LATENCY.match(line)
                or NETWORK_LATENCY.match(line) or SKEW.match(line)):
            continue
        match = TOTAL_LATENCY.match(line)
        if not match:
            raise ReportError(f"{title}: unparsed line {line!r}")
        latencies.append(number(match.group(2), title))
        pair_open = False
    if pair_open:
        raise ReportError(f"{title}: edge pair without a latency line")
    if not latencies:
        raise ReportError(f"{title}: no clock latency")
    return max(latencies)


def route_violations(text):
    count = 0
    expect = "type"
    for line in text.splitlines():
        if not line.strip():
            continue
        if expect == "type" and VIOLATION_TYPE.match(line):
            count += 1
            expect = "sources"
        elif expect == "sources" and VIOLATION_SOURCES.match(line):
            expect = "box"
        elif expect == "box" and VIOLATION_BOX.match(line):
            expect = "type"
        else:
            raise ReportError(f"route: unparsed line {line!r}")
    if expect != "type":
        raise ReportError("route: last violation is cut short")
    return count


def figures(corner_text, drc_text):
    sections = split_sections(corner_text)
    readers = {"setup": worst_slack, "hold": worst_slack,
               "power": total_power_uw, "latency": insertion_ns}
    values = {title: readers[title.split()[0]](lines, title) for title, lines in sections.items()}

    # Slacks include recovery and removal. The power is the fast corner's
    # total at OpenSTA's default activity, 0.1 toggles a clock period on
    # every input and propagated through the logic. The insertion delay is
    # the largest of the four edge pairs at the slow corner.
    return {
        "setup_slack_ns": min(values[f"setup {corner}"] for corner in CORNERS),
        "hold_slack_ns": min(values[f"hold {corner}"] for corner in CORNERS),
        "route_violations": route_violations(drc_text),
        "power_uw": values["power fast"],
        "clock_insertion_ns": values["latency slow"],
    }


def format_figures(values):
    return "\n".join([
        f"setup_slack_ns = {values['setup_slack_ns']:.4f}",
        f"hold_slack_ns = {values['hold_slack_ns']:.4f}",
        f"route_violations = {values['route_violations']:d}",
        f"power_uw = {values['power_uw']:.3f}",
        f"clock_insertion_ns = {values['clock_insertion_ns']:.4f}",
    ])


def read(path):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    try:
        values = figures(read(argv[1]), read(argv[2]))
    except ReportError as error:
        print(f"figures.py: {error}", file=sys.stderr)
        return 1
    print(format_figures(values))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
