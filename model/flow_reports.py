import math
import re

SLACK_TOLERANCE = 0.011     # ns, two printed roundings of the endpoint table


class ReportError(ValueError):
    pass


# DETAILED ROUTE
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$")


def route_violations(log, drc_report):
    """Violations left by the last detailed-route pass, checked against the router's DRC report."""
    counts = [int(m.group(1)) for m in map(ROUTE_COUNT.search, log.splitlines()) if m]
    if not counts:
        raise ReportError("the route log gives no count of violations")
    listed = any(line.strip() for line in drc_report.splitlines())
    if listed != (counts[-1] > 0):
        raise ReportError(f"the route log ends with {counts[-1]} violations, but the DRC report "
                          f"{'lists some' if listed else 'is empty'}")
    return counts[-1]


# ANTENNAS
ANTENNA_COUNT = re.compile(r"\[INFO ANT-000([12])\] Found (\d+) (net|pin) violations\.\s*$")


def antenna_violations(log):
    """(nets, pins) of the one antenna check in log."""
    found = {}
    for line in log.splitlines():
        m = ANTENNA_COUNT.search(line)
        if m:
            kind = m.group(3)
            if kind in found:
                raise ReportError(f"the log holds more than one antenna check ({kind} counted twice)")
            found[kind] = int(m.group(2))
    if set(found) != {"net", "pin"}:
        raise ReportError(f"the antenna check gave no {' or '.join(sorted({'net', 'pin'} - set(found)))} count")
    if (found["net"] == 0) != (found["pin"] == 0):
        raise ReportError(f"{found['net']} nets but {found['pin']} pins violate")
    return found["net"], found["pin"]


# TIMING
GROUP = re.compile(r"^(max_delay/setup|min_delay/hold) group (\S.*)$")
ENDPOINT = re.compile(r"^(\S+) \(([^()]+)\)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+) \((MET|VIOLATED)\)$")
TABLE_LINES = (re.compile(r"^\s*Required\s+Actual$"), re.compile(r"^Endpoint\s+Delay\s+Delay\s+Slack$"),
               re.compile(r"^-+$"))


def endpoint_slacks(text, check):
    """(group, endpoint, slack) of every endpoint of report_checks -format end, check being setup or hold."""
    return [(group, endpoint, slack) for group, endpoint, _, _, _, slack in endpoint_rows(text, check)]


def endpoint_rows(text, check):
    """(group, endpoint, cell or direction, required, actual, slack) of every endpoint of report_checks -format end."""
    kind = {"setup": "max_delay/setup", "hold": "min_delay/hold"}.get(check)
    if kind is None:
        raise ReportError(f"unknown check {check!r}")
    found = []
    group = None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.rstrip()
        if not line.strip() or any(pattern.match(line) for pattern in TABLE_LINES):
            continue
        m = GROUP.match(line)
        if m:
            if m.group(1) != kind:
                raise ReportError(f"line {number}: a {m.group(1)} group in a {check} report")
            group = m.group(2)
            continue
        m = ENDPOINT.match(line)
        if not m or group is None:
            raise ReportError(f"line {number} is not an endpoint of a {check} group: {line!r}")
        required, actual, slack = (float(m.group(i)) for i in (3, 4, 5))
        expected = required - actual if check == "setup" else actual - required
        if abs(expected - slack) > SLACK_TOLERANCE:
            raise ReportError(f"line {number}: slack {slack} against required {required} and actual {actual}")
        if (m.group(6) == "VIOLATED") != (slack < 0):
            raise ReportError(f"line {number}: slack {slack} marked {m.group(6)}")
        found.append((group, m.group(1), m.group(2), required, actual, slack))
    if not found:
        raise ReportError(f"the {check} report has no endpoint")
    return found


def worst(slacks):
    """(worst slack, failing endpoints) of endpoint_slacks."""
    if not slacks:
        raise ReportError("no endpoint to judge")
    values = [slack for _, _, slack in slacks]
    return min(values), sum(value < 0 for value in values)


# A bit of the divider program at the port
RATIO_PORT = re.compile(r"^ratio(\[\d+\])?$")


def ratio_step(text):
    """(latest arrival, worst slack) in ns of the ratio ports from div_clk, from their setup table."""
    rows = endpoint_rows(text, "setup")
    for group, endpoint, kind, _, _, _ in rows:
        if group != "div_clk" or kind != "output" or not RATIO_PORT.match(endpoint):
            raise ReportError(f"{endpoint} ({kind}) in group {group} is not a ratio port timed on div_clk")
    return max(row[4] for row in rows), min(row[5] for row in rows)


WORST = re.compile(r"^worst slack (max|min) (-?\d+(?:\.\d+)?)$")


def worst_slacks(text):
    """{'max': setup, 'min': hold} from report_worst_slack."""
    found = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        m = WORST.match(line.strip())
        if not m or m.group(1) in found:
            raise ReportError(f"not one worst slack a kind: {line!r}")
        found[m.group(1)] = float(m.group(2))
    if set(found) != {"max", "min"}:
        raise ReportError("report_worst_slack gave no setup or no hold figure")
    return found


def checked_worst(slacks, reported):
    """The endpoint table's worst slack, which must equal the tool's own worst figure."""
    value, failing = worst(slacks)
    if not math.isclose(value, reported, abs_tol=SLACK_TOLERANCE):
        raise ReportError(f"the endpoint table's worst slack {value} is not the reported {reported}")
    return value, failing


