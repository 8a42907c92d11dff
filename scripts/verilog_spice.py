"""Gate netlist to kit cell SPICE"""

import argparse
import os
import re
import sys

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT_SPICE = os.path.join(PDK_ROOT, "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
POWER_PINS = ("VPWR", "VPB")
GROUND_PINS = ("VGND", "VNB")
CONSTANTS = {"1'b0": "ground", "1'h0": "ground", "1'b1": "power", "1'h1": "power"}
NET = r"\\\S+\s|[A-Za-z_][\w$]*(?:\s*\[\s*\d+\s*\])?|\d+'[bh][01]"


def read_subckts(text):
    """Port order of each .subckt of a SPICE library: {name: [ports]}."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    subckts = {}
    for line in lines:
        words = line.split()
        if not words or words[0].lower() != ".subckt":
            continue
        if len(words) < 2:
            raise ValueError(f"cell SPICE: a .subckt line without a name: {line.strip()!r}")
        ports = [word for word in words[2:] if "=" not in word]
        if words[1] in subckts:
            raise ValueError(f"cell SPICE: {words[1]} is defined twice")
        subckts[words[1]] = ports
    if not subckts:
        raise ValueError("cell SPICE: no .subckt")
    return subckts


def _net_name(token):
    """One net of the netlist, written the same way wherever it appears."""
    token = token.strip()
    if token.startswith("\\"):
        return token[1:]
    return re.sub(r"\s+", "", token)


def _bits(declaration):
    """Names of the bits of one port or wire declaration, most significant first."""
    match = re.match(r"^\[\s*(\d+)\s*:\s*(\d+)\s*\]\s*(.*)$", declaration.strip())
    if not match:
        return [[_net_name(name)] for name in declaration.split(",") if name.strip()]
    first, last = int(match[1]), int(match[2])
    step = -1 if first >= last else 1
    indices = range(first, last + step, step)
    return [[f"{_net_name(name)}[{index}]" for index in indices] for name in match[3].split(",") if name.strip()]


def read_netlist(text, module):
    """Ports (bit by bit, in the module's order), instances and aliases of one flat module.

    Each instance is (master, name, {pin: net}), with None for a pin written
    open. Aliases come from assign statements and map a net to the net or
    constant it equals.
    """
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", text, flags=re.S)
    match = re.search(rf"\bmodule\s+{re.escape(module)}\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, re.S)
    if not match:
        raise ValueError(f"netlist: no module {module}")
    order = [_net_name(name) for name in match[1].split(",") if name.strip()]
    widths = {}
    instances = []
    aliases = {}
    for statement in match[2].split(";"):
        statement = statement.strip()
        if not statement:
            continue
        first = statement.split()[0]
        if first in ("input", "output", "inout"):
            body = re.sub(r"^\s*(wire|reg)\b", "", statement[len(first):])
            for bits in _bits(body):
                widths[re.sub(r"\[\d+\]$", "", bits[0])] = bits
            continue
        if first in ("wire", "supply0", "supply1", "tri"):
            continue
        if first == "assign":
            assign = re.match(rf"^assign\s+({NET})\s*=\s*({NET})\s*$", statement + " ")
            if not assign:
                raise ValueError(f"netlist: cannot read {statement[:60]!r}")
            aliases[_net_name(assign[1])] = _net_name(assign[2])
            continue
        instance = re.match(r"^([A-Za-z_]\w*)\s+(\\\S+|[A-Za-z_][\w$]*)\s*\((.*)\)$", statement, re.S)
        if not instance:
            raise ValueError(f"netlist: cannot read {statement[:60]!r}")
        pins = {}
        rest = instance[3].strip()
        while rest:
            pin = re.match(rf"^\.(\w+)\s*\(\s*({NET})?\s*\)\s*(,\s*)?", rest + " ")
            if not pin:
                raise ValueError(f"netlist: cannot read the pins of {instance[2]} at {rest[:40]!r}")
            if pin[1] in pins:
                raise ValueError(f"netlist: {instance[2]} connects {pin[1]} twice")
            pins[pin[1]] = _net_name(pin[2]) if pin[2] else None
            rest = (rest + " ")[pin.end():].strip()
        instances.append((instance[1], _net_name(instance[2]), pins))
    ports = []
    for name in order:
        if name not in widths:
            raise ValueError(f"netlist: port {name} has no direction")
        ports += widths[name]
    if not instances:
        raise ValueError(f"netlist: module {module} holds no cells")
    return ports, instances, aliases


def _spice_name(net):
    return re.sub(r"[^A-Za-z0-9_]", "_", net.replace("]", ""))


def to_spice(netlist, subckts, module, power="VDDL", ground="VSS"):
    """A SPICE subcircuit of the module whose cells follow the kit's port order.

    The supply pins are wired by name, VPWR and VPB to power and VGND and VNB
    to ground. A signal pin that the netlist leaves open gets a node of its
    own. Returns the text and the count of open pins.
    """
    ports, instances, aliases = read_netlist(netlist, module)
    supplies = {pin: power for pin in POWER_PINS} | {pin: ground for pin in GROUND_PINS}

    # Resolve assign chains and constants
    def resolve(net):
        seen = set()
        while net in aliases:
            if net in seen:
                raise ValueError(f"netlist: assign loop through {net}")
            seen.add(net)
            net = aliases[net]
        if net in CONSTANTS:
            return power if CONSTANTS[net] == "power" else ground
        return net

    # Give each net one SPICE name
    names = {power: power, ground: ground}
    used = {power: power, ground: ground}

    def node(net):
        if net not in names:
            name = _spice_name(net)
            if name in used and used[name] != net:
                raise ValueError(f"netlist: {net} and {used[name]} both become the node {name}")
            used[name] = net
            names[net] = name
        return names[net]

    # Ports of the block, then its supplies
    # A port assigned from an inner net takes that net's place. One assigned
    # from a constant or from another port gets a 0 V source.
    port_nodes = [node(port) for port in ports]
    ties = []
    for port in ports:
        source = resolve(port)
        if source == port:
            continue
        if source in (power, ground) or source in ports or source in names:
            ties.append(f"Vtie_{names[port]} {names[port]} {node(source)} 0")
        else:
            names[source] = names[port]
    lines = [f".subckt {module} {' '.join(port_nodes)} {power} {ground}"] + ties

    # One X line per cell
    open_pins = 0
    for master, name, pins in instances:
        if master not in subckts:
            raise ValueError(f"cell SPICE: no subcircuit {master} (instance {name})")
        unknown = sorted(set(pins) - set(subckts[master]))
        if unknown:
            raise ValueError(f"netlist: {name} connects {', '.join(unknown)}, which {master} does not have")
        nodes = []
        for port in subckts[master]:
            if port in supplies:
                if pins.get(port) is not None and resolve(pins[port]) != supplies[port]:
                    raise ValueError(f"netlist: {name} ties {port} to {pins[port]}, not {supplies[port]}")
                nodes.append(supplies[port])
            elif pins.get(port) is None:
                open_pins += 1
                nodes.append(_spice_name(f"open_{name}_{port}"))
            else:
                nodes.append(node(resolve(pins[port])))
        lines.append(f"X{_spice_name(name)} {' '.join(nodes)} {master}")
    lines.append(f".ends {module}")
    return "\n".join(lines) + "\n", open_pins


def main():
    parser = argparse.ArgumentParser(description="Write a gate netlist as a subcircuit of the kit's cell SPICE")
    parser.add_argument("netlist")
    parser.add_argument("output")
    parser.add_argument("--module", default="padtempadc_ctrl")
    parser.add_argument("--cells", default=KIT_SPICE)
    parser.add_argument("--power", default="VDDL")
    parser.add_argument("--ground", default="VSS")
    arguments = parser.parse_args()
    try:
        with open(arguments.cells) as file:
            subckts = read_subckts(file.read())
        with open(arguments.netlist) as file:
            text, open_pins = to_spice(file.read(), subckts, arguments.module, arguments.power, arguments.ground)
    except (OSError, ValueError) as error:
        print(f"verilog_spice: {error}", file=sys.stderr)
        sys.exit(1)
    with open(arguments.output, "w") as file:
        file.write(f"* {arguments.module} in the kit's cell SPICE, generated by scripts/verilog_spice.py from "
                   f"{arguments.netlist}\n")
        file.write(text)
    cells = text.count("\nX")
    print(f"verilog_spice: {cells} cells, {open_pins} open pins, into {arguments.output}", file=sys.stderr)


if __name__ == "__main__":
    main()
