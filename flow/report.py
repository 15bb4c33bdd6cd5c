#!/usr/bin/env python3
"""The routed logic's figures, read from the stock flow's own reports.

    python3 flow/report.py REPORTS LOGS

REPORTS and LOGS are the flow's folders for pa_cal (under build/flow:
reports/sky130hd/pa_cal/base and logs/sky130hd/pa_cal/base). Prints

    setup_slack_ns = X     worst max-path slack: setup, recovery, max delay
    hold_slack_ns = Y      worst min-path slack: hold, removal
    route_violations = N   violations left after detailed routing

Slacks: the worst of the paths listed in the finish report (6_finish.rpt,
on extracted parasitics) under 'report_checks -path_delay max' and '-path_delay
min', each path at its corner (slow or fast); they must agree, to the report's
0.01 ns rounding, with the finish stage's metrics (6_report.json).
Violations: the detailed route's metric (5_2_route.json), which must equal the
last count in its log (5_2_route.log); its DRC report (5_route_drc.rpt) must
exist, and be empty exactly when the count is 0.

A missing file, section or field, an unparsable value or a disagreement: a
message on stderr, no figure, exit 1.
"""
import json
import math
import os
import re
import sys

CORNERS = ("slow", "fast")
# The report prints 2 decimals; the metric is unrounded.
ROUNDING_NS = 0.0051

SLACK_LINE = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$")
CORNER_LINE = re.compile(r"^Corner:\s*(\S+)\s*$")
DRT_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")


class ReportError(Exception):
    pass


def read_text(path):
    try:
        with open(path, encoding="utf-8") as f:
            return f.read()
    except OSError as e:
        raise ReportError(f"cannot read {path}: {e.strerror}")


def read_json(path):
    try:
        return json.loads(read_text(path))
    except ValueError as e:
        raise ReportError(f"{path}: not JSON ({e})")


def sections(text):
    """Sections of a flow report: a line of '=', the title, a line of '-'."""
    lines = text.splitlines()
    found = {}
    i = 0
    while i < len(lines):
        if re.fullmatch(r"=+", lines[i].strip()) and len(lines[i].strip()) >= 10:
            if i + 2 >= len(lines) or not re.fullmatch(r"-+", lines[i + 2].strip()):
                raise ReportError(f"section header at line {i + 1} has no title and rule")
            title = lines[i + 1].strip()
            body = []
            j = i + 3
            while j < len(lines) and not re.fullmatch(r"={10,}", lines[j].strip()):
                body.append(lines[j])
                j += 1
            if title in found:
                raise ReportError(f"section '{title}' appears twice")
            found[title] = body
            i = j
        else:
            i += 1
    return found


def path_slacks(body, title):
    """(corner, slack) of each path in a report_checks section."""
    paths = []
    corner = None
    open_path = False
    for line in body:
        s = line.strip()
        if s.startswith("Startpoint:"):
            if open_path:
                raise ReportError(f"'{title}': a path ends without its slack")
            open_path = True
            corner = None
            continue
        m = CORNER_LINE.match(s)
        if m:
            corner = m.group(1)
            continue
        if "slack" in s:
            m = SLACK_LINE.match(line)
            if not m:
                raise ReportError(f"'{title}': unreadable slack line '{s}'")
            if not open_path:
                raise ReportError(f"'{title}': a slack outside a path")
            if corner not in CORNERS:
                raise ReportError(f"'{title}': a path at corner {corner!r}, not one of {CORNERS}")
            value = float(m.group(1))
            if (m.group(2) == "MET") != (value >= 0):
                raise ReportError(f"'{title}': slack {value} marked {m.group(2)}")
            paths.append((corner, value))
            open_path = False
    if open_path:
        raise ReportError(f"'{title}': the last path has no slack")
    if not paths:
        raise ReportError(f"'{title}': no path")
    return paths


def metric(data, key, path):
    value = data.get(key) if isinstance(data, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"{path}: no numeric {key}")
    return value


def slacks(reports, logs):
    report = os.path.join(reports, "6_finish.rpt")
    found = sections(read_text(report))
    metrics_path = os.path.join(logs, "6_report.json")
    metrics = read_json(metrics_path)
    result = {}
    for name, delay, key in (("setup", "max", "finish__timing__setup__ws"),
                             ("hold", "min", "finish__timing__hold__ws")):
        title = f"finish report_checks -path_delay {delay}"
        if title not in found:
            raise ReportError(f"{report}: no section '{title}'")
        worst = min(v for _, v in path_slacks(found[title], title))
        ws = metric(metrics, key, metrics_path)
        if abs(worst - ws) > ROUNDING_NS:
            raise ReportError(f"{name} slack: {worst} in the report, {ws} in {key}")
        result[name] = worst
    return result["setup"], result["hold"]


def route_violations(reports, logs):
    metrics_path = os.path.join(logs, "5_2_route.json")
    count = metric(read_json(metrics_path), "detailedroute__route__drc_errors", metrics_path)
    if count != int(count) or count < 0:
        raise ReportError(f"{metrics_path}: violation count {count}")
    count = int(count)
    log = os.path.join(logs, "5_2_route.log")
    counts = DRT_COUNT.findall(read_text(log))
    if not counts:
        raise ReportError(f"{log}: no 'Number of violations' line")
    if int(counts[-1]) != count:
        raise ReportError(f"route violations: {count} in the metric, {counts[-1]} in the log")
    drc = os.path.join(reports, "5_route_drc.rpt")
    empty = not read_text(drc).strip()
    if empty != (count == 0):
        raise ReportError(f"{drc}: {'empty' if empty else 'not empty'} with {count} violations")
    return count


def main(argv):
    if len(argv) != 3:
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        return 2
    try:
        setup, hold = slacks(argv[1], argv[2])
        violations = route_violations(argv[1], argv[2])
    except ReportError as e:
        print(f"flow/report.py: {e}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {setup:.2f}")
    print(f"hold_slack_ns = {hold:.2f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
