import re

NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
SECTION = re.compile(r"^== (\w+)\s*$")
HEADER = re.compile(r"^corner (\w+) (\S+)\s*$")
SLACK = re.compile(rf"^\s*({NUMBER})\s+slack \((MET|VIOLATED)\)\s*$")
ARRIVAL = re.compile(rf"^\s*({NUMBER})\s+data arrival time\s*$")
ENDPOINT = re.compile(r"^Endpoint:\s+(\S+)", re.M)
VIOLATIONS = re.compile(r"Number of violations = (\d+)\.?\s*$")
DERATE = re.compile(r"^\s*set_timing_derate\s+(.*)$")
TOTAL_POWER = re.compile(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+")
AREA = re.compile(rf"^Design area ({NUMBER}) um?\^2 ({NUMBER})% utilization")
NO_PATHS = "No paths found."


class ReportError(RuntimeError):
    pass


class Path:
    def __init__(self, endpoint, arrival, slack):
        self.endpoint = endpoint
        self.arrival = arrival
        self.slack = slack


def sections(text):
    """Sections of one corner's report, by name, with the corner it names."""
    lines = text.splitlines()
    if not lines:
        raise ReportError("the timing report is empty")
    header = HEADER.match(lines[0])
    if not header:
        raise ReportError(f"the timing report does not start with its corner: {lines[0]!r}")
    found = {}
    name = None
    for line in lines[1:]:
        match = SECTION.match(line)
        if match:
            name = match.group(1)
            if name in found:
                raise ReportError(f"section {name} appears twice")
            found[name] = []
        elif name is None:
            if line.strip():
                raise ReportError(f"text before the first section: {line!r}")
        else:
            found[name].append(line)
    if "end" not in found:
        raise ReportError("the timing report has no end marker, so it was cut short")
    return header.group(1), {key: "\n".join(value) for key, value in found.items()}


def paths(text):
    """Every timing path of a report_checks listing, each with its endpoint, arrival and slack."""
    blocks = re.split(r"^(?=Startpoint:)", text, flags=re.M)
    found = []
    for block in blocks:
        if not block.startswith("Startpoint:"):
            if block.strip() and block.strip() != NO_PATHS:
                raise ReportError(f"unparsed text in a path listing: {block.strip()[:80]!r}")
            continue
        endpoint = ENDPOINT.search(block)
        arrivals = [ARRIVAL.match(line) for line in block.splitlines()]
        arrivals = [match for match in arrivals if match]
        slacks = [SLACK.match(line) for line in block.splitlines()]
        slacks = [match for match in slacks if match]
        if endpoint is None or not arrivals or len(slacks) != 1:
            raise ReportError(f"a path without endpoint, arrival or one slack: {block[:120]!r}")
        slack = float(slacks[0].group(1))
        if (slack < 0) != (slacks[0].group(2) == "VIOLATED"):
            raise ReportError(f"slack {slack} is marked {slacks[0].group(2)}")
        found.append(Path(endpoint.group(1), float(arrivals[0].group(1)), slack))
    return found


def worst_slack(section, name="section"):
    """Smallest slack of a section that must hold paths."""
    found = paths(section)
    if not found:
        raise ReportError(f"{name} lists no timing path")
    return min(path.slack for path in found)


def latest_arrival(section, endpoints):
    """Latest data arrival over the paths to the given endpoints, each of which must be listed."""
    found = paths(section)
    seen = {path.endpoint for path in found}
    missing = sorted(set(endpoints) - seen)
    if missing:
        raise ReportError(f"no path to {', '.join(missing)}")
    return max(path.arrival for path in found if path.endpoint in endpoints)


def corner_report(text, corner):
    """Worst setup and hold slack of one corner's report, and the report's sections."""
    named, found = sections(text)
    if named != corner:
        raise ReportError(f"the report is of corner {named}, not {corner}")
    for name in ("setup", "hold"):
        if name not in found:
            raise ReportError(f"the report has no {name} section")
    return {
        "setup": worst_slack(found["setup"], "setup"),
        "hold": worst_slack(found["hold"], "hold"),
        "sections": found,
    }


def route_violations(log):
    """Violations left by the detailed router, from the last count in its log."""
    counts = [int(match.group(1)) for match in map(VIOLATIONS.search, log.splitlines()) if match]
    if not counts:
        raise ReportError("the detailed-route log gives no violation count")
    if "Complete detail routing" not in log:
        raise ReportError("the detailed-route log does not reach the end of routing")
    return counts[-1]


def derate_pct(sdc):
    """Smallest early and late derate of cell and net delays in an SDC, in percent."""
    values = {}
    for line in sdc.splitlines():
        match = DERATE.match(line)
        if not match:
            continue
        words = match.group(1).split()
        number = [word for word in words if re.fullmatch(NUMBER, word)]
        flags = [word for word in words if word.startswith("-")]
        if len(number) != 1 or len(words) != len(number) + len(flags):
            raise ReportError(f"a derate that is not global or not read: {line.strip()!r}")
        value = float(number[0])
        kinds = [flag[1:] for flag in flags if flag in ("-cell_delay", "-net_delay")]
        edges = [flag[1:] for flag in flags if flag in ("-early", "-late")]
        if len(edges) != 1 or set(flags) - {"-early", "-late", "-cell_delay", "-net_delay"}:
            raise ReportError(f"a derate that is not read: {line.strip()!r}")
        for kind in kinds or ["cell_delay", "net_delay"]:
            values[(edges[0], kind)] = value
    needed = [(edge, kind) for edge in ("early", "late") for kind in ("cell_delay", "net_delay")]
    missing = [f"{edge} {kind}" for edge, kind in needed if (edge, kind) not in values]
    if missing:
        raise ReportError(f"no derate for {', '.join(missing)}")
    margins = [100 * (1 - values[("early", kind)]) for kind in ("cell_delay", "net_delay")]
    margins += [100 * (values[("late", kind)] - 1) for kind in ("cell_delay", "net_delay")]
    return round(min(margins), 6)


def total_power_mw(section):
    """Total power of a report_power listing, in mW."""
    totals = [match for match in map(TOTAL_POWER.match, section.splitlines()) if match]
    if len(totals) != 1:
        raise ReportError("the power report has no single Total line")
    return 1e3 * float(totals[0].group(4))


def design_area(section):
    """Cell area in um2 and utilisation in percent from report_design_area."""
    match = next(filter(None, map(AREA.match, section.splitlines())), None)
    if match is None:
        raise ReportError("the area report has no design area line")
    return float(match.group(1)), float(match.group(2))