# DERATE
DERATE = re.compile(r"^set_timing_derate\s+(.*?)\s*(\d+(?:\.\d+)?)\s*$")
DERATE_OPTIONS = {"-early", "-late", "-cell_delay", "-net_delay", "-data", "-clock", "-rise", "-fall"}


def derate_pct(sdc):
    """The smallest early and late derate of cell and net delays, in percent, from write_sdc."""
    factors = {}
    for line in sdc.splitlines():
        if not line.startswith("set_timing_derate"):
            continue
        m = DERATE.match(line.strip())
        if not m:
            raise ReportError(f"unread derate: {line!r}")
        options = m.group(1).split()
        if not set(options) <= DERATE_OPTIONS:
            raise ReportError(f"derate on objects or with unknown options: {line!r}")
        if ("-early" in options) == ("-late" in options):
            raise ReportError(f"derate neither early nor late: {line!r}")
        if {"-data", "-clock", "-rise", "-fall"} & set(options):
            raise ReportError(f"derate of one kind of path or edge only: {line!r}")
        timing = "early" if "-early" in options else "late"
        delays = [delay for delay in ("cell", "net") if f"-{delay}_delay" in options] or ["cell", "net"]
        for delay in delays:
            factors[timing, delay] = float(m.group(2))
    missing = [f"{timing} {delay}" for timing in ("early", "late") for delay in ("cell", "net")
               if (timing, delay) not in factors]
    if missing:
        raise ReportError(f"no derate of {', '.join(missing)} delays")
    margins = [1 - factors["early", delay] for delay in ("cell", "net")]
    margins += [factors["late", delay] - 1 for delay in ("cell", "net")]
    return 100 * min(margins)


# OWN FIGURES
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def figures(text, names):
    """The lines 'name = number' of the report script, each name exactly once."""
    found = {}
    for line in text.splitlines():
        m = FIGURE.match(line.strip())
        if not m or m.group(1) not in names:
            continue
        if m.group(1) in found:
            raise ReportError(f"{m.group(1)} is given twice")
        try:
            found[m.group(1)] = float(m.group(2))
        except ValueError:
            raise ReportError(f"{m.group(1)} is not a number: {m.group(2)!r}") from None
        if not math.isfinite(found[m.group(1)]):
            raise ReportError(f"{m.group(1)} is not finite")
    missing = [name for name in names if name not in found]
    if missing:
        raise ReportError(f"no {', '.join(missing)} in the report")
    return found


# POWER
POWER_GROUPS = ("Sequential", "Combinational", "Clock", "Macro", "Pad")
POWER_ROW = re.compile(r"^(\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)(?:\s+\S+%)?$")


def total_power(text):
    """Total power in watts of report_power, checked against its groups and its parts."""
    rows = {}
    for line in text.splitlines():
        m = POWER_ROW.match(line.strip())
        if not m or m.group(1) not in POWER_GROUPS + ("Total",):
            continue
        try:
            values = [float(m.group(i)) for i in range(2, 6)]
        except ValueError:
            raise ReportError(f"unread power row: {line!r}") from None
        if m.group(1) in rows:
            raise ReportError(f"the {m.group(1)} row is given twice")
        rows[m.group(1)] = values
    missing = [name for name in POWER_GROUPS + ("Total",) if name not in rows]
    if missing:
        raise ReportError(f"no {', '.join(missing)} row in the power report")
    internal, switching, leakage, total = rows["Total"]
    if not math.isclose(internal + switching + leakage, total, rel_tol=1e-4, abs_tol=1e-12):
        raise ReportError(f"total power {total} is not its internal, switching and leakage parts")
    groups = sum(rows[name][3] for name in POWER_GROUPS)
    if not math.isclose(groups, total, rel_tol=1e-4, abs_tol=1e-12):
        raise ReportError(f"total power {total} is not the sum {groups} of its groups")
    if total <= 0:
        raise ReportError(f"total power {total} is not positive")
    return total


# PARASITICS
UNANNOTATED = re.compile(r"^Found (\d+) (unannotated|partially unannotated) drivers\.$")
# Drivers with no net: the clock tree's dummy loads and unused tie outputs
LOOSE_DRIVER = re.compile(r"^(clkload\d+/[XY]|\S+/(HI|LO))$")


def unannotated_drivers(text):
    """Drivers that the SPEF does not cover, which may only be ones with no net."""
    counts = {}
    names = []
    for line in text.splitlines():
        m = UNANNOTATED.match(line.strip())
        if m:
            counts[m.group(2)] = int(m.group(1))
        elif line.strip() and line.startswith(" ") and "unannotated" in counts and "partially unannotated" not in counts:
            names.append(line.strip())
        elif line.strip():
            raise ReportError(f"unread parasitics line: {line!r}")
    if set(counts) != {"unannotated", "partially unannotated"}:
        raise ReportError("the parasitics report gives no counts of unannotated drivers")
    if counts["partially unannotated"]:
        raise ReportError(f"{counts['partially unannotated']} drivers are partly without parasitics")
    if len(names) != counts["unannotated"]:
        raise ReportError(f"{counts['unannotated']} unannotated drivers counted but {len(names)} listed")
    wired = [name for name in names if not LOOSE_DRIVER.match(name)]
    if wired:
        raise ReportError(f"{len(wired)} drivers of nets have no parasitics, {wired[0]} first")
    return len(names)
