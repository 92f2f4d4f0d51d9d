# ==============================================================================
# flow_report.py      figures read from the stock flow's reports
# ==============================================================================

import math
import re
from pathlib import Path

PLATFORM = "sky130hd"
DESIGN   = "test_logic"
VARIANT  = "base"
CORNERS  = ("slow", "fast")
CHECKS   = ("setup", "hold")

# Without these the quarter-rate registers would be left untimed
QUARTER_CLOCKS = ("quarter0_clk", "quarter1_clk", "window_clk")

SLACK_REPORT = "6_corner_slack.rpt"

RULE      = re.compile(r"^=+\s*$")
DASHES    = re.compile(r"^-+\s*$")
SLACK_ROW = re.compile(r"^(\S+)\s+(\S+)\s*$")
PERIOD    = re.compile(r"^create_clock\s.*-name\s+(\S+)\s+-period\s+(\S+)")
GENERATED = re.compile(r"^create_generated_clock\s.*-name\s+(\S+)\s")
DERATE    = re.compile(r"^set_timing_derate\s+(.*)$")
DRC_COUNT = re.compile(r"Number of violations = (\S+?)\.?\s*$")
DRC_DONE  = "[INFO DRT-0198] Complete detail routing."


class ReportError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ReportError("%s: not a number: %r" % (where, text)) from None
    if not math.isfinite(value):
        raise ReportError("%s: not a finite number: %r" % (where, text))
    return value


# ------------------------------------------------------------------------------
# Constraints as written by the flow
# ------------------------------------------------------------------------------

def clock_period(sdc_text, clock):
    periods = [number(match.group(2), "period of " + clock)
               for match in map(PERIOD.match, sdc_text.splitlines())
               if match and match.group(1) == clock]
    if not periods:
        raise ReportError("no create_clock for %s" % clock)
    if len(set(periods)) > 1:
        raise ReportError("%s is created with periods %s" % (clock, periods))
    return periods[0]


def check_generated_clocks(sdc_text, names=QUARTER_CLOCKS):
    found = {match.group(1) for match in map(GENERATED.match, sdc_text.splitlines()) if match}
    missing = [name for name in names if name not in found]
    if missing:
        raise ReportError("the constraints create no %s" % ", ".join(missing))


# A derate split by delay type counts by its weakest factor, and a check runs
# on the early and the late side alike, so the smaller margin is the figure.
def derate_pct(sdc_text):
    factors = {"-early": [], "-late": []}
    for line in sdc_text.splitlines():
        match = DERATE.match(line)
        if not match:
            continue
        words = match.group(1).split()
        sides = [word for word in words if word in factors]
        values = [word for word in words if not word.startswith("-")]
        if len(sides) != 1 or len(values) != 1:
            raise ReportError("unreadable derate: %r" % line)
        factors[sides[0]].append(number(values[0], "derate"))
    if not factors["-early"] or not factors["-late"]:
        raise ReportError("no early and late derate in the constraints")
    early = (1 - max(factors["-early"])) * 100
    late = (min(factors["-late"]) - 1) * 100
    return min(early, late)


# ------------------------------------------------------------------------------
# Slack of each corner
# ------------------------------------------------------------------------------

def sections(report_text):
    found = {}
    lines = report_text.splitlines()
    for index in range(len(lines) - 2):
        if RULE.match(lines[index]) and DASHES.match(lines[index + 2]):
            title = lines[index + 1].strip()
            if title in found:
                raise ReportError("section %r appears twice" % title)
            found[title] = index + 3
    return found, lines


# The section holds OpenSTA's slack_only table, one row for each path group.
def worst_slack(report_text, corner, check):
    found, lines = sections(report_text)
    title = "%s %s" % (corner, check)
    if title not in found:
        raise ReportError("no section %r" % title)

    rows = iter(lines[found[title]:])
    header = next(rows, "").split()
    if header != ["Group", "Slack"] or not DASHES.match(next(rows, "")):
        raise ReportError("section %r has no slack table" % title)

    slacks = []
    for line in rows:
        if not line.strip() or RULE.match(line):
            break
        match = SLACK_ROW.match(line)
        if not match:
            raise ReportError("%s: unreadable row %r" % (title, line))
        slacks.append(number(match.group(2), "%s slack of %s" % (title, match.group(1))))
    if not slacks:
        raise ReportError("section %r lists no path group" % title)
    return min(slacks)


# ------------------------------------------------------------------------------
# Detailed routing
# ------------------------------------------------------------------------------

def route_violations(log_text):
    counts = []
    for line in log_text.splitlines():
        if "Number of violations" not in line:
            continue
        match = DRC_COUNT.search(line)
        if not match or not match.group(1).isdigit():
            raise ReportError("unreadable violation count: %r" % line)
        counts.append(int(match.group(1)))
    if not counts:
        raise ReportError("the routing log gives no violation count")
    if DRC_DONE not in log_text:
        raise ReportError("detailed routing did not complete")
    return counts[-1]


# ------------------------------------------------------------------------------
# Whole run
# ------------------------------------------------------------------------------

def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError("cannot read %s: %s" % (path, error.strerror)) from None


def figures(work_home):
    stage = Path(PLATFORM, DESIGN, VARIANT)
    sdc = read(Path(work_home, "results", stage, "6_final.sdc"))
    slack = read(Path(work_home, "reports", stage, SLACK_REPORT))
    route = read(Path(work_home, "logs", stage, "5_2_route.log"))

    check_generated_clocks(sdc)
    values = {
        "ring_period_ns": clock_period(sdc, "ring_clk"),
        "derate_pct":     derate_pct(sdc),
    }
    for corner in CORNERS:
        for check in CHECKS:
            values["%s_slack_%s_ns" % (check, corner)] = worst_slack(slack, corner, check)
    values["route_violations"] = route_violations(route)
    return values
