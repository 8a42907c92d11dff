"""Reports of the OpenROAD flow of padtempadc_ctrl"""

import json
import os
import re

from measure import logic_power

NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
FLIP_FLOP = re.compile(r"sky130_fd_sc_hd__s?e?df\w*_\d+$")
DECAP = re.compile(r"sky130_fd_sc_hd__decap_\d+$")
PHYSICAL = re.compile(r"sky130_fd_sc_hd__(decap|fill|tap\w*|diode)_\d+$")
SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
               "a": 1e-18}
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


def masters(netlist, module="padtempadc_ctrl"):
    """Count of each cell master in a flat gate-level netlist."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", netlist, flags=re.S)
    match = re.search(rf"\bmodule\s+{module}\b(.*?)\bendmodule\b", text, re.S)
    if not match:
        raise ValueError(f"netlist: no module {module}")
    body = match[1]
    statements = [statement.strip() for statement in body.split(";")]
    counts = {}
    for statement in statements[1:]:
        if not statement:
            continue
        first = statement.split()[0]
        if first in KEYWORDS:
            continue
        instance = re.match(r"^(sky130_fd_sc_hd__\w+)\s+(\\\S+|[A-Za-z_]\w*)\s*\(", statement)
        if not instance:
            raise ValueError(f"netlist: cannot read the statement {statement[:60]!r}")
        counts[instance[1]] = counts.get(instance[1], 0) + 1
    if not counts:
        raise ValueError(f"netlist: module {module} holds no cells")
    return counts


def netlist_counts(netlist, module="padtempadc_ctrl"):
    """Logic cells and flip-flops of a flat gate-level netlist, leaving out decap, fill, tap and diode cells."""
    counts = masters(netlist, module)
    cells = sum(count for master, count in counts.items() if not PHYSICAL.match(master))
    flip_flops = sum(count for master, count in counts.items() if FLIP_FLOP.match(master))
    if cells == 0:
        raise ValueError(f"netlist: module {module} holds no logic cells")
    return cells, flip_flops


def decap_counts(netlist, module="padtempadc_ctrl"):
    """Count of each decap master in a flat gate-level netlist."""
    return {master: count for master, count in masters(netlist, module).items() if DECAP.match(master)}


def supply_nets(report):
    """Power and ground nets of the 'supply' section, with the count of supply pins left open.

    Returns {"power": {net: pins}, "ground": {net: pins}, "open": count}.
    """
    sections = _sections(report)
    if "supply" not in sections:
        raise ValueError("timing report: no section 'supply'")
    found = {"power": {}, "ground": {}}
    open_pins = None
    for line in sections["supply"].splitlines():
        if not line.strip():
            continue
        net = re.match(r"^net (\S+) (POWER|GROUND) (\d+)$", line.strip())
        count = re.match(r"^open (\d+)$", line.strip())
        if net:
            kind = net[2].lower()
            if net[1] in found[kind]:
                raise ValueError(f"supply report: {net[1]} appears twice")
            found[kind][net[1]] = int(net[3])
        elif count and open_pins is None:
            open_pins = int(count[1])
        else:
            raise ValueError(f"supply report: cannot read the line {line.strip()!r}")
    if open_pins is None:
        raise ValueError("supply report: no count of open supply pins")
    found["open"] = open_pins
    return found


def spice_number(text):
    """A SPICE value with its scale suffix, such as 2.457p or 0.21f."""
    match = re.match(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?$", text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match[1]) * SPICE_SCALE.get(match[2] or "", 1)


def extracted_capacitance(spice, net, other):
    """Capacitance in F between two nets of a flat Magic extraction, summed over every capacitor that joins them."""
    total = 0.0
    found = 0
    names = set()
    for line in spice.splitlines():
        words = line.split()
        if not words or words[0][0] not in "XCxc":
            continue
        names.update(words[1:-1])
        if words[0][0] in "Cc" and len(words) >= 4 and {words[1], words[2]} == {net, other}:
            total += spice_number(words[3])
            found += 1
    for name in (net, other):
        if name not in names:
            raise ValueError(f"extraction: no net {name}")
    if found == 0:
        raise ValueError(f"extraction: no capacitor between {net} and {other}")
    if total <= 0:
        raise ValueError(f"extraction: the capacitance between {net} and {other} is {total:g} F, not positive")
    return total


def decap_capacitance(output, masters):
    """Capacitance in F of each decap master, from the 'cap_MASTER = value' lines of the ngspice run."""
    found = {}
    for master in masters:
        values = re.findall(rf"(?m)^cap_{re.escape(master)} = ({NUMBER})\s*$", output)
        if len(values) != 1:
            raise ValueError(f"decap run: {len(values)} values for {master}, not one")
        found[master] = float(values[0])
        if not found[master] > 0:
            raise ValueError(f"decap run: {master} has {found[master]:g} F, not a positive capacitance")
    return found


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
