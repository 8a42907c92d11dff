"""Reports of the OpenROAD flow of padtempadc_ctrl"""

import json
import os
import re

from measure import logic_power

NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
FLIP_FLOP = re.compile(r"sky130_fd_sc_hd__s?e?df\w*_\d+$")
KEYWORDS = {"input", "output", "inout", "wire", "reg", "assign", "supply0", "supply1", "tri"}


def read_report(path):
    """Text of one report of the flow, which must exist."""
    if not os.path.isfile(path):
        raise ValueError(f"the report {path} is missing")
    with open(path, errors="replace") as file:
        return file.read()


def _numbered_lines(text, phrase, pattern, source):
    """Values of every line that holds phrase, each of which must match pattern."""
    values = []
    for line in text.splitlines():
        if phrase not in line:
            continue
        match = re.search(pattern, line)
        if not match:
            raise ValueError(f"{source}: cannot read the line {line.strip()!r}")
        values.append(int(match[1]))
    if not values:
        raise ValueError(f"{source}: no line with {phrase!r}")
    return values


def route_violations(route_log, drc_report):
    """Violations left by the detailed router.

    The last 'Number of violations = N.' of the router's log must agree with
    the entries of its DRC report, which is empty when the routing is clean.
    """
    count = _numbered_lines(route_log, "Number of violations",
                            r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", "route log")[-1]
    entries = len(re.findall(r"(?m)^\s*violation type:", drc_report))
    if entries == 0 and drc_report.strip():
        raise ValueError("DRC report: text but no violation entries")
    if entries != count:
        raise ValueError(f"DRC report holds {entries} violations, the route log says {count}")
    return count


def antenna_violations(route_log, antenna_report):
    """Nets that break the antenna rule in the last check after routing."""
    count = _numbered_lines(route_log, "net violations",
                            r"\[INFO ANT-0002\]\s+Found (\d+) net violations\.\s*$", "route log")[-1]
    if (count == 0) != (not antenna_report.strip()):
        raise ValueError(f"antenna report does not agree with the route log's {count} violating nets")
    return count


def _sections(text):
    """Text after each 'report: NAME' line, up to the next one."""
    parts = re.split(r"(?m)^report: (.+)$", text)
    sections = {}
    for name, body in zip(parts[1::2], parts[2::2]):
        name = name.strip()
        if name in sections:
            raise ValueError(f"timing report: section {name!r} appears twice")
        sections[name] = body
    return sections


def _group_slacks(body, name):
    """Slack of each path group in one report_checks -format slack_only table."""
    lines = [line for line in body.splitlines() if line.strip()]
    if len(lines) < 3 or not re.match(r"^Group\s+Slack\s*$", lines[0]) or not re.match(r"^-+$", lines[1]):
        raise ValueError(f"timing report: section {name!r} holds no slack table")
    slacks = {}
    for line in lines[2:]:
        match = re.match(rf"^(\S+)\s+({NUMBER})\s*$", line)
        if not match:
            raise ValueError(f"timing report: cannot read the line {line.strip()!r} in {name!r}")
        slacks[match[1]] = float(match[2])
    return slacks


def worst_slacks(report, corners):
    """Worst setup and hold slack in ns at each corner: {"setup": {corner: ns}, "hold": {...}}."""
    if not corners:
        raise ValueError("timing report: no corner asked for")
    sections = _sections(report)
    found = {}
    for check in ("setup", "hold"):
        found[check] = {}
        for corner in corners:
            name = f"{check} {corner}"
            if name not in sections:
                raise ValueError(f"timing report: no section {name!r}")
            found[check][corner] = min(_group_slacks(sections[name], name).values())
    return found


def worst(slacks):
    """Corner and value of the least slack."""
    corner = min(slacks, key=slacks.get)
    return corner, slacks[corner]


def leakage_uw(report):
    """Total leakage of the 'power leakage' section, in uW."""
    sections = _sections(report)
    if "power leakage" not in sections:
        raise ValueError("timing report: no section 'power leakage'")
    return logic_power.parse_report(sections["power leakage"])["Total"]["leakage"]


def report_faults(report):
    """Error lines of an OpenSTA log, and the warnings of its check_setup section."""
    sections = _sections(report)
    if "check_setup" not in sections:
        raise ValueError("timing report: no section 'check_setup'")
    errors = [line for line in report.splitlines() if re.match(r"^\s*(Error|\[ERROR)", line)]
    warnings = [line for line in sections["check_setup"].splitlines() if re.match(r"^\s*Warning", line)]
    return errors + warnings


def netlist_counts(netlist, module="padtempadc_ctrl"):
    """Cells and flip-flops of a flat gate-level netlist."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", netlist, flags=re.S)
    match = re.search(rf"\bmodule\s+{module}\b(.*?)\bendmodule\b", text, re.S)
    if not match:
        raise ValueError(f"netlist: no module {module}")
    body = match[1]
    statements = [statement.strip() for statement in body.split(";")]
    cells = flip_flops = 0
    for statement in statements[1:]:
        if not statement:
            continue
        first = statement.split()[0]
        if first in KEYWORDS:
            continue
        instance = re.match(r"^(sky130_fd_sc_hd__\w+)\s+(\\\S+|[A-Za-z_]\w*)\s*\(", statement)
        if not instance:
            raise ValueError(f"netlist: cannot read the statement {statement[:60]!r}")
        cells += 1
        if FLIP_FLOP.match(instance[1]):
            flip_flops += 1
    if cells == 0:
        raise ValueError(f"netlist: module {module} holds no cells")
    return cells, flip_flops


def flow_metrics(text):
    """The flow's own final worst setup and hold slack in ns, from 6_report.json."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ValueError(f"flow metrics: not JSON ({error})") from None
    try:
        return float(metrics["finish__timing__setup__ws"]), float(metrics["finish__timing__hold__ws"])
    except (KeyError, TypeError, ValueError):
        raise ValueError("flow metrics: no final worst setup and hold slack") from None
